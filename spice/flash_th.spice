.subckt flash_th VINP VINN VHP VHN TRK TRKB VDD VSS

* POSITIVE SIDE
* Transmission gate of a native thick-oxide nfet and a thin-oxide pfet. The native nfet
* conducts over the whole 0.8 to 1.2 V input at every corner, where an lvt nfet stops near
* 0.9 V at ss, 1.62 V, -40 C. It is weakest at the top of the range and at 1.62 V, so the
* pfet carries the top. At 1.2 V at fs, 1.62 V, 85 C the gate has 30 ohm and the nfet
* alone 42.
xsnp VHP TRK VINP VSS sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9   ; gate 11 to 30 ohm over input and corners
* pfet_01v8 at 0.15 um rather than lvt at 0.35 um, which needs 1.2 to 2 times the gate area for
* the same conductance at 1.2 V
xspp VHP TRKB VINP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127
* One native dummy on TRKB takes back the slope of both switches' charge. On TRKB's rise
* the pfet stops conducting near VIN less its threshold, well before the dummy turns on
* near the held value, so the dummy draws its charge from the hold node alone. A pfet
* dummy on TRK would turn on while the pfet switch still conducts and widened the
* pedestal's spread over the corners. The mean of the charge is left as a common-mode
* pedestal, which each slice rejects by crossing a pair on VHP with a pair on VHN.
xdnp VHP TRKB VHP VSS sky130_fd_pr__nfet_03v3_nvt w=122 l=0.5 nf=26 ad=35.4 as=35.4 pd=259.1 ps=259.1
* 0.25 pF beside 3.1 pF of slices and wire. More leaves too little of the settling budget
* from the 50 ohm source at fs, 1.62 V, 85 C.
xcp VHP VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* NEGATIVE SIDE
xsnn VHN TRK VINN VSS sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9
xspn VHN TRKB VINN VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127
xdnn VHN TRKB VHN VSS sky130_fd_pr__nfet_03v3_nvt w=122 l=0.5 nf=26 ad=35.4 as=35.4 pd=259.1 ps=259.1
xcn VHN VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

.ends flash_th
