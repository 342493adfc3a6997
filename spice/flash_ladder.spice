.subckt flash_ladder VREFP VREFN
+ R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VSS

* SEGMENTS, VREFN TO VREFP
* A segment is eight 5.73 x 1.75 um resistors in parallel, each 58.8 ohm of head
* plus 113 ohm of body, giving 21.5 ohm a segment and 688 ohm in all, so a 2 ohm
* reference source is under 0.3% of the ladder. One resistor cannot make a segment
* because its head alone is 58.8 ohm at the widest standard width. Each segment is one
* instance with m=8, which simulates far faster than eight; the eight then share one
* mismatch draw, and mult=8 sizes that draw for their combined area (about 0.4 %).

xr01 VREFN R1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr02 R1 R2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr03 R2 R3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr04 R3 R4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr05 R4 R5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr06 R5 R6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr07 R6 R7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr08 R7 R8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr09 R8 R9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr10 R9 R10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr11 R10 R11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr12 R11 R12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr13 R12 R13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr14 R13 R14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr15 R14 R15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr16 R15 R16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr17 R16 R17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr18 R17 R18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr19 R18 R19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr20 R19 R20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr21 R20 R21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr22 R21 R22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr23 R22 R23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr24 R23 R24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr25 R24 R25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr26 R25 R26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr27 R26 R27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr28 R27 R28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr29 R28 R29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr30 R29 R30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr31 R30 R31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8
xr32 R31 VREFP VSS sky130_fd_pr__res_high_po w=5.73 l=1.75 m=8 mult=8

.ends flash_ladder
