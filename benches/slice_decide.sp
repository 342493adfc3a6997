* slice_decide: +-3 mV decisions after a full-scale opposite one, slices at j = 1, 16 and 31

.include $ROOT/spice/flash_slice.spice
.include $ROOT/spice/flash_clock.spice
.include $ROOT/spice/flash_bias.spice

* SUPPLY, CLOCK AND BIAS
* CLK rises at 2 ns + 4k ns, where x[k] is sampled
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
rclk clkin clk 50
xclk clk trk trkb pha phb clkl vdd 0 flash_clock
xbias vbn vdd 0 flash_bias

* CLOCK LOADS, REFERENCES AND DOUT LOADS
.include $ROOT/benches/slice_loads.inc

* INPUTS
* Offset from each slice's nominal threshold, x[0] to x[9]:
* -FS, +FS, -3m, -FS, +3m, +FS, -3m, -FS, +3m, 0. The chopper swaps from x[5] on.
* Each change is made in the track phase, 0.9 ns before sampling.
vpat pat 0 pwl(0 -0.4 4.9n -0.4 5.0n 0.4 8.9n 0.4 9.0n -0.003 12.9n -0.003 13.0n -0.4
+ 16.9n -0.4 17.0n 0.003 20.9n 0.003 21.0n 0.4 24.9n 0.4 25.0n -0.003 28.9n -0.003 29.0n -0.4
+ 32.9n -0.4 33.0n 0.003 36.9n 0.003 37.0n 0)
* The end slices' +-3 mV sit about their own trip points, which the search below finds
* for either chopper state (trip0 before x[5], trip1 from it on). In the search, mode is
* 0: a full-scale negative x[0], then x[1] at the search value. The flop only takes a
* swapped state at the first rising edge of PHB, and at ss, -40 C the chopper switches
* are still moving when x[1] is sampled, so the swapped search holds x[1] at full scale
* too and tests x[2].
vmode mode 0 1
vpre0 pre0 0 pwl(0 -0.4 4.9n -0.4 5.0n 0)
vpre1 pre1 0 pwl(0 -0.4 8.9n -0.4 9.0n 0)
bpre pre 0 v=(1-v(qc))*v(pre0)+v(qc)*v(pre1)
vx1 x1 0 0
vx31 x31 0 0
vt1a t1a 0 0
vt1b t1b 0 0
vt31a t31a 0 0
vt31b t31b 0 0
bd1 d1 0 v=v(mode)*(v(pat)+(time<20n ? v(t1a) : v(t1b)))+(1-v(mode))*(v(pre)+v(x1))
bd16 d16 0 v=v(mode)*v(pat)+(1-v(mode))*v(pre)
bd31 d31 0 v=v(mode)*(v(pat)+(time<20n ? v(t31a) : v(t31b)))+(1-v(mode))*(v(pre)+v(x31))
bp1 sp1 0 v=1+(v(d1)-0.375)/2
bn1 sn1 0 v=1-(v(d1)-0.375)/2
bp16 sp16 0 v=1+v(d16)/2
bn16 sn16 0 v=1-v(d16)/2
bp31 sp31 0 v=1+(v(d31)+0.375)/2
bn31 sn31 0 v=1-(v(d31)+0.375)/2
* 50 ohm onto 1 pF, standing for the track-and-hold
rp1 sp1 hp1 50
rn1 sn1 hn1 50
rp16 sp16 hp16 50
rn16 sn16 hn16 50
rp31 sp31 hp31 50
rn31 sn31 hn31 50
chp1 hp1 0 1p
chn1 hn1 0 1p
chp16 hp16 0 1p
chn16 hn16 0 1p
chp31 hp31 0 1p
chn31 hn31 0 1p

