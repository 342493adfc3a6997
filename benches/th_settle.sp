* flash_th settling and hold-mode error

.include $ROOT/spice/flash_th.spice

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* SUPPLY AND CLOCK
* CLK is high for 2.2 ns (hold) and low for 1.8 ns (track), so the bench tracks for
* exactly the 1.8 ns budget. CLK rises at 2 ns + k*4 ns, the sampling instants.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.95n 100p 100p 2.1n 4n)
vclkb clkb 0 pulse({vdd} 0 1.95n 100p 100p 2.1n 4n)

* TRK AND TRKB DRIVERS
* Sized as the clock block's final stage, for 35 to 55 ps edges into the switch gates
* (about 0.4 pF on TRK and 0.5 pF on TRKB, as gate charge per edge over VDD).
xtn trk clk 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.3 ps=99.3
xtp trk clk vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=188.6
xbn trkb clkb 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.3 ps=99.3
xbp trkb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=233.2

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

* LOAD
* Estimate of 31 comparator inputs behind their choppers, 0.35 pF per side
xlp vhp 0 sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xln vhn 0 sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

.save v(vhp) v(vhn) v(sp) v(sn)
.tran 5p 56.2n 0 5p

* MEASUREMENTS
* Held values are read 0.15 ns after each sampling edge, when the comparators strobe.
* The settling error of a step is the held value after it minus the held value one
* cycle later, when the input has not moved, so the pedestal drops out. The pedestal
* is the held value minus the source at the sampling edge, on cycles with a steady
* input. The droop is the change of the held value over the next 2 ns, while the
* input moves to its next value.
.meas tran th_h0 find par('v(vhp)-v(vhn)') at=2.15n
.meas tran th_h1 find par('v(vhp)-v(vhn)') at=6.15n
.meas tran th_h2 find par('v(vhp)-v(vhn)') at=10.15n
.meas tran th_h3 find par('v(vhp)-v(vhn)') at=14.15n
.meas tran th_h4 find par('v(vhp)-v(vhn)') at=18.15n
.meas tran th_h5 find par('v(vhp)-v(vhn)') at=22.15n
.meas tran th_h6 find par('v(vhp)-v(vhn)') at=26.15n
.meas tran th_h7 find par('v(vhp)-v(vhn)') at=30.15n
.meas tran th_h8 find par('v(vhp)-v(vhn)') at=34.15n
.meas tran th_h9 find par('v(vhp)-v(vhn)') at=38.15n
.meas tran th_h10 find par('v(vhp)-v(vhn)') at=42.15n
.meas tran th_h11 find par('v(vhp)-v(vhn)') at=46.15n
.meas tran th_h12 find par('v(vhp)-v(vhn)') at=50.15n
.meas tran th_h13 find par('v(vhp)-v(vhn)') at=54.15n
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

* A switch that never opens leaves every held value equal to the one before and reads as
* settled; the held full-scale swing over the source's shows that the hold follows its input.
.meas tran swing_ratio param='(th_h3-th_h5)/(th_s3-th_s5)'
.meas tran settle_error_mv param='1000*max(abs(th_h2-th_h3),abs(th_h4-th_h5))'
.meas tran settle_part_mv param='1000*max(abs(th_h6-th_h7),abs(th_h10-th_h11))'
.meas tran ped_pos_fs_mv param='1000*(th_h3-th_s3)'
.meas tran ped_neg_fs_mv param='1000*(th_h5-th_s5)'
.meas tran ped_zero_mv param='1000*(th_h13-th_s13)'
.meas tran pedestal_mv param='1000*max(max(max(abs(th_h3-th_s3),abs(th_h5-th_s5)),max(abs(th_h7-th_s7),abs(th_h9-th_s9))),max(abs(th_h11-th_s11),abs(th_h13-th_s13)))'
.meas tran droop_mv param='1000*max(max(max(abs(th_e1-th_h1),abs(th_e3-th_h3)),max(abs(th_e5-th_h5),abs(th_e7-th_h7))),max(abs(th_e9-th_h9),abs(th_e11-th_h11)))'
