* Comparator slice j: chopper, trimmed first latch, hold latches, second and third
* latches, SR latch, Q retiming flop and trim drivers. RJ is tap R[j], RK is tap R[32-j].
.subckt flash_slice VHP VHN RJ RK PHA PHB QIN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 TH
+ VBN DOUT VDD VSS

* RETIMING FLOP AND CHOPPER
xflop QIN Q QB PHA PHB VDD VSS flash_slice_flop
xchop VHP VHN RJ RK Q QB GA1 GA2 GB1 GB2 VDD VSS flash_slice_chop

* FIRST LATCH
xl1 GA1 GA2 GB1 GB2 PHA VBN O1P O1N X Y DONEX DONEY VDD VSS flash_slice_latch1
* The buffers keep the hold latch's state-dependent load off the latch outputs and
* time the late discharge of the losing internal node.
xb1p O1P DONEX VDD VSS flash_slice_inv
xb1n O1N DONEY VDD VSS flash_slice_inv

* TRIM CAPACITORS AND DRIVERS
xtrim T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 TH X Y VDD VSS flash_slice_trim

* FIRST HOLD LATCH, OPEN IN PHASE A
xh1p DONEY H1P PHA PHB VDD VSS flash_slice_tg
xh1n DONEX H1N PHA PHB VDD VSS flash_slice_tg

* SECOND LATCH, PHASE B
xl2 H1P H1N PHB O2P O2N VDD VSS flash_slice_latch
xb2p O2P B2P VDD VSS flash_slice_inv
xb2n O2N B2N VDD VSS flash_slice_inv

* SECOND HOLD LATCH, OPEN IN PHASE B
xh2p B2N H2P PHB PHA VDD VSS flash_slice_tg
xh2n B2P H2N PHB PHA VDD VSS flash_slice_tg

* THIRD LATCH, PHASE A, AND SR LATCH
xl3 H2P H2N PHA O3P O3N VDD VSS flash_slice_latch
xsr O3N O3P SRQ SRQB VDD VSS flash_slice_sr
xdo1 SRQ DOB VDD VSS flash_slice_inv
xdo2 DOB DOUT VDD VSS flash_slice_invx2
xdod SRQB SRQBD VDD VSS flash_slice_inv   ; equal load on both SR outputs
.ends flash_slice


* First latch: two source-coupled pairs with crossed drains, so it decides the sign of
* (GA1 - GA2) - (GB1 - GB2). Each pair is balanced at its own threshold, and the tail
* cascodes hold the pair currents equal whatever the pair common modes (0.81 and 1.19 V
* at the end slices).
.subckt flash_slice_latch1 GA1 GA2 GB1 GB2 STB VBN OUTP OUTN X Y DONEX DONEY VDD VSS

* INPUT PAIRS
* W*L of 1.4 um2 holds one pair's offset near 7 mV (pelgrom, lvt), so about 10 mV for two
xa1 X GA1 SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 Y GA2 SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 Y GB1 SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 X GB2 SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NEUTRALISATION
* Devices on the opposite node, drain tied to source, give each gate a share of the other
* node's fall. The winning device's drain falls first and pulls its gate down through Cgd;
* the neutraliser of the other held input sits on that node and takes the same step, so
* the kick on the held input becomes common-mode. 2.5 um balances it at tt, ss and ff
* (1 um left -7.5 mV on VHP - VHN, 3 um overshot to +3 mV at tt).
xna1 Y GA1 Y VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xna2 X GA2 X VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb1 X GB1 X VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb2 Y GB2 Y VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* TAIL CASCODES AND SWITCHES
* Twice the bias replica, so each pair carries about twice the replica current. At the
* replica's own size the drawn slice, with about 8 fF of wiring on X and on Y, had not
* decided 2 ns after the CLK edge at tt, 85 C.
xca SA VBN TA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb SB VBN TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xta TA STB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; under 20 mV across it at the tail current
xtb TB STB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as xta, for pair B

* REGENERATION
* Minimum-length 1 um pairs, a quarter of the input width: they add little to OUTP and
* OUTN beside the buffers' load, so the latch regenerates within the decision budget
xn3 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* X and Y must be back at VDD before the next strobe at ss, where 0.6 um left them 0.3 V
* short, unequal after an unequal decision
xpx X STB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpy Y STB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The outputs need only be back at VDD before the strobe; they carry the hold latch's
* buffers, not the trim units, so 1 um does
xpp OUTP STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn OUTN STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATE DISCHARGE
* Once an output has passed its buffer's threshold, its own node is pulled to ground, and
* the output, which regenerates down to that node, follows it: the pair current alone left
* the outputs 0.3 to 0.9 V short of ground at ff, 1.98 V, 85 C with high resistors, where
* the bias gives its least. The other node then takes the whole tail current: after a
* 3 mV decision both nodes were under 0.12 V at the strobe's fall at ss, 85 C and at that
* crossing; for a slice steered by a full-scale input this was not looked at.
* The strobe device stops it fighting the precharge while the outputs recover. Minimum
* width: the decision is made, and the node only has to reach ground within the phase.
xdx X DONEY DX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdy Y DONEX DY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsx DX STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsy DY STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends flash_slice_latch1


