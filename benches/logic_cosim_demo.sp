meanzero-flash flash_logic d_cosim demo: chopped ideal slice, CODE latency
*
* A plain ngspice deck.  flash_logic runs inside ngspice through the d_cosim
* bridge (benches/flash_logic_bridge.inc).  Before running: build
* $ROOT/build/logic/flash_logic.vvp with the iverilog command given in the
* include, and read this deck and the include with $ROOT replaced by the
* project root.  tests/rtl/run_cosim_demo.sh OUTDIR does all of that in
* OUTDIR, runs ngspice -b, and checks the figures below.
* The deck writes demo_ramp.txt (ramp-analysis format) into the current folder.
*
* Stimulus: 250 MHz. CLK rises (samples) at t_k = 1.025 ns + k * 4 ns; CLKL is
* its inverse (rises at t_k + 2 ns, the falling CLK edge k).  RST_N rises at
* 10 ns, CAL_EN = 1.  The input vinp - vinn holds code seq[k] (mid-code, or
* +-0.45 V for the overrange jumps) from t_k - 1.5 ns:
*   k = 0..9 code 16, 10..41 codes 0..31, 42..73 codes 31..0,
*   74..89 codes 0 31 16 15 17 1 30 8 24 3 28 12 20 5 26 16, 90..95 code 16.
* The slice (demo_slice, one per comparator) is the interface timing with
* ideal comparators: it loads Q at each CLKL edge (the Q launched one edge
* earlier), compares at the next CLK rise with the inputs swapped when Q = 1
* (DOUT = above xor Q), and puts that decision on DOUT at the CLK rise after.
*
* Printed figures ("name = number"):
*   demo.q_launch_ps        CLKL crossing to Q1 crossing (vddd/2), expect ~210
*   demo.code_delay_ns      sampling edge of sample 31 to CODE 20->21, expect
*                           (1.5 + CODE_LATENCY) * 4 ns + ~0.21 ns = 10.21
*   demo.code_delay_periods the same in periods, expect ~2.55
*   demo.read_samples       samples read at t_k + 12 ns (k = 10..91)
*   demo.read_mismatches    of those, CODE != ideal code of the input at t_k
*   demo.read_undecided     CODE bits within 20 % of vddd/2 at a read instant
*   demo.codes_seen         distinct codes read (expect 32)
*   demo.trim16_midcode     1 if TRIM16/TRIMH16 read mid-code at 30 ns
*
.include $ROOT/benches/flash_logic_bridge.inc

.param vddd=1.8 lsb=0.025

* One chopped ideal comparator with the slice timing.
.subckt demo_slice inp inn clk clkl q dout vss params: vth=0 vddd=1.8
.model ds_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model ds_cmp adc_bridge in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p
.model ds_ff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0
.model ds_xor d_xor rise_delay=10p fall_delay=10p
.model ds_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
Abr [%vd(clk vss) %vd(clkl vss) %vd(q vss)] [dclk dclkl dq] ds_in
Acmp [%vd(inp inn)] [above] ds_cmp
* chopper state: loaded at the CLKL edge with the Q launched one edge earlier
Aqs dq dclkl null null qs nqs ds_ff
* comparison at the CLK rise, inputs swapped when Q = 1
Axr [above qs] chopped ds_xor
Adec chopped dclk null null dec ndec ds_ff
* the decision goes out on DOUT at the next CLK rise
Adout dec dclk null null dd ndd ds_ff
Aout [dd] [%vd(dout vss)] ds_out
.ends demo_slice

