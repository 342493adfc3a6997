* flash_th settling and hold-mode error, switched by flash_clock

.include $ROOT/spice/flash_th.spice
.include $ROOT/spice/flash_clock.spice

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* SUPPLY AND CLOCK
* CLK is high for 2.2 ns (hold) and low for 1.8 ns (track), so the bench tracks for
* the 1.8 ns budget. CLK crosses half supply rising at 2 ns + k*4 ns, the sampling edges.
vdd vdd 0 {vdd}
vclkin clkin 0 pulse(0 {vdd} 1.95n 100p 100p 2.1n 4n)
rclk clkin clk 50
xclk clk trk trkb pha phb clkl vdd 0 flash_clock

* CLOCK LOADS
* The converter's top: 31 drawn slices at their own charge per edge over VDD at ff, with
* their extracted wiring (94 fF on PHA, 43 fF on PHB), and 640 um of phase wire at
* 0.2 fF/um; the logic's clock input and 100 um on CLKL; 50 um on TRK and TRKB.
cpha pha 0 {31*94f+128f}
cphb phb 0 {31*43f+128f}
cclkl clkl 0 30f
ctrk trk 0 10f
ctrkb trkb 0 10f

* INPUT
* Differential input per cycle k: -0.4 -0.4 +0.4 +0.4 -0.4 -0.4 +0.2 +0.2 +0.4 +0.4 -0.2 -0.2
* +0.0125 +0.0125 V. Each change is made mid-hold, so the next track starts from the old value.
vsp sp 0 pwl(0 0.8 6.95n 0.8 7.05n 1.2 14.95n 1.2 15.05n 0.8 22.95n 0.8 23.05n 1.1
+ 30.95n 1.1 31.05n 1.2 38.95n 1.2 39.05n 0.9 46.95n 0.9 47.05n 1.00625)
vsn sn 0 pwl(0 1.2 6.95n 1.2 7.05n 0.8 14.95n 0.8 15.05n 1.2 22.95n 1.2 23.05n 0.9
+ 30.95n 0.9 31.05n 0.8 38.95n 0.8 39.05n 1.1 46.95n 1.1 47.05n 0.99375)
rsp sp vinp 50
rsn sn vinn 50

* TRACK AND HOLD
xth vinp vinn vhp vhn trk trkb vdd 0 flash_th

* HOLD NODE LOAD
* 31 slices at 69 fF each, the track-phase AC load of one schematic slice at tt on its
* input (chopper switch on, 1.0 V), 27 fF of drawn wiring per slice, and 640 um of wire
* along the array at 0.2 fF/um. The slice load ranges from 54 to 70 fF over the input
* range and the three corners.
cslp vhp 0 {31*(69f+27f)+128f}
csln vhn 0 {31*(69f+27f)+128f}

* THRESHOLDS
* Diode-connected replicas at 100 nA a square, on a supply of their own so that they stay
* out of the power figure. The switch replica's source sits at 0.8 V, the lowest input of
* the full-scale range, so its gate is the level below which TRK has turned every switch
* off. The first latch's strobe nfet and the slice flop's pfet have their sources on the
* rails; the pfet replica's gate sits at VDD less its threshold.
vddr vddr 0 {vdd}
vlow low 0 0.8
ivtoff vddr vtoff 1u
xvtoff vtoff vtoff low 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ivtn vddr vtn 1u
xvtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
ivtp vtp 0 1u
xvtp vtp vtp vddr vddr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.save v(vhp) v(vhn) v(sp) v(sn) v(clk) v(trk) v(trkb) v(pha) v(phb) v(clkl) i(vdd)
+ v(vtoff) v(vtn) v(vtp)
.tran 5p 56.2n 0 5p

* HELD VALUES
* Each held value is read as PHA passes the strobe nfet's threshold, when the first
* latches begin to integrate. The settling error of a step is the held value after it
* minus the held value one cycle later, when the input has not moved, so the pedestal
* drops out. The pedestal is the held value minus the source at the sampling edge, on
* cycles with a steady input. The droop is the change of the held value over the next
* 2 ns, while the input moves to its next value.
.meas tran th_h0 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=1
.meas tran th_h1 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=2
.meas tran th_h2 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=3
.meas tran th_h3 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=4
.meas tran th_h4 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=5
.meas tran th_h5 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=6
.meas tran th_h6 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=7
.meas tran th_h7 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=8
.meas tran th_h8 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=9
.meas tran th_h9 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=10
.meas tran th_h10 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=11
.meas tran th_h11 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=12
.meas tran th_h12 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=13
.meas tran th_h13 find par('v(vhp)-v(vhn)') when v(pha)=v(vtn) rise=14
.meas tran th_c13 find par('v(vhp)+v(vhn)') when v(pha)=v(vtn) rise=14
.meas tran th_s3 find par('v(sp)-v(sn)') at=14n
.meas tran th_s5 find par('v(sp)-v(sn)') at=22n
.meas tran th_s7 find par('v(sp)-v(sn)') at=30n
.meas tran th_s9 find par('v(sp)-v(sn)') at=38n
.meas tran th_s11 find par('v(sp)-v(sn)') at=46n
.meas tran th_s13 find par('v(sp)-v(sn)') at=54n
.meas tran th_e1 find par('v(vhp)-v(vhn)') at=8.15n
.meas tran th_e3 find par('v(vhp)-v(vhn)') at=16.15n
.meas tran th_e5 find par('v(vhp)-v(vhn)') at=24.15n
.meas tran th_e7 find par('v(vhp)-v(vhn)') at=32.15n
.meas tran th_e9 find par('v(vhp)-v(vhn)') at=40.15n
.meas tran th_e11 find par('v(vhp)-v(vhn)') at=48.15n