* Trim: a unit on X for each A bit, on Y for each B bit, and a half unit on each node for
* TH. A set bit drives the source and drain low, which turns the channel on and adds Cox.
* TH is set on even codes, so the total capacitance of X and Y is nine units at every code.
.subckt flash_slice_trim T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 TH X Y VDD VSS

* DRIVERS
xd0 T0 S0 VDD VSS flash_slice_inv
xd1 T1 S1 VDD VSS flash_slice_inv
xd2 T2 S2 VDD VSS flash_slice_inv
xd3 T3 S3 VDD VSS flash_slice_inv
xd4 T4 S4 VDD VSS flash_slice_inv
xd5 T5 S5 VDD VSS flash_slice_inv
xd6 T6 S6 VDD VSS flash_slice_inv
xd7 T7 S7 VDD VSS flash_slice_inv
xd8 T8 S8 VDD VSS flash_slice_inv
xd9 T9 S9 VDD VSS flash_slice_inv
xd10 T10 S10 VDD VSS flash_slice_inv
xd11 T11 S11 VDD VSS flash_slice_inv
xd12 T12 S12 VDD VSS flash_slice_inv
xd13 T13 S13 VDD VSS flash_slice_inv
xd14 T14 S14 VDD VSS flash_slice_inv
xd15 T15 S15 VDD VSS flash_slice_inv
xdh TH SH VDD VSS flash_slice_inv

* UNITS ON X
* About 2 fF of channel each, one step of about 1/4 LSB on the drawn slice, whose X and Y
* carry about 9 fF of wiring each: 0.4 um long units gave 4.6 mV steps there at ss, 1.62 V,
* -40 C. The units are lvt: against nfet_01v8 units they take about 6% off the step at
* the fast hot corners and 3% at ss, 1.62 V, -40 C, which narrows the spread of the step
* over the corners. A unit that switches on the lighter node moves the offset more, so
* the widths grow from 0.565 to 0.600 um in the order the units switch away from mid-code
* on their own node.
xc0 S0 X S0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.565 l=0.54 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
xc1 S1 X S1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.570 l=0.54 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
xc2 S2 X S2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.575 l=0.54 ad=0.16675 as=0.16675 pd=1.73 ps=1.73
xc3 S3 X S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.580 l=0.54 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xc4 S4 X S4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.585 l=0.54 ad=0.16965 as=0.16965 pd=1.75 ps=1.75
xc5 S5 X S5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.590 l=0.54 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xc6 S6 X S6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.595 l=0.54 ad=0.17255 as=0.17255 pd=1.77 ps=1.77
xc7 S7 X S7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.54 ad=0.174 as=0.174 pd=1.78 ps=1.78

* UNITS ON Y
xc8 S8 Y S8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.565 l=0.54 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
xc9 S9 Y S9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.570 l=0.54 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
xc10 S10 Y S10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.575 l=0.54 ad=0.16675 as=0.16675 pd=1.73 ps=1.73
xc11 S11 Y S11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.580 l=0.54 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xc12 S12 Y S12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.585 l=0.54 ad=0.16965 as=0.16965 pd=1.75 ps=1.75
xc13 S13 Y S13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.590 l=0.54 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xc14 S14 Y S14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.595 l=0.54 ad=0.17255 as=0.17255 pd=1.77 ps=1.77
xc15 S15 Y S15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.54 ad=0.174 as=0.174 pd=1.78 ps=1.78

* HALF UNITS
* Half the length of a mid-range unit at its width, so the edge capacitance matches
xchx SH X SH VSS sky130_fd_pr__nfet_01v8_lvt w=0.585 l=0.27 ad=0.16965 as=0.16965 pd=1.75 ps=1.75
xchy SH Y SH VSS sky130_fd_pr__nfet_01v8_lvt w=0.585 l=0.27 ad=0.16965 as=0.16965 pd=1.75 ps=1.75
.ends flash_slice_trim


* Chopper: Q high swaps VHP with VHN and RJ with RK at the first latch's gates.
.subckt flash_slice_chop VHP VHN RJ RK Q QB GA1 GA2 GB1 GB2 VDD VSS
xga1d VHP GA1 QB Q VDD VSS flash_slice_tgc
xga1s VHN GA1 Q QB VDD VSS flash_slice_tgc
xga2d RJ GA2 QB Q VDD VSS flash_slice_tgc
xga2s RK GA2 Q QB VDD VSS flash_slice_tgc
xgb1d VHN GB1 QB Q VDD VSS flash_slice_tgc
xgb1s VHP GB1 Q QB VDD VSS flash_slice_tgc
xgb2d RK GB2 QB Q VDD VSS flash_slice_tgc
xgb2s RJ GB2 Q QB VDD VSS flash_slice_tgc
.ends flash_slice_chop

