* ramp: the whole converter on a 128-cycle full-scale ramp, then five DC levels, logic in d_cosim, CAL_EN low

.include $ROOT/spice/flash_analog.spice
.include $ROOT/benches/flash_logic_bridge.inc

* RECORD
* Sample k is taken at the CLK rising edge at 2 ns + 4k ns. Samples 0 to 7 cover the
* reset; the ramp runs from sample 8 for ncyc samples. Then the input steps through
* five DC levels, three samples each, for the held-input kick below; the codes of the
* last ramp samples leave the logic meanwhile.
.param ncyc=128
.param tramp={34n+ncyc*4n}
.param tkick={tramp-3n}
.param tstop={tramp+60n}

* SUPPLIES
* Supply nodes are not called vdd or vddd: ngspice turned such a node into the
* parameter of that name on the long instance lines below.
vdd avdd 0 {vdd}
vddd dvdd 0 {vddd}

* CLOCK
* 250 MHz, 100 ps edges
vclk clks 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
rclk clks clk 50

* REFERENCES
* 1.2 V and 0.8 V from 2 ohm, under 0.3% of the ladder
vrefp refps 0 1.2
vrefn refns 0 0.8
rrefp refps vrefp 2
rrefn refns vrefn 2

* INPUT
* Differential ramp from -0.4 V + 1/8 LSB at sample 8 to +0.4 V + 1/8 LSB after ncyc
* samples, 1.0 V common mode, 50 ohm per side. The 1/8 LSB keeps samples off the
* thresholds. From 1 ns after the last ramp sample, the thresholds of comparators 31,
* 24, 16, 8 and 1 in turn, each for three samples.
.param vstart=-0.396875
.param vkick={vstart+0.8*(tkick-34n)/(tramp-34n)}
vid vid 0 pwl(0 {vstart} 34n {vstart} {tkick} {vkick} {tkick+0.1n} 0.375 {tkick+12n} 0.375
+ {tkick+12.1n} 0.2 {tkick+24n} 0.2 {tkick+24.1n} 0 {tkick+36n} 0 {tkick+36.1n} -0.2
+ {tkick+48n} -0.2 {tkick+48.1n} -0.375 {tstop} -0.375)
binp inps 0 v=1+v(vid)/2
binn inns 0 v=1-v(vid)/2
rinp inps vinp 50
rinn inns vinn 50

* CONTROL
* Reset for the first five periods; calibration off, so every trim stays at mid-code
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vcal cal_en 0 0