* A switch that never conducts leaves every held value equal to the one before and reads
* as settled; the held full-scale swing over the source's shows that the hold follows its
* input. A switch that always conducts reads as settled and without pedestal too; it has
* no hold margin, since TRK never falls.
.meas tran swing_ratio param='(th_h3-th_h5)/(th_s3-th_s5)'
.meas tran settle_error_mv param='1000*max(abs(th_h2-th_h3),abs(th_h4-th_h5))'
.meas tran settle_part_mv param='1000*max(abs(th_h6-th_h7),abs(th_h10-th_h11))'
.meas tran ped_pos_fs_mv param='1000*(th_h3-th_s3)'
.meas tran ped_neg_fs_mv param='1000*(th_h5-th_s5)'
.meas tran ped_zero_mv param='1000*(th_h13-th_s13)'
.meas tran pedestal_mv param='1000*max(max(max(abs(th_h3-th_s3),abs(th_h5-th_s5)),max(abs(th_h7-th_s7),abs(th_h9-th_s9))),max(abs(th_h11-th_s11),abs(th_h13-th_s13)))'
.meas tran ped_cm_mv param='1000*(th_c13/2-1)'
.meas tran droop_mv param='1000*max(max(max(abs(th_e1-th_h1),abs(th_e3-th_h3)),max(abs(th_e5-th_h5),abs(th_e7-th_h7))),max(abs(th_e9-th_h9),abs(th_e11-th_h11)))'

* CLOCK TIMING
* Read on the sampling edge at 14 ns and the falling edge at 16.2 ns. The track-and-hold
* has held once TRK is below the native switch replica's gate and TRKB, which turns the
* pfet switches off and the dummies on, is at 90% of VDD; the first latch strobes once
* PHA passes its strobe nfet's threshold. A slice flop's master is closed once PHA is
* below the nfet's threshold and PHB above VDD less the pfet's; the logic launches Q as
* CLKL crosses half supply.
.meas tran t_clk when v(clk)={vdd/2} rise=1 td=13.9n
.meas tran t_pha when v(pha)={vdd/2} rise=1 td=13.9n
.meas tran t_trk_off when v(trk)=v(vtoff) fall=1 td=13.9n
.meas tran t_trkb_on when v(trkb)={0.9*vdd} rise=1 td=13.9n
.meas tran t_strobe when v(pha)=v(vtn) rise=1 td=13.9n
.meas tran t_phb_fall when v(phb)={vdd/2} fall=1 td=13.9n
.meas tran t_pha_off when v(pha)=v(vtn) fall=1 td=16.1n
.meas tran t_phb_off when v(phb)=v(vtp) rise=1 td=16.1n
.meas tran t_pha_fall when v(pha)={vdd/2} fall=1 td=16.1n
.meas tran t_phb_rise when v(phb)={vdd/2} rise=1 td=16.1n
.meas tran t_clkl when v(clkl)={vdd/2} rise=1 td=16.1n
.meas tran clk_to_pha_ns param='1e9*(t_pha-t_clk)'
.meas tran hold_margin_ps param='1e12*(t_strobe-max(t_trk_off,t_trkb_on))'
.meas tran launch_margin_ps param='1e12*(t_clkl-max(t_pha_off,t_phb_off))'

* The phases overlap high at both edges: PHB falls after PHA has risen and rises before
* PHA falls
.meas tran overlap_rise_ps param='1e12*(t_phb_fall-t_pha)'
.meas tran overlap_fall_ps param='1e12*(t_pha_fall-t_phb_rise)'

* POWER
* Clock and track-and-hold from VDD over three periods; the input sources are not counted
.meas tran clock_th_power_mw avg par('-1000*v(vdd)*i(vdd)') from=42n to=54n