Vvddd VDDD 0 {vddd}
Vclk CLK 0 PULSE(0 {vddd} 1n 50p 50p 1.95n 4n)
Vclkl CLKL 0 PULSE(0 {vddd} 3n 50p 50p 1.95n 4n)
Vrst RST_N 0 PWL(0 0 10n 0 10.05n {vddd})
Vcal CAL_EN 0 {vddd}
Vinn VINN 0 0
Vinp VINP 0 PWL(
+ 0 0.0125  3.525n 0.0125  3.545n 0.0125  7.525n 0.0125  7.545n 0.0125  11.525n 0.0125
+ 11.545n 0.0125  15.525n 0.0125  15.545n 0.0125  19.525n 0.0125  19.545n 0.0125  23.525n 0.0125
+ 23.545n 0.0125  27.525n 0.0125  27.545n 0.0125  31.525n 0.0125  31.545n 0.0125  35.525n 0.0125
+ 35.545n 0.0125  39.525n 0.0125  39.545n -0.3875  43.525n -0.3875  43.545n -0.3625  47.525n -0.3625
+ 47.545n -0.3375  51.525n -0.3375  51.545n -0.3125  55.525n -0.3125  55.545n -0.2875  59.525n -0.2875
+ 59.545n -0.2625  63.525n -0.2625  63.545n -0.2375  67.525n -0.2375  67.545n -0.2125  71.525n -0.2125
+ 71.545n -0.1875  75.525n -0.1875  75.545n -0.1625  79.525n -0.1625  79.545n -0.1375  83.525n -0.1375
+ 83.545n -0.1125  87.525n -0.1125  87.545n -0.0875  91.525n -0.0875  91.545n -0.0625  95.525n -0.0625
+ 95.545n -0.0375  99.525n -0.0375  99.545n -0.0125  103.525n -0.0125  103.545n 0.0125  107.525n 0.0125
+ 107.545n 0.0375  111.525n 0.0375  111.545n 0.0625  115.525n 0.0625  115.545n 0.0875  119.525n 0.0875
+ 119.545n 0.1125  123.525n 0.1125  123.545n 0.1375  127.525n 0.1375  127.545n 0.1625  131.525n 0.1625
+ 131.545n 0.1875  135.525n 0.1875  135.545n 0.2125  139.525n 0.2125  139.545n 0.2375  143.525n 0.2375
+ 143.545n 0.2625  147.525n 0.2625  147.545n 0.2875  151.525n 0.2875  151.545n 0.3125  155.525n 0.3125
+ 155.545n 0.3375  159.525n 0.3375  159.545n 0.3625  163.525n 0.3625  163.545n 0.3875  167.525n 0.3875
+ 167.545n 0.3875  171.525n 0.3875  171.545n 0.3625  175.525n 0.3625  175.545n 0.3375  179.525n 0.3375
+ 179.545n 0.3125  183.525n 0.3125  183.545n 0.2875  187.525n 0.2875  187.545n 0.2625  191.525n 0.2625
+ 191.545n 0.2375  195.525n 0.2375  195.545n 0.2125  199.525n 0.2125  199.545n 0.1875  203.525n 0.1875
+ 203.545n 0.1625  207.525n 0.1625  207.545n 0.1375  211.525n 0.1375  211.545n 0.1125  215.525n 0.1125
+ 215.545n 0.0875  219.525n 0.0875  219.545n 0.0625  223.525n 0.0625  223.545n 0.0375  227.525n 0.0375
+ 227.545n 0.0125  231.525n 0.0125  231.545n -0.0125  235.525n -0.0125  235.545n -0.0375  239.525n -0.0375
+ 239.545n -0.0625  243.525n -0.0625  243.545n -0.0875  247.525n -0.0875  247.545n -0.1125  251.525n -0.1125
+ 251.545n -0.1375  255.525n -0.1375  255.545n -0.1625  259.525n -0.1625  259.545n -0.1875  263.525n -0.1875
+ 263.545n -0.2125  267.525n -0.2125  267.545n -0.2375  271.525n -0.2375  271.545n -0.2625  275.525n -0.2625
+ 275.545n -0.2875  279.525n -0.2875  279.545n -0.3125  283.525n -0.3125  283.545n -0.3375  287.525n -0.3375
+ 287.545n -0.3625  291.525n -0.3625  291.545n -0.3875  295.525n -0.3875  295.545n -0.4500  299.525n -0.4500
+ 299.545n 0.4500  303.525n 0.4500  303.545n 0.0125  307.525n 0.0125  307.545n -0.0125  311.525n -0.0125
+ 311.545n 0.0375  315.525n 0.0375  315.545n -0.3625  319.525n -0.3625  319.545n 0.3625  323.525n 0.3625
+ 323.545n -0.1875  327.525n -0.1875  327.545n 0.2125  331.525n 0.2125  331.545n -0.3125  335.525n -0.3125
+ 335.545n 0.3125  339.525n 0.3125  339.545n -0.0875  343.525n -0.0875  343.545n 0.1125  347.525n 0.1125
+ 347.545n -0.2625  351.525n -0.2625  351.545n 0.2625  355.525n 0.2625  355.545n 0.0125  359.525n 0.0125
+ 359.545n 0.0125  363.525n 0.0125  363.545n 0.0125  367.525n 0.0125  367.545n 0.0125  371.525n 0.0125
+ 371.545n 0.0125  375.525n 0.0125  375.545n 0.0125  379.525n 0.0125  379.545n 0.0125
+ )