* CONVERTER
xadc
+ vinp vinn vrefp vrefn clk clkl q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim1_10 trim1_11 trim1_12 trim1_13 trim1_14 trim1_15
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim2_10
+ trim2_11 trim2_12 trim2_13 trim2_14 trim2_15 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trim3_6 trim3_7 trim3_8 trim3_9 trim3_10 trim3_11 trim3_12 trim3_13 trim3_14 trim3_15 trim4_0
+ trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 trim4_7 trim4_8 trim4_9 trim4_10 trim4_11
+ trim4_12 trim4_13 trim4_14 trim4_15 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6
+ trim5_7 trim5_8 trim5_9 trim5_10 trim5_11 trim5_12 trim5_13 trim5_14 trim5_15 trim6_0 trim6_1
+ trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7 trim6_8 trim6_9 trim6_10 trim6_11 trim6_12
+ trim6_13 trim6_14 trim6_15 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6 trim7_7
+ trim7_8 trim7_9 trim7_10 trim7_11 trim7_12 trim7_13 trim7_14 trim7_15 trim8_0 trim8_1 trim8_2
+ trim8_3 trim8_4 trim8_5 trim8_6 trim8_7 trim8_8 trim8_9 trim8_10 trim8_11 trim8_12 trim8_13
+ trim8_14 trim8_15 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 trim9_7 trim9_8
+ trim9_9 trim9_10 trim9_11 trim9_12 trim9_13 trim9_14 trim9_15 trim10_0 trim10_1 trim10_2
+ trim10_3 trim10_4 trim10_5 trim10_6 trim10_7 trim10_8 trim10_9 trim10_10 trim10_11 trim10_12
+ trim10_13 trim10_14 trim10_15 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6
+ trim11_7 trim11_8 trim11_9 trim11_10 trim11_11 trim11_12 trim11_13 trim11_14 trim11_15
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim12_6 trim12_7 trim12_8 trim12_9
+ trim12_10 trim12_11 trim12_12 trim12_13 trim12_14 trim12_15 trim13_0 trim13_1 trim13_2
+ trim13_3 trim13_4 trim13_5 trim13_6 trim13_7 trim13_8 trim13_9 trim13_10 trim13_11 trim13_12
+ trim13_13 trim13_14 trim13_15 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim14_6
+ trim14_7 trim14_8 trim14_9 trim14_10 trim14_11 trim14_12 trim14_13 trim14_14 trim14_15
+ trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 trim15_6 trim15_7 trim15_8 trim15_9
+ trim15_10 trim15_11 trim15_12 trim15_13 trim15_14 trim15_15 trim16_0 trim16_1 trim16_2
+ trim16_3 trim16_4 trim16_5 trim16_6 trim16_7 trim16_8 trim16_9 trim16_10 trim16_11 trim16_12
+ trim16_13 trim16_14 trim16_15 trim17_0 trim17_1 trim17_2 trim17_3 trim17_4 trim17_5 trim17_6
+ trim17_7 trim17_8 trim17_9 trim17_10 trim17_11 trim17_12 trim17_13 trim17_14 trim17_15
+ trim18_0 trim18_1 trim18_2 trim18_3 trim18_4 trim18_5 trim18_6 trim18_7 trim18_8 trim18_9
+ trim18_10 trim18_11 trim18_12 trim18_13 trim18_14 trim18_15 trim19_0 trim19_1 trim19_2
+ trim19_3 trim19_4 trim19_5 trim19_6 trim19_7 trim19_8 trim19_9 trim19_10 trim19_11 trim19_12
+ trim19_13 trim19_14 trim19_15 trim20_0 trim20_1 trim20_2 trim20_3 trim20_4 trim20_5 trim20_6
+ trim20_7 trim20_8 trim20_9 trim20_10 trim20_11 trim20_12 trim20_13 trim20_14 trim20_15
+ trim21_0 trim21_1 trim21_2 trim21_3 trim21_4 trim21_5 trim21_6 trim21_7 trim21_8 trim21_9
+ trim21_10 trim21_11 trim21_12 trim21_13 trim21_14 trim21_15 trim22_0 trim22_1 trim22_2
+ trim22_3 trim22_4 trim22_5 trim22_6 trim22_7 trim22_8 trim22_9 trim22_10 trim22_11 trim22_12
+ trim22_13 trim22_14 trim22_15 trim23_0 trim23_1 trim23_2 trim23_3 trim23_4 trim23_5 trim23_6
+ trim23_7 trim23_8 trim23_9 trim23_10 trim23_11 trim23_12 trim23_13 trim23_14 trim23_15
+ trim24_0 trim24_1 trim24_2 trim24_3 trim24_4 trim24_5 trim24_6 trim24_7 trim24_8 trim24_9
+ trim24_10 trim24_11 trim24_12 trim24_13 trim24_14 trim24_15 trim25_0 trim25_1 trim25_2
+ trim25_3 trim25_4 trim25_5 trim25_6 trim25_7 trim25_8 trim25_9 trim25_10 trim25_11 trim25_12
+ trim25_13 trim25_14 trim25_15 trim26_0 trim26_1 trim26_2 trim26_3 trim26_4 trim26_5 trim26_6
+ trim26_7 trim26_8 trim26_9 trim26_10 trim26_11 trim26_12 trim26_13 trim26_14 trim26_15
+ trim27_0 trim27_1 trim27_2 trim27_3 trim27_4 trim27_5 trim27_6 trim27_7 trim27_8 trim27_9
+ trim27_10 trim27_11 trim27_12 trim27_13 trim27_14 trim27_15 trim28_0 trim28_1 trim28_2
+ trim28_3 trim28_4 trim28_5 trim28_6 trim28_7 trim28_8 trim28_9 trim28_10 trim28_11 trim28_12
+ trim28_13 trim28_14 trim28_15 trim29_0 trim29_1 trim29_2 trim29_3 trim29_4 trim29_5 trim29_6
+ trim29_7 trim29_8 trim29_9 trim29_10 trim29_11 trim29_12 trim29_13 trim29_14 trim29_15
+ trim30_0 trim30_1 trim30_2 trim30_3 trim30_4 trim30_5 trim30_6 trim30_7 trim30_8 trim30_9
+ trim30_10 trim30_11 trim30_12 trim30_13 trim30_14 trim30_15 trim31_0 trim31_1 trim31_2
+ trim31_3 trim31_4 trim31_5 trim31_6 trim31_7 trim31_8 trim31_9 trim31_10 trim31_11 trim31_12
+ trim31_13 trim31_14 trim31_15 trimh1 trimh2 trimh3 trimh4 trimh5 trimh6 trimh7 trimh8 trimh9
+ trimh10 trimh11 trimh12 trimh13 trimh14 trimh15 trimh16 trimh17 trimh18 trimh19 trimh20
+ trimh21 trimh22 trimh23 trimh24 trimh25 trimh26 trimh27 trimh28 trimh29 trimh30 trimh31 dout1
+ dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28
+ dout29 dout30 dout31 avdd 0
+ flash_analog

