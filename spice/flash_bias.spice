* Tail bias: a Vgs-referenced current whose resistor to VDD takes current back as the
* supply rises, so the tail current is largest at ss, 1.62 V, -40 C (72 uA a pair) and
* smallest at ff, 1.98 V, 85 C (41 uA). At a fixed tail current the first latch's trim
* step grows about 1.5 times from the slow cold corner to the fast hot one; this current
* leans against that. A stronger supply term left the core at zero current at ff.
.subckt flash_bias VBN VDD VSS

* CORE
* I = Vgs(M1)/R1 - (VDD - Vgs(M1))/R2, about 4.9 uA at tt
xp1 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; lvt, since a 1 um pfet_01v8 needs 1.1 V at ss
xp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; equal to xp1, a 1:1 mirror
xm1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          ; near threshold, so Vgs carries the Vt spread
xm2 PG B A VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58        ; follower from B onto A: holds A at Vgs(M1) and carries the core current into the mirror
xr1 A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60                                       ; 57 kohm
xr2 VDD A VSS sky130_fd_pr__res_high_po w=0.35 l=200                                      ; 186 kohm, the supply term

* START-UP
* Pulls B up while the core carries no current. About 0.1 uA, 2% of the core current.
xst B VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT
* Twelve times the core current into a replica of one tail: cascode over a switch held on
xp3 VBN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=34.8 as=34.8 pd=144 ps=169.2
xv VBN VBN VS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs VS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECOUPLING
* Holds VBN against the 62 cascode gates kicked at every strobe
xcd VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          ; 1.8 pF
.ends flash_bias
