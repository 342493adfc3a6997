* slice_trim: trip points of the slices at j = 1, 16 and 31 at all 17 trim codes

.include $ROOT/spice/flash_slice.spice
.include $ROOT/spice/flash_clock.spice
.include $ROOT/spice/flash_bias.spice

* SUPPLY, CLOCK AND BIAS
* CLK rises at 1 ns and 5 ns. Each trial decides a full-scale negative input at 1 ns,
* then the input under test at 5 ns. The first latch's decision is read from its hold
* latch at 6.9 ns, just before that latch closes; the later stages only pass it on.
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclk clkin clk 50
xclk clk trk trkb pha phb clkl vdd 0 flash_clock
xbias vbn vdd 0 flash_bias

* CLOCK LOADS, REFERENCES AND DOUT LOADS
.include $ROOT/benches/slice_loads.inc

* INPUTS
* Each slice has its own input: the full-scale preset, then its threshold plus the
* search value vx_j, from 50 ohm onto a 1 pF hold capacitor standing for the track-and-hold.
vpre pre 0 pwl(0 -0.4 3.0n -0.4 3.1n 0)
vx1 x1 0 0
vx16 x16 0 0
vx31 x31 0 0
bp1 sp1 0 v=1+(v(pre)+v(x1)-0.375)/2
bn1 sn1 0 v=1-(v(pre)+v(x1)-0.375)/2
bp16 sp16 0 v=1+(v(pre)+v(x16))/2
bn16 sn16 0 v=1-(v(pre)+v(x16))/2
bp31 sp31 0 v=1+(v(pre)+v(x31)+0.375)/2
bn31 sn31 0 v=1-(v(pre)+v(x31)+0.375)/2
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
* Each line follows its 0/1 control source, set for each code in the search below;
* the chopper stays unswapped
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
xs1 hp1 hn1 r1 r31 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout1 vdd 0 flash_slice
xs16 hp16 hn16 r16 r16 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout16 vdd 0 flash_slice
xs31 hp31 hn31 r31 r1 pha phb q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 th vbn dout31 vdd 0 flash_slice

.control
save v(xs1.h1p) v(xs1.h1n) v(xs16.h1p) v(xs16.h1n) v(xs31.h1p) v(xs31.h1n)

* SEARCH
* Code 0 is searched over +-80 mV; every other code over +-8 mV about the trip of its
* neighbour nearer mid-code plus 7 mV in the direction of the code, which the step
* must fall in. A trip that ends on the edge of its window was never bracketed and is
* set to 1 V, so that it fails both step rows.
let trips1=vector(17)
let trips16=vector(17)
let trips31=vector(17)
let order=vector(17)
let order[0]=8
let n=1
while n < 9
  let order[2*n-1]=8+n
  let order[2*n]=8-n
  let n=n+1
end

let k=0
while k < 17
  let i=order[k]
  let code=i-8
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
  if code eq 0
    let span=0.16
    let steps=12
    let lo1=-0.08
    let lo16=-0.08
    let lo31=-0.08
  else
    let span=0.016
    let steps=8
    let prev=i-1
    let dir=1
    if code lt 0
      let prev=i+1
      let dir=-1
    end
    let lo1=trips1[prev]+dir*0.007-0.008
    let lo16=trips16[prev]+dir*0.007-0.008
    let lo31=trips31[prev]+dir*0.007-0.008
  end
  let hi1=lo1+span
  let hi16=lo16+span
  let hi31=lo31+span
  let start1=lo1
  let start16=lo16
  let start31=lo31
  let s=0
  while s < steps
    let m1=(lo1+hi1)/2
    let m16=(lo16+hi16)/2
    let m31=(lo31+hi31)/2
    alter vx1 dc=$&m1
    alter vx16 dc=$&m16
    alter vx31 dc=$&m31
    tran 10p 6.9n
    let d1=v(xs1.h1p)-v(xs1.h1n)
    let d16=v(xs16.h1p)-v(xs16.h1n)
    let d31=v(xs31.h1p)-v(xs31.h1n)
    meas tran dv1 find d1 at=6.9n
    meas tran dv16 find d16 at=6.9n
    meas tran dv31 find d31 at=6.9n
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
  let trips1[i]=(lo1+hi1)/2
  let trips16[i]=(lo16+hi16)/2
  let trips31[i]=(lo31+hi31)/2
  if (lo1 eq start1) or (hi1 eq start1+span)
    let trips1[i]=1
  end
  if (lo16 eq start16) or (hi16 eq start16+span)
    let trips16[i]=1
  end
  if (lo31 eq start31) or (hi31 eq start31+span)
    let trips31[i]=1
  end
  let k=k+1
end

* FIGURES
let allsteps=vector(48)
let n=0
while n < 16
  let allsteps[n]=(trips1[n+1]-trips1[n])*1000
  let allsteps[n+16]=(trips16[n+1]-trips16[n])*1000
  let allsteps[n+32]=(trips31[n+1]-trips31[n])*1000
  let n=n+1
end
let step_min=vecmin(allsteps)
let step_max=vecmax(allsteps)
let ranges=vector(3)
let ranges[0]=(trips1[16]-trips1[8])*1000
let ranges[1]=(trips16[16]-trips16[8])*1000
let ranges[2]=(trips31[16]-trips31[8])*1000
let range_pos=vecmin(ranges)
let ranges[0]=(trips1[8]-trips1[0])*1000
let ranges[1]=(trips16[8]-trips16[0])*1000
let ranges[2]=(trips31[8]-trips31[0])*1000
let range_neg=vecmin(ranges)
let mid1=trips1[8]*1000
let mid16=trips16[8]*1000
let mid31=trips31[8]*1000
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "range_pos_mv = $&range_pos"
echo "range_neg_mv = $&range_neg"
echo "mid_trip_j1_mv = $&mid1"
echo "mid_trip_j16_mv = $&mid16"
echo "mid_trip_j31_mv = $&mid31"
print allsteps
.endc
