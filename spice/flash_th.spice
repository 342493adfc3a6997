.subckt flash_th VINP VINN VHP VHN TRK TRKB VDD VSS
* VDD is not used: the switches and dummies are nfets alone. The port stays for the top.

* POSITIVE SIDE
* The switch is a native thick-oxide nfet. Its threshold is near zero, so with the gate
* at VDD it conducts over the whole 0.8 to 1.2 V input range at every corner, where a
* thin-oxide lvt nfet stops near 0.9 V at ss, 1.62 V, -40 C and needs a wide lvt pfet
* beside it. With one device type a dummy of the same kind cancels the slope of the
* pedestal, not only its mean.
xsp VHP TRK VINP VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6   ; 15 to 48 ohm over the input range and the corners
* Source and drain on the hold node, so the dummy takes its channel charge from the hold
* side alone. It is 0.82 of the switch, not half: that width cancels the slope of the
* pedestal over the input range.
xdp VHP TRKB VHP VSS sky130_fd_pr__nfet_03v3_nvt w=82 l=0.5 nf=16 ad=23.8 as=23.8 pd=173.3 ps=173.3
xcp VHP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   ; 2.0 pF, halves the first latches' kick on the held input

* NEGATIVE SIDE
xsn VHN TRK VINN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xdn VHN TRKB VHN VSS sky130_fd_pr__nfet_03v3_nvt w=82 l=0.5 nf=16 ad=23.8 as=23.8 pd=173.3 ps=173.3
xcn VHN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends flash_th
