* slice_mismatch: offset, middle trim steps and decision time of slices j = 1, 16 and 31, each with its own mismatch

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
* In the searches (mode 0) a full-scale negative x[0], then x[1] at the slice's threshold
* plus its search value. In the decision record (mode 1), each slice's own trip point
* plus the pattern -FS, +FS, -3m, -FS, +3m, 0 from x[0].
vmode mode 0 0
vpre pre 0 pwl(0 -0.4 4.9n -0.4 5.0n 0)
vpat pat 0 pwl(0 -0.4 4.9n -0.4 5.0n 0.4 8.9n 0.4 9.0n -0.003 12.9n -0.003 13.0n -0.4
+ 16.9n -0.4 17.0n 0.003 20.9n 0.003 21.0n 0)
vx1 x1 0 0
vx16 x16 0 0
vx31 x31 0 0
bd1 d1 0 v=v(x1)+(1-v(mode))*v(pre)+v(mode)*v(pat)
bd16 d16 0 v=v(x16)+(1-v(mode))*v(pre)+v(mode)*v(pat)
bd31 d31 0 v=v(x31)+(1-v(mode))*v(pre)+v(mode)*v(pat)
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

* TRIM LINES
* Each line follows its 0/1 control source, set for each code below; the chopper stays
* unswapped
vq q 0 0
vc0 c0 0 0
bt0 t0 0 v=v(vdd)*v(c0)
vc1 c1 0 0
bt1 t1 0 v=v(vdd)*v(c1)
vc2 c2 0 0
bt2 t2 0 v=v(vdd)*v(c2)
vc3 c3 0 0
bt3 t3 0 v=v(vdd)*v(c3)
vc4 c4 0 0
bt4 t4 0 v=v(vdd)*v(c4)
vc5 c5 0 0
bt5 t5 0 v=v(vdd)*v(c5)
vc6 c6 0 0
bt6 t6 0 v=v(vdd)*v(c6)
vc7 c7 0 0
bt7 t7 0 v=v(vdd)*v(c7)
vc8 c8 0 0
bt8 t8 0 v=v(vdd)*v(c8)
vc9 c9 0 0
bt9 t9 0 v=v(vdd)*v(c9)
vc10 c10 0 0
bt10 t10 0 v=v(vdd)*v(c10)
vc11 c11 0 0
bt11 t11 0 v=v(vdd)*v(c11)
vc12 c12 0 0
bt12 t12 0 v=v(vdd)*v(c12)
vc13 c13 0 0
bt13 t13 0 v=v(vdd)*v(c13)
vc14 c14 0 0
bt14 t14 0 v=v(vdd)*v(c14)
vc15 c15 0 0
bt15 t15 0 v=v(vdd)*v(c15)
vch ch 0 0
bth th 0 v=v(vdd)*v(ch)

* SLICES
* Each instance draws its own mismatch
xs1 hp1 hn1 r1 r31 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout1 vdd 0 flash_slice
xs16 hp16 hn16 r16 r16 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout16 vdd 0 flash_slice
xs31 hp31 hn31 r31 r1 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout31 vdd 0 flash_slice

.control
* SEARCHES
* Trip points at codes 0, +1 and -1, in that order: code 0 over +-64 mV to 0.5 mV,
* codes +-1 over 3.5 to 11.5 mV from the code-0 trip, in the direction of the code, to
* 0.25 mV. The first latch's decision on x[1] is read from its hold latch at 7.9 ns,
* just before that latch closes. A trip that ends on the edge of its window was never
* bracketed, and voids the sample's figures.
let codes=vector(3)
let codes[1]=1
let codes[2]=-1
let trips1=vector(3)
let trips16=vector(3)
let trips31=vector(3)
let unbracketed=0
let n=0
while n < 3
  let code=codes[n]
  let na=floor((code+9)/2)
  let nb=8-floor((code+8)/2)
  let hh=1-(code-2*floor(code/2))
  let c=0 lt na
  alter vc0 dc=$&c
  let c=1 lt na
  alter vc1 dc=$&c
  let c=2 lt na
  alter vc2 dc=$&c
  let c=3 lt na
  alter vc3 dc=$&c
  let c=4 lt na
  alter vc4 dc=$&c
  let c=5 lt na
  alter vc5 dc=$&c
  let c=6 lt na
  alter vc6 dc=$&c
  let c=7 lt na
  alter vc7 dc=$&c
  let c=0 lt nb
  alter vc8 dc=$&c
  let c=1 lt nb
  alter vc9 dc=$&c
  let c=2 lt nb
  alter vc10 dc=$&c
  let c=3 lt nb
  alter vc11 dc=$&c
  let c=4 lt nb
  alter vc12 dc=$&c
  let c=5 lt nb
  alter vc13 dc=$&c
  let c=6 lt nb
  alter vc14 dc=$&c
  let c=7 lt nb
  alter vc15 dc=$&c
  alter vch dc=$&hh
  let dir=1
  if code lt 0
    let dir=-1
  end
  let near=0.0035
  let far=0.0115
  let steps=5
  let lo1=trips1[0]+dir*near
  let hi1=trips1[0]+dir*far
  let lo16=trips16[0]+dir*near
  let hi16=trips16[0]+dir*far
  let lo31=trips31[0]+dir*near
  let hi31=trips31[0]+dir*far
  if code lt 0
    let lo1=trips1[0]-far
    let hi1=trips1[0]-near
    let lo16=trips16[0]-far
    let hi16=trips16[0]-near
    let lo31=trips31[0]-far
    let hi31=trips31[0]-near
  end
  if code eq 0
    let lo1=-0.064
    let hi1=0.064
    let lo16=-0.064
    let hi16=0.064
    let lo31=-0.064
    let hi31=0.064
    let steps=8
  end
  let start1=lo1
  let start16=lo16
  let start31=lo31
  let end1=hi1
  let end16=hi16
  let end31=hi31
  let s=0
  while s < steps
    let m1=(lo1+hi1)/2
    let m16=(lo16+hi16)/2
    let m31=(lo31+hi31)/2
    alter vx1 dc=$&m1
    alter vx16 dc=$&m16
    alter vx31 dc=$&m31
    save v(xs1.h1p) v(xs1.h1n) v(xs16.h1p) v(xs16.h1n) v(xs31.h1p) v(xs31.h1n)
    tran 20p 7.95n
    let h1=v(xs1.h1p)-v(xs1.h1n)
    let h16=v(xs16.h1p)-v(xs16.h1n)
    let h31=v(xs31.h1p)-v(xs31.h1n)
    meas tran dv1 find h1 at=7.9n
    meas tran dv16 find h16 at=7.9n
    meas tran dv31 find h31 at=7.9n
    if dv1 gt 0
      let hi1=m1
    else
      let lo1=m1
    end
    if dv16 gt 0
      let hi16=m16
    else
      let lo16=m16
    end
    if dv31 gt 0
      let hi31=m31
    else
      let lo31=m31
    end
    destroy all
    let s=s+1
  end
  let trips1[n]=(lo1+hi1)/2
  let trips16[n]=(lo16+hi16)/2
  let trips31[n]=(lo31+hi31)/2
  let unbracketed=unbracketed+(lo1 eq start1)+(hi1 eq end1)+(lo16 eq start16)+(hi16 eq end16)
  let unbracketed=unbracketed+(lo31 eq start31)+(hi31 eq end31)
  let n=n+1