Xs1 VINP VINN CLK CLKL Q1 DOUT1 0 demo_slice vth={-15*lsb} vddd={vddd}
Xs2 VINP VINN CLK CLKL Q2 DOUT2 0 demo_slice vth={-14*lsb} vddd={vddd}
Xs3 VINP VINN CLK CLKL Q3 DOUT3 0 demo_slice vth={-13*lsb} vddd={vddd}
Xs4 VINP VINN CLK CLKL Q4 DOUT4 0 demo_slice vth={-12*lsb} vddd={vddd}
Xs5 VINP VINN CLK CLKL Q5 DOUT5 0 demo_slice vth={-11*lsb} vddd={vddd}
Xs6 VINP VINN CLK CLKL Q6 DOUT6 0 demo_slice vth={-10*lsb} vddd={vddd}
Xs7 VINP VINN CLK CLKL Q7 DOUT7 0 demo_slice vth={-9*lsb} vddd={vddd}
Xs8 VINP VINN CLK CLKL Q8 DOUT8 0 demo_slice vth={-8*lsb} vddd={vddd}
Xs9 VINP VINN CLK CLKL Q9 DOUT9 0 demo_slice vth={-7*lsb} vddd={vddd}
Xs10 VINP VINN CLK CLKL Q10 DOUT10 0 demo_slice vth={-6*lsb} vddd={vddd}
Xs11 VINP VINN CLK CLKL Q11 DOUT11 0 demo_slice vth={-5*lsb} vddd={vddd}
Xs12 VINP VINN CLK CLKL Q12 DOUT12 0 demo_slice vth={-4*lsb} vddd={vddd}
Xs13 VINP VINN CLK CLKL Q13 DOUT13 0 demo_slice vth={-3*lsb} vddd={vddd}
Xs14 VINP VINN CLK CLKL Q14 DOUT14 0 demo_slice vth={-2*lsb} vddd={vddd}
Xs15 VINP VINN CLK CLKL Q15 DOUT15 0 demo_slice vth={-1*lsb} vddd={vddd}
Xs16 VINP VINN CLK CLKL Q16 DOUT16 0 demo_slice vth={0*lsb} vddd={vddd}
Xs17 VINP VINN CLK CLKL Q17 DOUT17 0 demo_slice vth={1*lsb} vddd={vddd}
Xs18 VINP VINN CLK CLKL Q18 DOUT18 0 demo_slice vth={2*lsb} vddd={vddd}
Xs19 VINP VINN CLK CLKL Q19 DOUT19 0 demo_slice vth={3*lsb} vddd={vddd}
Xs20 VINP VINN CLK CLKL Q20 DOUT20 0 demo_slice vth={4*lsb} vddd={vddd}
Xs21 VINP VINN CLK CLKL Q21 DOUT21 0 demo_slice vth={5*lsb} vddd={vddd}
Xs22 VINP VINN CLK CLKL Q22 DOUT22 0 demo_slice vth={6*lsb} vddd={vddd}
Xs23 VINP VINN CLK CLKL Q23 DOUT23 0 demo_slice vth={7*lsb} vddd={vddd}
Xs24 VINP VINN CLK CLKL Q24 DOUT24 0 demo_slice vth={8*lsb} vddd={vddd}
Xs25 VINP VINN CLK CLKL Q25 DOUT25 0 demo_slice vth={9*lsb} vddd={vddd}
Xs26 VINP VINN CLK CLKL Q26 DOUT26 0 demo_slice vth={10*lsb} vddd={vddd}
Xs27 VINP VINN CLK CLKL Q27 DOUT27 0 demo_slice vth={11*lsb} vddd={vddd}
Xs28 VINP VINN CLK CLKL Q28 DOUT28 0 demo_slice vth={12*lsb} vddd={vddd}
Xs29 VINP VINN CLK CLKL Q29 DOUT29 0 demo_slice vth={13*lsb} vddd={vddd}
Xs30 VINP VINN CLK CLKL Q30 DOUT30 0 demo_slice vth={14*lsb} vddd={vddd}
Xs31 VINP VINN CLK CLKL Q31 DOUT31 0 demo_slice vth={15*lsb} vddd={vddd}