* CHOPPER AND TRIM
* Q rises in phase B of x[3], so the flops load it at the end of x[4] and x[5] is the
* first swapped sample. In the search Q holds the state under test. Trims at mid-code.
vqs qs 0 pwl(0 0 17n 0 17.1n {vdd})
vqc qc 0 0
bq qsel 0 v=v(mode)*v(qs)+(1-v(mode))*v(qc)*v(vdd)
rq qsel q 1k
vhi hi 0 {vdd}
vlo lo 0 0

* SLICES
xs1 hp1 hn1 r1 r31 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout1 vdd 0 flash_slice
xs16 hp16 hn16 r16 r16 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout16 vdd 0 flash_slice
xs31 hp31 hn31 r31 r1 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout31 vdd 0 flash_slice

.control
let trips=vector(4)
let searchfail=0

* TRIP POINTS OF THE END SLICES
* Bisection over +-6 mV about the nominal threshold, to 0.05 mV, for each chopper
* state. The first latch's decision on the sample searched is read from its hold latch
* 0.1 ns before that latch closes; with the chopper swapped its polarity is inverted. A
* trip never bracketed counts as a wrong decision.
alter vmode dc=0
let state=0
while state < 2
  alter vqc dc=$&state
  let tstop=7.95e-9+4e-9*state
  let tread=7.9e-9+4e-9*state
  let lo1=-0.006
  let hi1=0.006
  let lo31=-0.006
  let hi31=0.006
  let s=0
  while s < 8
    let m1=(lo1+hi1)/2
    let m31=(lo31+hi31)/2
    alter vx1 dc=$&m1
    alter vx31 dc=$&m31
    save v(xs1.h1p) v(xs1.h1n) v(xs31.h1p) v(xs31.h1n)
    tran 20p $&tstop
    let h1=v(xs1.h1p)-v(xs1.h1n)
    let h31=v(xs31.h1p)-v(xs31.h1n)
    meas tran dv1 find h1 at=$&tread
    meas tran dv31 find h31 at=$&tread
    let up1=abs((dv1 gt 0)-state)
    let up31=abs((dv31 gt 0)-state)
    if up1
      let hi1=m1
    else
      let lo1=m1
    end
    if up31
      let hi31=m31
    else
      let lo31=m31
    end
    destroy all
    let s=s+1
  end
  if (lo1 eq -0.006) or (hi1 eq 0.006) or (lo31 eq -0.006) or (hi31 eq 0.006)
    let searchfail=searchfail+1
  end
  let trips[state]=(lo1+hi1)/2
  let trips[state+2]=(lo31+hi31)/2
  let state=state+1
end
let trip1_q0_mv=trips[0]*1000
let trip1_q1_mv=trips[1]*1000
let trip31_q0_mv=trips[2]*1000
let trip31_q1_mv=trips[3]*1000
echo "slice_decide: trip points j=1 $&trip1_q0_mv / $&trip1_q1_mv mV, j=31 $&trip31_q0_mv / $&trip31_q1_mv mV (unswapped / swapped)"

* DECISION RECORD
let t1a=trips[0]
let t1b=trips[1]
let t31a=trips[2]
let t31b=trips[3]
alter vt1a dc=$&t1a
alter vt1b dc=$&t1b
alter vt31a dc=$&t31a
alter vt31b dc=$&t31b
alter vmode dc=1
save v(clk) v(clkl) v(vdd) v(dout1) v(dout16) v(dout31)
+ v(xs1.o1p) v(xs1.o1n) v(xs1.o2p) v(xs1.o2n) v(xs1.o3p) v(xs1.o3n)
+ v(xs16.o1p) v(xs16.o1n) v(xs16.o2p) v(xs16.o2n) v(xs16.o3p) v(xs16.o3n)
+ v(xs31.o1p) v(xs31.o1n) v(xs31.o2p) v(xs31.o2n) v(xs31.o3p) v(xs31.o3n)
tran 10p 42n
meas tran supply find v(vdd) at=1n
let half=supply/2
let lowlevel=supply*0.1
let highlevel=supply*0.9
let twait=2n
let worst=0
let wrong=searchfail
let op1_1=v(xs1.o1p)
let on1_1=v(xs1.o1n)
let op2_1=v(xs1.o2p)
let on2_1=v(xs1.o2n)
let op3_1=v(xs1.o3p)
let on3_1=v(xs1.o3n)
let op1_16=v(xs16.o1p)
let on1_16=v(xs16.o1n)
let op2_16=v(xs16.o2p)
let on2_16=v(xs16.o2n)
let op3_16=v(xs16.o3p)
let on3_16=v(xs16.o3n)
let op1_31=v(xs31.o1p)
let on1_31=v(xs31.o1n)
let op2_31=v(xs31.o2p)
let on2_31=v(xs31.o2n)
let op3_31=v(xs31.o3p)
let on3_31=v(xs31.o3n)

