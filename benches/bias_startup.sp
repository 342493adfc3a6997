* bias_startup: start-up of the self-biased tail bias from a supply ramp, and its settling after a supply step

.include $ROOT/spice/flash_bias.spice

* SUPPLY
* 0 to vdd in 1 us, then a 50 mV step with 100 ps edges at 6 us
vdd vdd 0 pwl(0 0 1u {vdd} 6u {vdd} 6.0001u {vdd+0.05})

xbias vbn vdd 0 flash_bias

* LOAD
* 62 tail-cascode gates (about 3 fF each) and 640 um of wire at 0.2 fF/um
cload vbn 0 0.31p

.tran 2n 10u uic

.control
save v(vbn) v(vdd) @m.xbias.xv.msky130_fd_pr__nfet_01v8_lvt[id]
run

* START-UP
* Time from the supply reaching 90% until VBN stays within 1% of its value at 5.9 us;
* zero where VBN has settled by the time the supply reaches 90%
meas tran vbnfinal find v(vbn) at=5.9u
let band_lo=vbnfinal*0.99
let band_hi=vbnfinal*1.01
let vdd90=0.9*v(vdd)[length(v(vdd))-1]
meas tran t90 when v(vdd)=$&vdd90 rise=1
let tin=0
let tover=0
meas tran tin when v(vbn)=$&band_lo cross=last from=0 to=5.9u
meas tran tover when v(vbn)=$&band_hi cross=last from=0 to=5.9u
if tover gt tin
  let tin=tover
end
let startup_us=(tin-t90)*1e6
if startup_us lt 0
  let startup_us=0
end
let vbn_v=vbnfinal
let tail=@m.xbias.xv.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_a find tail at=5.9u
let tail_ua=tail_a*1e6

* SETTLING AFTER THE STEP
* Peak-to-peak of VBN from 2 us after the step to the end: a loop that rings or
* oscillates shows here
meas tran ring_v pp v(vbn) from=8u to=10u
meas tran step_v max v(vbn) from=6u to=8u
let ring_mv=ring_v*1000
let overshoot_mv=(step_v-vbnfinal)*1000
* A core stuck at zero current has VBN flat at 0 V, inside its own band from the start,
* and would read as started at once and free of ringing: below 8 uA of tail current (a
* fifth of the smallest corner's 41 uA) neither figure is printed, so both rows fail.
if tail_ua gt 8
  echo "startup_us = $&startup_us"
  echo "ring_mv = $&ring_mv"
else
  echo "bias_startup: startup_us and ring_mv not printed, the tail carries $&tail_ua uA at 5.9 us"
end
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "overshoot_mv = $&overshoot_mv"
.endc