Xlogic
+ CLKL RST_N CAL_EN DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 DOUT20 DOUT21
+ DOUT22 DOUT23 DOUT24 DOUT25 DOUT26 DOUT27 DOUT28 DOUT29 DOUT30 DOUT31 CODE0 CODE1
+ CODE2 CODE3 CODE4 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21
+ Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 TRIM1_0 TRIM1_1
+ TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM1_7 TRIM1_8 TRIM1_9 TRIM1_10 TRIM1_11 TRIM1_12 TRIM1_13
+ TRIM1_14 TRIM1_15 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM2_7 TRIM2_8 TRIM2_9
+ TRIM2_10 TRIM2_11 TRIM2_12 TRIM2_13 TRIM2_14 TRIM2_15 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5
+ TRIM3_6 TRIM3_7 TRIM3_8 TRIM3_9 TRIM3_10 TRIM3_11 TRIM3_12 TRIM3_13 TRIM3_14 TRIM3_15 TRIM4_0 TRIM4_1
+ TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6 TRIM4_7 TRIM4_8 TRIM4_9 TRIM4_10 TRIM4_11 TRIM4_12 TRIM4_13
+ TRIM4_14 TRIM4_15 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6 TRIM5_7 TRIM5_8 TRIM5_9
+ TRIM5_10 TRIM5_11 TRIM5_12 TRIM5_13 TRIM5_14 TRIM5_15 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5
+ TRIM6_6 TRIM6_7 TRIM6_8 TRIM6_9 TRIM6_10 TRIM6_11 TRIM6_12 TRIM6_13 TRIM6_14 TRIM6_15 TRIM7_0 TRIM7_1
+ TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6 TRIM7_7 TRIM7_8 TRIM7_9 TRIM7_10 TRIM7_11 TRIM7_12 TRIM7_13
+ TRIM7_14 TRIM7_15 TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3 TRIM8_4 TRIM8_5 TRIM8_6 TRIM8_7 TRIM8_8 TRIM8_9
+ TRIM8_10 TRIM8_11 TRIM8_12 TRIM8_13 TRIM8_14 TRIM8_15 TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3 TRIM9_4 TRIM9_5
+ TRIM9_6 TRIM9_7 TRIM9_8 TRIM9_9 TRIM9_10 TRIM9_11 TRIM9_12 TRIM9_13 TRIM9_14 TRIM9_15 TRIM10_0 TRIM10_1
+ TRIM10_2 TRIM10_3 TRIM10_4 TRIM10_5 TRIM10_6 TRIM10_7 TRIM10_8 TRIM10_9 TRIM10_10 TRIM10_11 TRIM10_12 TRIM10_13
+ TRIM10_14 TRIM10_15 TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3 TRIM11_4 TRIM11_5 TRIM11_6 TRIM11_7 TRIM11_8 TRIM11_9
+ TRIM11_10 TRIM11_11 TRIM11_12 TRIM11_13 TRIM11_14 TRIM11_15 TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3 TRIM12_4 TRIM12_5
+ TRIM12_6 TRIM12_7 TRIM12_8 TRIM12_9 TRIM12_10 TRIM12_11 TRIM12_12 TRIM12_13 TRIM12_14 TRIM12_15 TRIM13_0 TRIM13_1
+ TRIM13_2 TRIM13_3 TRIM13_4 TRIM13_5 TRIM13_6 TRIM13_7 TRIM13_8 TRIM13_9 TRIM13_10 TRIM13_11 TRIM13_12 TRIM13_13
+ TRIM13_14 TRIM13_15 TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4 TRIM14_5 TRIM14_6 TRIM14_7 TRIM14_8 TRIM14_9
+ TRIM14_10 TRIM14_11 TRIM14_12 TRIM14_13 TRIM14_14 TRIM14_15 TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 TRIM15_4 TRIM15_5
+ TRIM15_6 TRIM15_7 TRIM15_8 TRIM15_9 TRIM15_10 TRIM15_11 TRIM15_12 TRIM15_13 TRIM15_14 TRIM15_15 TRIM16_0 TRIM16_1
+ TRIM16_2 TRIM16_3 TRIM16_4 TRIM16_5 TRIM16_6 TRIM16_7 TRIM16_8 TRIM16_9 TRIM16_10 TRIM16_11 TRIM16_12 TRIM16_13
+ TRIM16_14 TRIM16_15 TRIM17_0 TRIM17_1 TRIM17_2 TRIM17_3 TRIM17_4 TRIM17_5 TRIM17_6 TRIM17_7 TRIM17_8 TRIM17_9
+ TRIM17_10 TRIM17_11 TRIM17_12 TRIM17_13 TRIM17_14 TRIM17_15 TRIM18_0 TRIM18_1 TRIM18_2 TRIM18_3 TRIM18_4 TRIM18_5
+ TRIM18_6 TRIM18_7 TRIM18_8 TRIM18_9 TRIM18_10 TRIM18_11 TRIM18_12 TRIM18_13 TRIM18_14 TRIM18_15 TRIM19_0 TRIM19_1
+ TRIM19_2 TRIM19_3 TRIM19_4 TRIM19_5 TRIM19_6 TRIM19_7 TRIM19_8 TRIM19_9 TRIM19_10 TRIM19_11 TRIM19_12 TRIM19_13
+ TRIM19_14 TRIM19_15 TRIM20_0 TRIM20_1 TRIM20_2 TRIM20_3 TRIM20_4 TRIM20_5 TRIM20_6 TRIM20_7 TRIM20_8 TRIM20_9
+ TRIM20_10 TRIM20_11 TRIM20_12 TRIM20_13 TRIM20_14 TRIM20_15 TRIM21_0 TRIM21_1 TRIM21_2 TRIM21_3 TRIM21_4 TRIM21_5
+ TRIM21_6 TRIM21_7 TRIM21_8 TRIM21_9 TRIM21_10 TRIM21_11 TRIM21_12 TRIM21_13 TRIM21_14 TRIM21_15 TRIM22_0 TRIM22_1
+ TRIM22_2 TRIM22_3 TRIM22_4 TRIM22_5 TRIM22_6 TRIM22_7 TRIM22_8 TRIM22_9 TRIM22_10 TRIM22_11 TRIM22_12 TRIM22_13
+ TRIM22_14 TRIM22_15 TRIM23_0 TRIM23_1 TRIM23_2 TRIM23_3 TRIM23_4 TRIM23_5 TRIM23_6 TRIM23_7 TRIM23_8 TRIM23_9
+ TRIM23_10 TRIM23_11 TRIM23_12 TRIM23_13 TRIM23_14 TRIM23_15 TRIM24_0 TRIM24_1 TRIM24_2 TRIM24_3 TRIM24_4 TRIM24_5
+ TRIM24_6 TRIM24_7 TRIM24_8 TRIM24_9 TRIM24_10 TRIM24_11 TRIM24_12 TRIM24_13 TRIM24_14 TRIM24_15 TRIM25_0 TRIM25_1
+ TRIM25_2 TRIM25_3 TRIM25_4 TRIM25_5 TRIM25_6 TRIM25_7 TRIM25_8 TRIM25_9 TRIM25_10 TRIM25_11 TRIM25_12 TRIM25_13
+ TRIM25_14 TRIM25_15 TRIM26_0 TRIM26_1 TRIM26_2 TRIM26_3 TRIM26_4 TRIM26_5 TRIM26_6 TRIM26_7 TRIM26_8 TRIM26_9
+ TRIM26_10 TRIM26_11 TRIM26_12 TRIM26_13 TRIM26_14 TRIM26_15 TRIM27_0 TRIM27_1 TRIM27_2 TRIM27_3 TRIM27_4 TRIM27_5
+ TRIM27_6 TRIM27_7 TRIM27_8 TRIM27_9 TRIM27_10 TRIM27_11 TRIM27_12 TRIM27_13 TRIM27_14 TRIM27_15 TRIM28_0 TRIM28_1
+ TRIM28_2 TRIM28_3 TRIM28_4 TRIM28_5 TRIM28_6 TRIM28_7 TRIM28_8 TRIM28_9 TRIM28_10 TRIM28_11 TRIM28_12 TRIM28_13
+ TRIM28_14 TRIM28_15 TRIM29_0 TRIM29_1 TRIM29_2 TRIM29_3 TRIM29_4 TRIM29_5 TRIM29_6 TRIM29_7 TRIM29_8 TRIM29_9
+ TRIM29_10 TRIM29_11 TRIM29_12 TRIM29_13 TRIM29_14 TRIM29_15 TRIM30_0 TRIM30_1 TRIM30_2 TRIM30_3 TRIM30_4 TRIM30_5
+ TRIM30_6 TRIM30_7 TRIM30_8 TRIM30_9 TRIM30_10 TRIM30_11 TRIM30_12 TRIM30_13 TRIM30_14 TRIM30_15 TRIM31_0 TRIM31_1
+ TRIM31_2 TRIM31_3 TRIM31_4 TRIM31_5 TRIM31_6 TRIM31_7 TRIM31_8 TRIM31_9 TRIM31_10 TRIM31_11 TRIM31_12 TRIM31_13
+ TRIM31_14 TRIM31_15 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIMH6 TRIMH7 TRIMH8 TRIMH9 TRIMH10
+ TRIMH11 TRIMH12 TRIMH13 TRIMH14 TRIMH15 TRIMH16 TRIMH17 TRIMH18 TRIMH19 TRIMH20 TRIMH21 TRIMH22
+ TRIMH23 TRIMH24 TRIMH25 TRIMH26 TRIMH27 TRIMH28 TRIMH29 TRIMH30 TRIMH31 VDDD 0
+ flash_logic_bridge vddd={vddd}