* DECISIONS
* For each test sample, slice and latch stage: the time from the 50% crossing of the CLK
* edge at flash_clock's input that strobes the stage (rising for the first and third
* latches, falling for the second) until the output that should fall is under 10% of
* the supply and the other is above 90%. A stage that falls the wrong way, or is not
* valid within the half period, counts as wrong.
foreach sample 2 4 6 8
  * x[2] and x[6] are -3 mV, x[4] and x[8] +3 mV; x[6] and x[8] are chopped, so the
  * latches see +3 mV at x[4] and x[6]
  let above=0
  if ($sample eq 4) or ($sample eq 6)
    let above=1
  end
  let edge1=$sample+1
  let edge3=$sample+2
  foreach slice 1 16 31
    foreach stage 1 2 3
      if $stage eq 2
        meas tran tedge when v(clk)=$&half fall=$&edge1
      else
        if $stage eq 1
          meas tran tedge when v(clk)=$&half rise=$&edge1
        else
          meas tran tedge when v(clk)=$&half rise=$&edge3
        end
      end
      let tend=tedge+twait
      let outp=op{$stage}_$slice
      let outn=on{$stage}_$slice
      let lowout=outp
      let highout=outn
      if above eq 1
        let lowout=outn
        let highout=outp
      end
      let tlow=1
      meas tran tlow when lowout=$&lowlevel fall=1 from=$&tedge to=$&tend
      let thigh=tedge
      meas tran thigh when highout=$&highlevel rise=last from=$&tedge to=$&tend
      meas tran vhighend find highout at=$&tend
      let tvalid=tlow
      if thigh gt tlow
        let tvalid=thigh
      end
      let tvalid=tvalid-tedge
      if (tvalid gt twait) or (vhighend lt highlevel)
        let wrong=wrong+1
      else
        if tvalid gt worst
          let worst=tvalid
        end
      end
      echo "slice_decide: x[$sample] j=$slice stage $stage valid $&tvalid s after CLK"
    end
  end
end

* DOUT AT THE LOGIC'S CAPTURE
* The logic captures DOUT of x[k] at the CLKL rising edge that follows CLK falling
* edge k+1; DOUT is read 0.2 ns ahead of it, a setup time of the logic's flops. DOUT
* is in the chopped domain, high for x[4] and x[6].
foreach sample 2 4 6 8
  let below=1
  if ($sample eq 4) or ($sample eq 6)
    let below=0
  end
  let capture=$sample+2
  meas tran tcap when v(clkl)=$&half rise=$&capture
  let tread=tcap-0.2n
  foreach slice 1 16 31
    meas tran dout find v(dout$slice) at=$&tread
    if below eq 1
      let wrong=wrong+(dout gt half)
    else
      let wrong=wrong+(dout lt half)
    end
  end
end

* A wrong or late decision has no decision time, and the worst of the others would read
* low: t_valid_ns is printed only when every decision is right, so that the time row
* fails with the error row.
let worst_ns=worst*1e9
if wrong eq 0
  echo "t_valid_ns = $&worst_ns"
else
  echo "slice_decide: t_valid_ns not printed, $&wrong decisions wrong or late"
end
echo "wrong_decisions = $&wrong"
.endc
