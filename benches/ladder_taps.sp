* flash_ladder tap accuracy, power and kick recovery

.include $ROOT/spice/flash_ladder.spice

.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

* REFERENCES
vrefp vp 0 1.2
vrefn vn 0 0.8
rrefp vp refp 2
rrefn vn refn 2

* LADDER
xlad refp refn r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 0 flash_ladder

* TAP LOAD
* Estimate per tap: 20 fF for two comparator inputs behind their choppers plus
* 30 fF of wire, drawn as one 50 fF MIM capacitor.
xload1 r1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload2 r2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload3 r3 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload4 r4 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload5 r5 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload6 r6 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload7 r7 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload8 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload9 r9 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload10 r10 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload11 r11 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload12 r12 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload13 r13 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload14 r14 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload15 r15 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload16 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload17 r17 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload18 r18 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload19 r19 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload20 r20 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload21 r21 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload22 r22 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload23 r23 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload24 r24 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload25 r25 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload26 r26 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload27 r27 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload28 r28 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload29 r29 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload30 r30 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload31 r31 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* KICK
* Estimate of one chopper swap or comparator evaluation: 5 fC into every tap at
* once, the same sign everywhere to excite the slowest ladder mode. A 1 V, 100 ps
* edge at 2 ns drives a 5 fF MIM capacitor per tap. The charge follows the MIM
* corner, about 4 fC at ff and 6 fC at ss, and is printed as kick_fc.
vkick kick 0 pulse(0 1 2n 100p 100p 10n 20n)
xkick1 kick r1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick2 kick r2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick3 kick r3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick4 kick r4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick5 kick r5 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick6 kick r6 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick7 kick r7 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick8 kick r8 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick9 kick r9 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick10 kick r10 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick11 kick r11 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick12 kick r12 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick13 kick r13 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick14 kick r14 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick15 kick r15 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick16 kick r16 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick17 kick r17 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick18 kick r18 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick19 kick r19 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick20 kick r20 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick21 kick r21 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick22 kick r22 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick23 kick r23 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick24 kick r24 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick25 kick r25 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick26 kick r26 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick27 kick r27 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick28 kick r28 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick29 kick r29 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick30 kick r30 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xkick31 kick r31 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.save v(refp) v(refn) i(vrefp) i(vrefn) i(vkick)
.save v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15)
.save v(r16) v(r17) v(r18) v(r19) v(r20) v(r21) v(r22) v(r23) v(r24) v(r25) v(r26) v(r27) v(r28) v(r29) v(r30) v(r31)
.tran 2p 4n 0 5p