.control
set wr_singlescale
set wr_vecnames
tran 10p 400n
* linearize makes a new current plot: define constants after it
linearize v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(clkl) v(q1) v(trim16_0) v(trim16_1) v(trim16_2) v(trim16_3) v(trim16_4) v(trim16_5) v(trim16_6) v(trim16_7) v(trim16_8) v(trim16_9) v(trim16_10) v(trim16_11) v(trim16_12) v(trim16_13) v(trim16_14) v(trim16_15) v(trimh16)
wrdata demo_ramp.txt v(vinp)-v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4)
let vdd = 1.8
let lsbv = 0.025
let tper = 4e-9
let tfirst = 1.025e-9
let vid = v(vinp) - v(vinn)
let vcode = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / vdd
* Q launch: first Q1 crossing after 60 ns, from the CLKL edge before it
meas tran tq1 when v(q1)=0.9 cross=1 from=60n
let m = floor((tq1 - 3.025e-9) / tper)
let qlaunch = (tq1 - (3.025e-9 + m * tper)) * 1e12
echo "demo.q_launch_ps = $&qlaunch"
* CODE latency: sample 31 is the first of code 21 on the up staircase
meas tran tc21 when vcode=20.5 rise=1 from=100n
let cdel = (tc21 - (tfirst + 31 * tper)) * 1e9
let cper = (tc21 - (tfirst + 31 * tper)) / tper
echo "demo.code_delay_ns = $&cdel"
echo "demo.code_delay_periods = $&cper"
* Read every sample at t_k + 12 ns and compare with the ideal code at t_k.
let nread = 0
let nbad = 0
let nund = 0
let seen = vector(32) * 0
let k = 10
while k <= 91
  let is = floor((tfirst + k * tper) / 10e-12 + 0.5)
  let ir = floor((tfirst + k * tper + 12e-9) / 10e-12 + 0.5)
  let ideal = floor(vid[is] / lsbv + 1e-9) + 16
  if ideal < 0
    let ideal = 0
  end
  if ideal > 31
    let ideal = 31
  end
  let c = 0
  let b = 0
  let w = 1
  while b < 5
    if b = 0
      let vb = v(code0)[ir]
    end
    if b = 1
      let vb = v(code1)[ir]
    end
    if b = 2
      let vb = v(code2)[ir]
    end
    if b = 3
      let vb = v(code3)[ir]
    end
    if b = 4
      let vb = v(code4)[ir]
    end
    if vb > 0.2 * vdd
      if vb < 0.8 * vdd
        let nund = nund + 1
      end
    end
    if vb > 0.5 * vdd
      let c = c + w
    end
    let w = w * 2
    let b = b + 1
  end
  if c <> ideal
    let nbad = nbad + 1
  end
  let seen[c] = 1
  let nread = nread + 1
  let k = k + 1
end
let nseen = mean(seen) * 32
echo "demo.read_samples = $&nread"
echo "demo.read_mismatches = $&nbad"
echo "demo.read_undecided = $&nund"
echo "demo.codes_seen = $&nseen"
* Trim lines of comparator 16 at 30 ns: mid-code is A = B = 0000_1111, TRIMH = 1.
let it = floor(30e-9 / 10e-12 + 0.5)
let a = v(trim16_0)[it] + v(trim16_1)[it] + v(trim16_2)[it] + v(trim16_3)[it]
let z = v(trim16_4)[it] + v(trim16_5)[it] + v(trim16_6)[it] + v(trim16_7)[it]
let bb = v(trim16_8)[it] + v(trim16_9)[it] + v(trim16_10)[it] + v(trim16_11)[it]
let zb = v(trim16_12)[it] + v(trim16_13)[it] + v(trim16_14)[it] + v(trim16_15)[it]
let mid = 0
if a > 3.9 * vdd
  if bb > 3.9 * vdd
    if z < 0.1 * vdd
      if zb < 0.1 * vdd
        if v(trimh16)[it] > 0.9 * vdd
          let mid = 1
        end
      end
    end
  end
end
echo "demo.trim16_midcode = $&mid"
.endc
.end