* LOGIC
xlogic
+ clkl rst_n cal_en dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25
+ dout26 dout27 dout28 dout29 dout30 dout31 code0 code1 code2 code3 code4 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim1_10
+ trim1_11 trim1_12 trim1_13 trim1_14 trim1_15 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim2_6 trim2_7 trim2_8 trim2_9 trim2_10 trim2_11 trim2_12 trim2_13 trim2_14 trim2_15 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 trim3_8 trim3_9 trim3_10 trim3_11
+ trim3_12 trim3_13 trim3_14 trim3_15 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6
+ trim4_7 trim4_8 trim4_9 trim4_10 trim4_11 trim4_12 trim4_13 trim4_14 trim4_15 trim5_0 trim5_1
+ trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim5_7 trim5_8 trim5_9 trim5_10 trim5_11 trim5_12
+ trim5_13 trim5_14 trim5_15 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7
+ trim6_8 trim6_9 trim6_10 trim6_11 trim6_12 trim6_13 trim6_14 trim6_15 trim7_0 trim7_1 trim7_2
+ trim7_3 trim7_4 trim7_5 trim7_6 trim7_7 trim7_8 trim7_9 trim7_10 trim7_11 trim7_12 trim7_13
+ trim7_14 trim7_15 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6 trim8_7 trim8_8
+ trim8_9 trim8_10 trim8_11 trim8_12 trim8_13 trim8_14 trim8_15 trim9_0 trim9_1 trim9_2 trim9_3
+ trim9_4 trim9_5 trim9_6 trim9_7 trim9_8 trim9_9 trim9_10 trim9_11 trim9_12 trim9_13 trim9_14
+ trim9_15 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6 trim10_7 trim10_8
+ trim10_9 trim10_10 trim10_11 trim10_12 trim10_13 trim10_14 trim10_15 trim11_0 trim11_1
+ trim11_2 trim11_3 trim11_4 trim11_5 trim11_6 trim11_7 trim11_8 trim11_9 trim11_10 trim11_11
+ trim11_12 trim11_13 trim11_14 trim11_15 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5
+ trim12_6 trim12_7 trim12_8 trim12_9 trim12_10 trim12_11 trim12_12 trim12_13 trim12_14
+ trim12_15 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim13_6 trim13_7 trim13_8
+ trim13_9 trim13_10 trim13_11 trim13_12 trim13_13 trim13_14 trim13_15 trim14_0 trim14_1
+ trim14_2 trim14_3 trim14_4 trim14_5 trim14_6 trim14_7 trim14_8 trim14_9 trim14_10 trim14_11
+ trim14_12 trim14_13 trim14_14 trim14_15 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5
+ trim15_6 trim15_7 trim15_8 trim15_9 trim15_10 trim15_11 trim15_12 trim15_13 trim15_14
+ trim15_15 trim16_0 trim16_1 trim16_2 trim16_3 trim16_4 trim16_5 trim16_6 trim16_7 trim16_8
+ trim16_9 trim16_10 trim16_11 trim16_12 trim16_13 trim16_14 trim16_15 trim17_0 trim17_1
+ trim17_2 trim17_3 trim17_4 trim17_5 trim17_6 trim17_7 trim17_8 trim17_9 trim17_10 trim17_11
+ trim17_12 trim17_13 trim17_14 trim17_15 trim18_0 trim18_1 trim18_2 trim18_3 trim18_4 trim18_5
+ trim18_6 trim18_7 trim18_8 trim18_9 trim18_10 trim18_11 trim18_12 trim18_13 trim18_14
+ trim18_15 trim19_0 trim19_1 trim19_2 trim19_3 trim19_4 trim19_5 trim19_6 trim19_7 trim19_8
+ trim19_9 trim19_10 trim19_11 trim19_12 trim19_13 trim19_14 trim19_15 trim20_0 trim20_1
+ trim20_2 trim20_3 trim20_4 trim20_5 trim20_6 trim20_7 trim20_8 trim20_9 trim20_10 trim20_11
+ trim20_12 trim20_13 trim20_14 trim20_15 trim21_0 trim21_1 trim21_2 trim21_3 trim21_4 trim21_5
+ trim21_6 trim21_7 trim21_8 trim21_9 trim21_10 trim21_11 trim21_12 trim21_13 trim21_14
+ trim21_15 trim22_0 trim22_1 trim22_2 trim22_3 trim22_4 trim22_5 trim22_6 trim22_7 trim22_8
+ trim22_9 trim22_10 trim22_11 trim22_12 trim22_13 trim22_14 trim22_15 trim23_0 trim23_1
+ trim23_2 trim23_3 trim23_4 trim23_5 trim23_6 trim23_7 trim23_8 trim23_9 trim23_10 trim23_11
+ trim23_12 trim23_13 trim23_14 trim23_15 trim24_0 trim24_1 trim24_2 trim24_3 trim24_4 trim24_5
+ trim24_6 trim24_7 trim24_8 trim24_9 trim24_10 trim24_11 trim24_12 trim24_13 trim24_14
+ trim24_15 trim25_0 trim25_1 trim25_2 trim25_3 trim25_4 trim25_5 trim25_6 trim25_7 trim25_8
+ trim25_9 trim25_10 trim25_11 trim25_12 trim25_13 trim25_14 trim25_15 trim26_0 trim26_1
+ trim26_2 trim26_3 trim26_4 trim26_5 trim26_6 trim26_7 trim26_8 trim26_9 trim26_10 trim26_11
+ trim26_12 trim26_13 trim26_14 trim26_15 trim27_0 trim27_1 trim27_2 trim27_3 trim27_4 trim27_5
+ trim27_6 trim27_7 trim27_8 trim27_9 trim27_10 trim27_11 trim27_12 trim27_13 trim27_14
+ trim27_15 trim28_0 trim28_1 trim28_2 trim28_3 trim28_4 trim28_5 trim28_6 trim28_7 trim28_8
+ trim28_9 trim28_10 trim28_11 trim28_12 trim28_13 trim28_14 trim28_15 trim29_0 trim29_1
+ trim29_2 trim29_3 trim29_4 trim29_5 trim29_6 trim29_7 trim29_8 trim29_9 trim29_10 trim29_11
+ trim29_12 trim29_13 trim29_14 trim29_15 trim30_0 trim30_1 trim30_2 trim30_3 trim30_4 trim30_5
+ trim30_6 trim30_7 trim30_8 trim30_9 trim30_10 trim30_11 trim30_12 trim30_13 trim30_14
+ trim30_15 trim31_0 trim31_1 trim31_2 trim31_3 trim31_4 trim31_5 trim31_6 trim31_7 trim31_8
+ trim31_9 trim31_10 trim31_11 trim31_12 trim31_13 trim31_14 trim31_15 trimh1 trimh2 trimh3
+ trimh4 trimh5 trimh6 trimh7 trimh8 trimh9 trimh10 trimh11 trimh12 trimh13 trimh14 trimh15
+ trimh16 trimh17 trimh18 trimh19 trimh20 trimh21 trimh22 trimh23 trimh24 trimh25 trimh26
+ trimh27 trimh28 trimh29 trimh30 trimh31 dvdd 0
+ flash_logic_bridge vddd={vddd}