* MEASUREMENTS
* Taps are read at 1.9 ns, before the kick, and at 3.8 ns, 1.8 ns after the kick
* edge starts (the time to the next sampling edge). The tap error is taken against
* the ideal taps of the 0.8 V and 1.2 V sources, so it includes the drop across the
* 2 ohm source resistors. The tap INL is taken against the ladder's own end voltages.
.meas tran power_mw find par('1000*(v(refp)*(-i(vrefp))+v(refn)*(-i(vrefn)))') at=1.9n
.meas tran ld_refp find v(refp) at=1.9n
.meas tran ld_refn find v(refn) at=1.9n
.meas tran ld_a1 find v(r1) at=1.9n
.meas tran ld_a2 find v(r2) at=1.9n
.meas tran ld_a3 find v(r3) at=1.9n
.meas tran ld_a4 find v(r4) at=1.9n
.meas tran ld_a5 find v(r5) at=1.9n
.meas tran ld_a6 find v(r6) at=1.9n
.meas tran ld_a7 find v(r7) at=1.9n
.meas tran ld_a8 find v(r8) at=1.9n
.meas tran ld_a9 find v(r9) at=1.9n
.meas tran ld_a10 find v(r10) at=1.9n
.meas tran ld_a11 find v(r11) at=1.9n
.meas tran ld_a12 find v(r12) at=1.9n
.meas tran ld_a13 find v(r13) at=1.9n
.meas tran ld_a14 find v(r14) at=1.9n
.meas tran ld_a15 find v(r15) at=1.9n
.meas tran ld_a16 find v(r16) at=1.9n
.meas tran ld_a17 find v(r17) at=1.9n
.meas tran ld_a18 find v(r18) at=1.9n
.meas tran ld_a19 find v(r19) at=1.9n
.meas tran ld_a20 find v(r20) at=1.9n
.meas tran ld_a21 find v(r21) at=1.9n
.meas tran ld_a22 find v(r22) at=1.9n
.meas tran ld_a23 find v(r23) at=1.9n
.meas tran ld_a24 find v(r24) at=1.9n
.meas tran ld_a25 find v(r25) at=1.9n
.meas tran ld_a26 find v(r26) at=1.9n
.meas tran ld_a27 find v(r27) at=1.9n
.meas tran ld_a28 find v(r28) at=1.9n
.meas tran ld_a29 find v(r29) at=1.9n
.meas tran ld_a30 find v(r30) at=1.9n
.meas tran ld_a31 find v(r31) at=1.9n
.meas tran ld_b1 find v(r1) at=3.8n
.meas tran ld_b2 find v(r2) at=3.8n
.meas tran ld_b3 find v(r3) at=3.8n
.meas tran ld_b4 find v(r4) at=3.8n
.meas tran ld_b5 find v(r5) at=3.8n
.meas tran ld_b6 find v(r6) at=3.8n
.meas tran ld_b7 find v(r7) at=3.8n
.meas tran ld_b8 find v(r8) at=3.8n
.meas tran ld_b9 find v(r9) at=3.8n
.meas tran ld_b10 find v(r10) at=3.8n
.meas tran ld_b11 find v(r11) at=3.8n
.meas tran ld_b12 find v(r12) at=3.8n
.meas tran ld_b13 find v(r13) at=3.8n
.meas tran ld_b14 find v(r14) at=3.8n
.meas tran ld_b15 find v(r15) at=3.8n
.meas tran ld_b16 find v(r16) at=3.8n
.meas tran ld_b17 find v(r17) at=3.8n
.meas tran ld_b18 find v(r18) at=3.8n
.meas tran ld_b19 find v(r19) at=3.8n
.meas tran ld_b20 find v(r20) at=3.8n
.meas tran ld_b21 find v(r21) at=3.8n
.meas tran ld_b22 find v(r22) at=3.8n
.meas tran ld_b23 find v(r23) at=3.8n
.meas tran ld_b24 find v(r24) at=3.8n
.meas tran ld_b25 find v(r25) at=3.8n
.meas tran ld_b26 find v(r26) at=3.8n
.meas tran ld_b27 find v(r27) at=3.8n
.meas tran ld_b28 find v(r28) at=3.8n
.meas tran ld_b29 find v(r29) at=3.8n
.meas tran ld_b30 find v(r30) at=3.8n
.meas tran ld_b31 find v(r31) at=3.8n
.meas tran ld_peak max v(r16) from=2n to=3.8n
.meas tran tap_error_lsb param='80*max(abs(ld_a1-0.8125),max(abs(ld_a2-0.8250),max(abs(ld_a3-0.8375),max(abs(ld_a4-0.8500),
+ max(abs(ld_a5-0.8625),max(abs(ld_a6-0.8750),max(abs(ld_a7-0.8875),max(abs(ld_a8-0.9000),
+ max(abs(ld_a9-0.9125),max(abs(ld_a10-0.9250),max(abs(ld_a11-0.9375),max(abs(ld_a12-0.9500),
+ max(abs(ld_a13-0.9625),max(abs(ld_a14-0.9750),max(abs(ld_a15-0.9875),
+ max(abs(ld_a16-1.0000),max(abs(ld_a17-1.0125),max(abs(ld_a18-1.0250),
+ max(abs(ld_a19-1.0375),max(abs(ld_a20-1.0500),max(abs(ld_a21-1.0625),
+ max(abs(ld_a22-1.0750),max(abs(ld_a23-1.0875),max(abs(ld_a24-1.1000),
+ max(abs(ld_a25-1.1125),max(abs(ld_a26-1.1250),max(abs(ld_a27-1.1375),
+ max(abs(ld_a28-1.1500),max(abs(ld_a29-1.1625),max(abs(ld_a30-1.1750),
+ abs(ld_a31-1.1875)))))))))))))))))))))))))))))))'
.meas tran tap_inl_lsb param='80*max(abs(ld_a1-ld_refn-1*(ld_refp-ld_refn)/32),
+ max(abs(ld_a2-ld_refn-2*(ld_refp-ld_refn)/32),
+ max(abs(ld_a3-ld_refn-3*(ld_refp-ld_refn)/32),
+ max(abs(ld_a4-ld_refn-4*(ld_refp-ld_refn)/32),
+ max(abs(ld_a5-ld_refn-5*(ld_refp-ld_refn)/32),
+ max(abs(ld_a6-ld_refn-6*(ld_refp-ld_refn)/32),
+ max(abs(ld_a7-ld_refn-7*(ld_refp-ld_refn)/32),
+ max(abs(ld_a8-ld_refn-8*(ld_refp-ld_refn)/32),
+ max(abs(ld_a9-ld_refn-9*(ld_refp-ld_refn)/32),
+ max(abs(ld_a10-ld_refn-10*(ld_refp-ld_refn)/32),
+ max(abs(ld_a11-ld_refn-11*(ld_refp-ld_refn)/32),
+ max(abs(ld_a12-ld_refn-12*(ld_refp-ld_refn)/32),
+ max(abs(ld_a13-ld_refn-13*(ld_refp-ld_refn)/32),
+ max(abs(ld_a14-ld_refn-14*(ld_refp-ld_refn)/32),
+ max(abs(ld_a15-ld_refn-15*(ld_refp-ld_refn)/32),
+ max(abs(ld_a16-ld_refn-16*(ld_refp-ld_refn)/32),
+ max(abs(ld_a17-ld_refn-17*(ld_refp-ld_refn)/32),
+ max(abs(ld_a18-ld_refn-18*(ld_refp-ld_refn)/32),
+ max(abs(ld_a19-ld_refn-19*(ld_refp-ld_refn)/32),
+ max(abs(ld_a20-ld_refn-20*(ld_refp-ld_refn)/32),
+ max(abs(ld_a21-ld_refn-21*(ld_refp-ld_refn)/32),
+ max(abs(ld_a22-ld_refn-22*(ld_refp-ld_refn)/32),
+ max(abs(ld_a23-ld_refn-23*(ld_refp-ld_refn)/32),
+ max(abs(ld_a24-ld_refn-24*(ld_refp-ld_refn)/32),
+ max(abs(ld_a25-ld_refn-25*(ld_refp-ld_refn)/32),
+ max(abs(ld_a26-ld_refn-26*(ld_refp-ld_refn)/32),
+ max(abs(ld_a27-ld_refn-27*(ld_refp-ld_refn)/32),
+ max(abs(ld_a28-ld_refn-28*(ld_refp-ld_refn)/32),
+ max(abs(ld_a29-ld_refn-29*(ld_refp-ld_refn)/32),
+ max(abs(ld_a30-ld_refn-30*(ld_refp-ld_refn)/32),
+ abs(ld_a31-ld_refn-31*(ld_refp-ld_refn)/32)))))))))))))))))))))))))))))))'
.meas tran recover_mv param='1000*max(abs(ld_b1-ld_a1),max(abs(ld_b2-ld_a2),max(abs(ld_b3-ld_a3),max(abs(ld_b4-ld_a4),
+ max(abs(ld_b5-ld_a5),max(abs(ld_b6-ld_a6),max(abs(ld_b7-ld_a7),max(abs(ld_b8-ld_a8),
+ max(abs(ld_b9-ld_a9),max(abs(ld_b10-ld_a10),max(abs(ld_b11-ld_a11),max(abs(ld_b12-ld_a12),
+ max(abs(ld_b13-ld_a13),max(abs(ld_b14-ld_a14),max(abs(ld_b15-ld_a15),
+ max(abs(ld_b16-ld_a16),max(abs(ld_b17-ld_a17),max(abs(ld_b18-ld_a18),
+ max(abs(ld_b19-ld_a19),max(abs(ld_b20-ld_a20),max(abs(ld_b21-ld_a21),
+ max(abs(ld_b22-ld_a22),max(abs(ld_b23-ld_a23),max(abs(ld_b24-ld_a24),
+ max(abs(ld_b25-ld_a25),max(abs(ld_b26-ld_a26),max(abs(ld_b27-ld_a27),
+ max(abs(ld_b28-ld_a28),max(abs(ld_b29-ld_a29),max(abs(ld_b30-ld_a30),
+ abs(ld_b31-ld_a31)))))))))))))))))))))))))))))))'
.meas tran kick_peak_mv param='1000*(ld_peak-ld_a16)'
.meas tran ld_kick_q integ i(vkick) from=1.95n to=2.15n
.meas tran kick_fc param='-1e15*ld_kick_q/31'
