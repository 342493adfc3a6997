.subckt flash_th VINP VINN VHP VHN TRK TRKB VDD VSS

* POSITIVE SIDE
* The switches are sized for ss, -40 C, 1.62 V, where the nfet stops conducting above
* about 0.85 V and the pfet alone carries the upper half of the range.
xnp VHP TRK VINP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=111.6 ps=121.6   ; 124 ohm at 0.8 V in ss
xpp VHP TRKB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=58 as=58 pd=223.2 ps=233.2  ; 130 ohm at 0.9 V in ss, lvt minimum length
* The dummies are 0.6 of the switches rather than half, because half size still left
* about 9 mV of full-scale pedestal (the hold side takes more than half the charge).
xdnp VHP TRKB VHP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67 ps=77     ; takes back the nfet channel charge
xdpp VHP TRK VHP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=34.8 as=34.8 pd=133.9 ps=143.9 ; takes back the pfet channel charge
xchp VHP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   ; 1.0 pF, settles in 1.5 ns at ss with the comparator load

* NEGATIVE SIDE
* The same devices as the positive side, for a balanced pedestal
xnn VHN TRK VINN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=111.6 ps=121.6
xpn VHN TRKB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=58 as=58 pd=223.2 ps=233.2
xdnn VHN TRKB VHN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67 ps=77
xdpn VHN TRK VHN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=34.8 as=34.8 pd=133.9 ps=143.9
xchn VHN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends flash_th