end

* DECISIONS AT MID-CODE
* +-3 mV about each slice's own trip point, each after a full-scale opposite decision:
* the first latch's outputs valid (within 10% of either rail) from the 50% crossing of
* the CLK edge at flash_clock's input, as in slice_decide
let c=1
alter vc0 dc=$&c
alter vc1 dc=$&c
alter vc2 dc=$&c
alter vc3 dc=$&c
alter vc8 dc=$&c
alter vc9 dc=$&c
alter vc10 dc=$&c
alter vc11 dc=$&c
alter vch dc=$&c
let c=0
alter vc4 dc=$&c
alter vc5 dc=$&c
alter vc6 dc=$&c
alter vc7 dc=$&c
alter vc12 dc=$&c
alter vc13 dc=$&c
alter vc14 dc=$&c
alter vc15 dc=$&c
let m1=trips1[0]
let m16=trips16[0]
let m31=trips31[0]
alter vx1 dc=$&m1
alter vx16 dc=$&m16
alter vx31 dc=$&m31
alter vmode dc=1
save v(clk) v(vdd) v(xs1.o1p) v(xs1.o1n) v(xs16.o1p) v(xs16.o1n) v(xs31.o1p) v(xs31.o1n)
tran 5p 26n
meas tran supply find v(vdd) at=1n
let half=supply/2
let lowlevel=supply*0.1
let highlevel=supply*0.9
let twait=2n
let worst=0
let wrong=0
let op_1=v(xs1.o1p)
let on_1=v(xs1.o1n)
let op_16=v(xs16.o1p)
let on_16=v(xs16.o1n)
let op_31=v(xs31.o1p)
let on_31=v(xs31.o1n)
foreach sample 2 4
  let edge=$sample+1
  meas tran tedge when v(clk)=$&half rise=$&edge
  let tend=tedge+twait
  foreach slice 1 16 31
    let lowout=op_$slice
    let highout=on_$slice
    if $sample eq 4
      let lowout=on_$slice
      let highout=op_$slice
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
  end
end

* FIGURES
* Offsets are the mid-code trip points; steps are those between codes -1, 0 and +1,
* smallest and largest over the three slices
let steps=vector(6)
let steps[0]=(trips1[1]-trips1[0])*1000
let steps[1]=(trips1[0]-trips1[2])*1000
let steps[2]=(trips16[1]-trips16[0])*1000
let steps[3]=(trips16[0]-trips16[2])*1000
let steps[4]=(trips31[1]-trips31[0])*1000
let steps[5]=(trips31[0]-trips31[2])*1000
let step_min=vecmin(steps)
let step_max=vecmax(steps)
let offset1=trips1[0]*1000
let offset16=trips16[0]*1000
let offset31=trips31[0]*1000
let worst_ns=worst*1e9
if unbracketed eq 0
  echo "offset_j1_mv = $&offset1"
  echo "offset_j16_mv = $&offset16"
  echo "offset_j31_mv = $&offset31"
  echo "step_min_mv = $&step_min"
  echo "step_max_mv = $&step_max"
else
  echo "slice_mismatch: $&unbracketed trip points never bracketed, no offset or step printed"
end
if wrong eq 0
  echo "t_valid_ns = $&worst_ns"
else
  echo "slice_mismatch: t_valid_ns not printed, $&wrong decisions wrong or late"
end
echo "wrong_decisions = $&wrong"
.endc
