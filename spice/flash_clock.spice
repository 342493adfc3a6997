* Clock phases. TRK/TRKB open the track-and-hold while CLK is low. PHA is CLK delayed by
* about 0.15 ns, so the first latch strobes after the track-and-hold has opened; PHB is
* its complement and trails it by one stage, which keeps the flop and hold latches from
* both being open at the falling edge. CLKL, the logic clock, rises after PHA has fallen,
* so the slices' flops have closed before the logic launches the next Q.
.subckt flash_clock CLK TRK TRKB PHA PHB CLKL VDD VSS

* INPUT BUFFER
* Small first stage, so the 50 ohm clock source sees little load; the second feeds two
* chains
xi1 CLK N1 VDD VSS flash_clock_inv wn=1 wp=2
xi2 N1 N2 VDD VSS flash_clock_inv wn=3 wp=6

* TRACK-AND-HOLD SWITCH DRIVERS
* Final stages drive about 0.45 pF of switch gates each, with edges near 50 ps
xt1 N2 T1 VDD VSS flash_clock_inv wn=6 wp=12
xt2 T1 T2 VDD VSS flash_clock_inv wn=25 wp=50
xt3 T2 TRK VDD VSS flash_clock_inv wn=100 wp=200
xb1 N1 B1 VDD VSS flash_clock_inv wn=6 wp=12
xb2 B1 B2 VDD VSS flash_clock_inv wn=25 wp=50
xb3 B2 TRKB VDD VSS flash_clock_inv wn=100 wp=250

* LATCH PHASES
* Eight inversions to PHA and nine to PHB; the last stage drives about 1.2 pF of 31 slices
* and the phase wire
xa0 N1 A0 VDD VSS flash_clock_inv wn=1 wp=2
xa9 A0 A9 VDD VSS flash_clock_inv wn=1 wp=2
xa1 A9 A1 VDD VSS flash_clock_inv wn=2 wp=4
xa2 A1 A2 VDD VSS flash_clock_inv wn=2 wp=4
xa3 A2 A3 VDD VSS flash_clock_inv wn=8 wp=16
xa4 A3 A4 VDD VSS flash_clock_inv wn=30 wp=60
xa5 A4 PHA VDD VSS flash_clock_inv wn=120 wp=240
xc0 N2 C0 VDD VSS flash_clock_inv wn=1 wp=2
xc9 C0 C9 VDD VSS flash_clock_inv wn=1 wp=2
xc1 C9 C1 VDD VSS flash_clock_inv wn=2 wp=4
xc2 C1 C2 VDD VSS flash_clock_inv wn=2 wp=4
xc3 C2 C3 VDD VSS flash_clock_inv wn=8 wp=16
xc4 C3 C4 VDD VSS flash_clock_inv wn=30 wp=60
xc5 C4 PHB VDD VSS flash_clock_inv wn=120 wp=240

* LOGIC CLOCK
* Eleven small stages of delay, so CLKL rises after PHA has fallen, then a taper to
* the logic's clock input
xl8 N2 L8 VDD VSS flash_clock_inv wn=1 wp=2
xl9 L8 L9 VDD VSS flash_clock_inv wn=1 wp=2
xl10 L9 L10 VDD VSS flash_clock_inv wn=1 wp=2
xl11 L10 L11 VDD VSS flash_clock_inv wn=1 wp=2
xl1 L11 L1 VDD VSS flash_clock_inv wn=1 wp=2
xl2 L1 L2 VDD VSS flash_clock_inv wn=1 wp=2
xl3 L2 L3 VDD VSS flash_clock_inv wn=1 wp=2
xl4 L3 L4 VDD VSS flash_clock_inv wn=1 wp=2
xl5 L4 L5 VDD VSS flash_clock_inv wn=2 wp=4
xl6 L5 L6 VDD VSS flash_clock_inv wn=2 wp=4
xl7 L6 CLKL VDD VSS flash_clock_inv wn=4 wp=8
.ends flash_clock

* Inverter, widths in units of 0.42 um for the nfet; wide ones are split into 5 um fingers
.subckt flash_clock_inv A Y VDD VSS wn=1 wp=2
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp*0.42} l=0.15 nf={max(1,ceil(wp*0.42/5))}
+ ad={wp*0.42*0.29} as={wp*0.42*0.29} pd={2*wp*0.42+0.58} ps={2*wp*0.42+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn*0.42} l=0.15 nf={max(1,ceil(wn*0.42/5))}
+ ad={wn*0.42*0.29} as={wn*0.42*0.29} pd={2*wn*0.42+0.58} ps={2*wn*0.42+0.58}
.ends flash_clock_inv
