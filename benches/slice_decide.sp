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
bp1 sp1 0 v=1+(v(pat)-0.375)/2
bn1 sn1 0 v=1-(v(pat)-0.375)/2
bp16 sp16 0 v=1+v(pat)/2
bn16 sn16 0 v=1-v(pat)/2
bp31 sp31 0 v=1+(v(pat)+0.375)/2
bn31 sn31 0 v=1-(v(pat)+0.375)/2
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
* first swapped sample. Trims at mid-code.
vq qs 0 pwl(0 0 17n 0 17.1n {vdd})
rq qs q 1k
vhi hi 0 {vdd}
vlo lo 0 0

* SLICES
xs1 hp1 hn1 r1 r31 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout1 vdd 0 flash_slice
xs16 hp16 hn16 r16 r16 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout16 vdd 0 flash_slice
xs31 hp31 hn31 r31 r1 pha phb q hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo hi vbn dout31 vdd 0 flash_slice

.tran 5p 42n

.control
save v(pha) v(phb) v(vdd) v(dout1) v(dout16) v(dout31)
+ v(xs1.o1p) v(xs1.o1n) v(xs1.o2p) v(xs1.o2n) v(xs1.o3p) v(xs1.o3n)
+ v(xs16.o1p) v(xs16.o1n) v(xs16.o2p) v(xs16.o2n) v(xs16.o3p) v(xs16.o3n)
+ v(xs31.o1p) v(xs31.o1n) v(xs31.o2p) v(xs31.o2n) v(xs31.o3p) v(xs31.o3n)
run
meas tran supply find v(vdd) at=1n
let half=supply/2
let lowlevel=supply*0.1
let highlevel=supply*0.9
let twait=2n
let worst=0
let wrong=0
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
* For each test sample, slice and latch stage: the time from the strobe's 50% crossing
* until the output that should fall is under 10% of the supply and the other is above
* 90%. A stage that falls the wrong way, or is not valid within 2 ns, counts as wrong.
foreach sample 2 4 6 8
  * x[2] and x[6] are -3 mV, x[4] and x[8] +3 mV; x[6] and x[8] are chopped
  let above=0
  if ($sample eq 4) or ($sample eq 6)
    let above=1
  end
  let strobe1=$sample+1
  let strobe3=$sample+2
  foreach slice 1 16 31
    foreach stage 1 2 3
      if $stage eq 2
        meas tran tstrobe when v(phb)=$&half rise=$&strobe1
      else
        if $stage eq 1
          meas tran tstrobe when v(pha)=$&half rise=$&strobe1
        else
          meas tran tstrobe when v(pha)=$&half rise=$&strobe3
        end
      end
      let tend=tstrobe+twait
      let outp=op{$stage}_$slice
      let outn=on{$stage}_$slice
      let lowout=outp
      let highout=outn
      if above eq 1
        let lowout=outn
        let highout=outp
      end
      let tlow=1
      meas tran tlow when lowout=$&lowlevel fall=1 from=$&tstrobe to=$&tend
      let thigh=tstrobe
      meas tran thigh when highout=$&highlevel rise=last from=$&tstrobe to=$&tend
      meas tran vhighend find highout at=$&tend
      let tvalid=tlow
      if thigh gt tlow
        let tvalid=thigh
      end
      let tvalid=tvalid-tstrobe
      if (tvalid gt twait) or (vhighend lt highlevel)
        let wrong=wrong+1
      else
        if tvalid gt worst
          let worst=tvalid
        end
      end
      echo "slice_decide: x[$sample] j=$slice stage $stage valid after $&tvalid s"
    end
  end
end

* DOUT, read 1.5 ns after x[k] reaches the third latch
meas tran dout1_2 find v(dout1) at=15.5n
meas tran dout16_2 find v(dout16) at=15.5n
meas tran dout31_2 find v(dout31) at=15.5n
meas tran dout1_4 find v(dout1) at=23.5n
meas tran dout16_4 find v(dout16) at=23.5n
meas tran dout31_4 find v(dout31) at=23.5n
meas tran dout1_6 find v(dout1) at=31.5n
meas tran dout16_6 find v(dout16) at=31.5n
meas tran dout31_6 find v(dout31) at=31.5n
meas tran dout1_8 find v(dout1) at=39.5n
meas tran dout16_8 find v(dout16) at=39.5n
meas tran dout31_8 find v(dout31) at=39.5n
let wrong=wrong+(dout1_2 gt half)+(dout16_2 gt half)+(dout31_2 gt half)
let wrong=wrong+(dout1_4 lt half)+(dout16_4 lt half)+(dout31_4 lt half)
let wrong=wrong+(dout1_6 lt half)+(dout16_6 lt half)+(dout31_6 lt half)
let wrong=wrong+(dout1_8 gt half)+(dout16_8 gt half)+(dout31_8 gt half)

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