* SOLVER
* reltol 3e-3 runs 1.4 times faster than the default and moved the analog power by 0.06%
* on a short test record. KLU solves this matrix (29 000 equations) in half the time of
* Sparse 1.3, but stalls at ss and -40 C on nodes that only leakage ties down; 1 Tohm to
* ground on every node cures that and draws at most 2 pA (7 uV in a period on a hold
* capacitor).
.option reltol=3e-3 klu rshunt=1e12
.tran 50p {tstop}

* The record's length, for the measurements below
vramplen ramplen 0 {ncyc}

.control
* ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are present,
* which doubles the time points; the analog part keeps the default.
set xtrtol=7
save v(vid) v(code0) v(code1) v(code2) v(code3) v(code4) v(avdd) i(vdd) i(vrefp) i(vrefn)
+ v(xadc.vhp) v(xadc.vhn) v(xadc.pha) v(xadc.r1) v(xadc.r8) v(xadc.r16) v(xadc.r24) v(xadc.r31)
+ v(ramplen)
run

* POWER
* Analog supply and the two reference sources over the ramp, logic excluded
let panalog=-v(avdd)*i(vdd)-1.2*i(vrefp)-0.8*i(vrefn)
let ramp_samples=v(ramplen)[0]
let tend=34e-9+ramp_samples*4e-9
meas tran pavg avg panalog from=34n to=$&tend
let power_mw=pavg*1000
echo "power_mw = $&power_mw"