* Chopper switch, on while EN is high. It passes 0.8 to 1.2 V, where the nfet alone is
* weak at ss, so both devices are lvt; the lvt pfet's shortest length is 0.35 um.
* Through the switch resistance the input gates follow X and Y during integration, which
* takes a share of the trim step. The share is largest at the middle slice, whose four
* gates sit at 1.0 V where both devices are weakest, and at 1.62 V, -40 C, ss it left the
* middle slice's step 11% under the end slices'. 8 um brings that to 6%.
.subckt flash_slice_tgc A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends flash_slice_tgc


* Second and third latch: the same dynamic latch, rail-to-rail inputs, no trim. Their
* inputs are full logic levels, so offset and gain do not matter and 1 um devices with a
* 2 um tail regenerate in under 0.1 ns; precharge devices are minimum width, since each
* stage has a whole phase to recover.
.subckt flash_slice_latch INP INN STB OUTP OUTN VDD VSS
xi1 X INP S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 Y INN S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt S STB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx X STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpy Y STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpp OUTP STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpn OUTN STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends flash_slice_latch


* SR latch of two NANDs: both inputs high keeps the state, so DOUT never sits at an
* intermediate level while the third latch precharges.
.subckt flash_slice_sr SB RB Q QB VDD VSS
xa Q SB QB VDD VSS flash_slice_nand
xb QB RB Q VDD VSS flash_slice_nand
.ends flash_slice_sr

* The nfets are twice the pfets' width, so the NAND trips low and a metastable pair of
* inputs at mid-supply cannot flip it.
.subckt flash_slice_nand Y A B VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xna Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends flash_slice_nand


* Flop loading D at the rising edge of PHB (the falling clock edge), so the chopper moves
* at the start of tracking and settles through it. Each swap shares the charge of the
* first latch's gate nodes between VHP and VHN, and the 50 ohm source needs most of the
* track phase to restore the held input, so the path from PHB to Q is sized for speed.
.subckt flash_slice_flop D Q QB PHA PHB VDD VSS
xtm D M1 PHA PHB VDD VSS flash_slice_tg
xim1 M1 M2 VDD VSS flash_slice_invx2         ; two double inverters drive the slave's wide switch
xim2 M1 M2 VDD VSS flash_slice_invx2
xfm M2 M3 VDD VSS flash_slice_inv
xtmf M3 M1 PHB PHA VDD VSS flash_slice_tg
* Slave switch and inverter four times the minimum: with minimum ones S1 rose 0.5 ns
* after PHB at ss, 1.62 V, -40 C, and the chopper settled 1.5 ns into the 2 ns track phase
xts M2 S1 PHB PHA VDD VSS flash_slice_tgx4
xis1 S1 S2 VDD VSS flash_slice_invx2
xis2 S1 S2 VDD VSS flash_slice_invx2
xfs S2 S3 VDD VSS flash_slice_inv
xtsf S3 S1 PHA PHB VDD VSS flash_slice_tg

* CHOPPER DRIVERS
* Q and QB each carry four 8 um nfet gates and four 8 um pfet gates (0.35 um) of the
* chopper and 47 fF of wiring, about 0.2 pF. QB follows S1 and Q follows S2 through two
* stages each, so both move within about 0.1 ns of each other; Q as an inverter behind
* QB, as drawn before, left the two switches of a pair conducting together for about
* 1 ns at ss, shorting VHP to VHN through the track phase.
xdqb S1 QB VDD VSS flash_slice_chopdrv
xdq S2 Q VDD VSS flash_slice_chopdrv
.ends flash_slice_flop

* Chopper driver: two double inverters, then five (4.2 um nfet, 8.4 um pfet), edges of
* 0.2 to 0.3 ns into 0.2 pF at ss, 1.62 V, -40 C. Six in the second stage held the input
* no better there, and one double inverter in the first stage left it about 1.5 mV lower
* (scratch runs of the whole top, in the note on the held input with the drawn slice)
.subckt flash_slice_chopdrv A Y VDD VSS
xp1 A P VDD VSS flash_slice_invx2
xp2 A P VDD VSS flash_slice_invx2
x1 P Y VDD VSS flash_slice_invx2
x2 P Y VDD VSS flash_slice_invx2
x3 P Y VDD VSS flash_slice_invx2
x4 P Y VDD VSS flash_slice_invx2
x5 P Y VDD VSS flash_slice_invx2
.ends flash_slice_chopdrv


* Transmission gate, on while EN is high. Minimum size: it passes rail-level logic into
* a single inverter or latch input.
.subckt flash_slice_tg A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends flash_slice_tg

* Transmission gate four times the minimum, for the flop's slave
.subckt flash_slice_tgx4 A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26
.ends flash_slice_tgx4

* Unit inverter: minimum nfet, pfet twice as wide for about equal edges.
.subckt flash_slice_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends flash_slice_inv

* Twice the unit inverter, for the flop, the chopper drivers and the DOUT line
.subckt flash_slice_invx2 A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends flash_slice_invx2
