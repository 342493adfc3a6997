.subckt flash_clock CLK TRK TRKB PHA PHB CLKL VDD VSS

* TRACK-AND-HOLD SWITCHES
* TRK comes straight off CLK, so the native switches are off within 65 ps of the edge.
* TRKB, which turns the pfet switches off and then the dummies on, takes two stages and
* so rises after TRK has fallen: a dummy that turns on while a switch still conducts
* draws its charge from the source and cancels nothing.
xt1 CLK TRK VDD VSS flash_clock_inv wn=48 wp=96       ; native switch gates and wire
* TRKB carries the pfet switches and the native dummies. Its rise is what the strobe
* waits for, so the last stage has a wide pull-up and a narrow pull-down, which also moves
* its switching point up and starts the rise earlier.
xb1 CLK B1 VDD VSS flash_clock_inv wn=48 wp=96
xb2 B1 TRKB VDD VSS flash_clock_inv wn=80 wp=520

* FIRST AND THIRD LATCH PHASE
* Two stages from CLK. The small first stage holds PHA back until TRK and TRKB have
* settled, by 43 ps at ff, 1.98 V, 85 C, where the strobe threshold is lowest; the wide
* second keeps PHA's rise near 150 ps at tt, as steep as the trim steps were set with.
xa1 CLK A1 VDD VSS flash_clock_inv wn=14 wp=28
xa2 A1 PHA VDD VSS flash_clock_inv wn=120 wp=300      ; 0.9 to 1.2 pF of 31 slices and wire

* SECOND LATCH PHASE
* PHB falls only once PHA is high and rises as soon as CLK falls, so the two phases
* overlap high at both edges and never leave a slice's hold latches both open while the
* latch behind them precharges. PHA is the late input, on the nfet next to the output.
xphb PHA CLK PHB VDD VSS flash_clock_nand wn=120 wp=120  ; wide series nfets, PHB's fall closes the second hold latch

* LOGIC CLOCK
* Three small stages behind PHA: CLKL rises after PHA has fallen and PHB has risen,
* so every slice flop's master is closed before the logic launches a new Q
xl1 PHA L1 VDD VSS flash_clock_inv wn=1 wp=2
xl2 L1 L2 VDD VSS flash_clock_inv wn=1 wp=2
xl3 L2 CLKL VDD VSS flash_clock_inv wn=4 wp=8
.ends flash_clock

* Inverter, widths in units of 0.42 um for the nfet; wide ones are split into 5 um fingers
.subckt flash_clock_inv A Y VDD VSS wn=1 wp=2
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp*0.42} l=0.15 nf={max(1,ceil(wp*0.42/5))}
+ ad={wp*0.42*0.29} as={wp*0.42*0.29} pd={2*wp*0.42+0.58} ps={2*wp*0.42+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn*0.42} l=0.15 nf={max(1,ceil(wn*0.42/5))}
+ ad={wn*0.42*0.29} as={wn*0.42*0.29} pd={2*wn*0.42+0.58} ps={2*wn*0.42+0.58}
.ends flash_clock_inv

* Two-input NAND, same units; A drives the nfet next to the output
.subckt flash_clock_nand A B Y VDD VSS wn=1 wp=2
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp*0.42} l=0.15 nf={max(1,ceil(wp*0.42/5))}
+ ad={wp*0.42*0.29} as={wp*0.42*0.29} pd={2*wp*0.42+0.58} ps={2*wp*0.42+0.58}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp*0.42} l=0.15 nf={max(1,ceil(wp*0.42/5))}
+ ad={wp*0.42*0.29} as={wp*0.42*0.29} pd={2*wp*0.42+0.58} ps={2*wp*0.42+0.58}
xna Y A M VSS sky130_fd_pr__nfet_01v8 w={wn*0.42} l=0.15 nf={max(1,ceil(wn*0.42/5))}
+ ad={wn*0.42*0.29} as={wn*0.42*0.29} pd={2*wn*0.42+0.58} ps={2*wn*0.42+0.58}
xnb M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn*0.42} l=0.15 nf={max(1,ceil(wn*0.42/5))}
+ ad={wn*0.42*0.29} as={wn*0.42*0.29} pd={2*wn*0.42+0.58} ps={2*wn*0.42+0.58}
.ends flash_clock_nand