* HELD-INPUT KICK
* For the second and third sample of each DC level: the change of VHP - VHN from the
* 50% crossing of the strobe (PHA) that decides the sample to 0.3, 0.5 and 1.5 ns
* later. The comparator at that threshold sees its taps move too; their difference is
* printed beside it. The logic chops each slice at random, so either chopper state
* appears among the slices. The held difference at the strobe less the input is the
* error of the held input with the slices as its load, which th_settle, with linear
* capacitors for the slices, cannot show.
let half=v(avdd)[0]/2
let held=v(xadc.vhp)-v(xadc.vhn)
let worst=0
let worst03=0
let worst15=0
let worstheld=0
let level=0
while level < 5
  let j=16
  let taps=v(xadc.r16)-v(xadc.r16)
  if level eq 0
    let j=31
    let taps=v(xadc.r31)-v(xadc.r1)
  end
  if level eq 1
    let j=24
    let taps=v(xadc.r24)-v(xadc.r8)
  end
  if level eq 3
    let j=8
    let taps=v(xadc.r8)-v(xadc.r24)
  end
  if level eq 4
    let j=1
    let taps=v(xadc.r1)-v(xadc.r31)
  end
  let n=1
  while n < 3
    let k=8+ramp_samples+3*level+n
    let edge=k+1
    * A meas that fails leaves its vector as it was, so each is set first to a value
    * that fails the rows: -1 s makes every find below fail too, and the held values
    * then differ from each other and from the input by 2 V.
    let tstrobe=-1
    let h0=1
    let v0=-1
    let h03=-1
    let h05=-1
    let h15=-1
    let r0=1
    let r05=-1
    meas tran tstrobe when v(xadc.pha)=$&half rise=$&edge
    let t03=tstrobe+0.3e-9
    let t05=tstrobe+0.5e-9
    let t15=tstrobe+1.5e-9
    meas tran h0 find held at=$&tstrobe
    meas tran v0 find v(vid) at=$&tstrobe
    meas tran h03 find held at=$&t03
    meas tran h05 find held at=$&t05
    meas tran h15 find held at=$&t15
    meas tran r0 find taps at=$&tstrobe
    meas tran r05 find taps at=$&t05
    let k03=(h03-h0)*1000
    let k05=(h05-h0)*1000
    let k15=(h15-h0)*1000
    let tap05=(r05-r0)*1000
    let herr=(h0-v0)*1000
    echo "ramp: kick at x[$&k], threshold of j=$&j: held $&h0 V for $&v0 V ($&herr mV), change $&k03 / $&k05 / $&k15 mV at 0.3 / 0.5 / 1.5 ns, taps $&tap05 mV at 0.5 ns"
    if abs(k05) gt worst
      let worst=abs(k05)
    end
    if abs(herr) gt worstheld
      let worstheld=abs(herr)
    end
    if abs(k03) gt worst03
      let worst03=abs(k03)
    end
    if abs(k15) gt worst15
      let worst15=abs(k15)
    end
    let n=n+1
  end
  let level=level+1
end
echo "kick_mv = $&worst"
echo "kick_03_mv = $&worst03"
echo "kick_15_mv = $&worst15"
echo "held_error_mv = $&worstheld"

* CODES
set wr_vecnames
set wr_singlescale
linearize v(vid) v(code0) v(code1) v(code2) v(code3) v(code4)
wrdata ramp.txt v(vid) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
