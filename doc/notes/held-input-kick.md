# Held-input kick

With a DC input on the threshold of comparator 31, the held difference VHP - VHN of the
converter fell by 4.6 to 6.3 mV within 0.3 ns of the strobe and by 27 to 34 mV within
1.5 ns, while the taps moved under 0.5 mV. The plan's budget is 1/8 LSB (3.125 mV) from
the strobe until the end comparators have decided, 0.5 ns. The error follows the input,
and it is the same for either chopper state, so the trims cannot take it out; it put the
ramp's outer thresholds 3 to 9 mV outward.

## Cause

At the strobe each slice far from its threshold steers its whole tail current into one
input device of each pair. On the VHP side that is the device whose gate is VHP (its
reference is lower), and its drain, X, falls first, within 0.2 ns, while Y stays near VDD
until the late discharge pulled it down (see the last section for the change). The falling drain takes the gate with it through
the gate-drain capacitance, so VHP is pulled down; VHN's device is off and its drain, Y,
stays up, so VHN is not. The held difference shrinks, and more so the more slices are
steered, that is, the further the input is from mid-scale.

The neutralising device of the other held input (gate VHN, source and drain on X) sits
on the node that falls. It takes the same step and so turns the kick into common mode,
if it matches the input device's gate-drain coupling. At a quarter of the input device's
width it did not.

## Attempts

Whole converter, analog top with 31 slices, static chopper bit, trims at mid-code, DC
input at comparator 31's threshold; the change of VHP - VHN from PHA's 50% crossing to
0.3 and 0.5 ns later, for the two chopper states. Former clock and 1 pF track-and-hold,
schematic slice, run in a scratch deck built from the kick measurement of benches/ramp.sp.

| attempt | change | tt, 0.3 / 0.5 ns | ss | ff |
|---|---|---|---|---|
| | as it was (neutralisers 1 um) | -3.5 to -4.7 / -6.4 to -7.5 mV | | |
| 1 | late-discharge devices 0.42 to 2 um | -3.8 to -4.9 / -6.6 to -7.7 mV | | |
| 2 | hold capacitance 1 to 2 pF (note on the track-and-hold capacitance, +0.3 V input) | -3.7 / -5.9 mV | | |
| 3 | neutralisers 2 um | -0.7 to -1.6 / -1.2 to -2.1 mV | | |
| 3 | neutralisers 2.5 um | -0.3 to +0.4 / +0.3 to +1.1 mV | -1.2 to -1.7 / -0.2 to -0.5 mV | -2.7 to -3.2 / -2.0 to -2.5 mV |
| 3 | neutralisers 3 um | +0.9 to +1.4 / +2.5 to +3.1 mV | | |
| 3 | neutralisers 4 um | +2.9 to +3.0 / +6.5 to +6.7 mV | | |

A faster late discharge changed nothing, since Y is pulled down only after the decision.
The hold capacitance divides the kick but cannot be raised far, because the 50 ohm source
leaves settling no room past 2.5 pF. Neutralisers of 2.5 um balance it: within
+-2.5 mV at 0.5 ns at the three corners with 1 pF, and the 2 pF track-and-hold halves
that again. At 1.5 ns, after the decisions, the held difference still falls 25 to 37 mV;
the track-and-hold recovers it in the next track phase.

With the transmission-gate track-and-hold (0.25 pF MIM, 3.3 pF a side with the slices'
own input and wiring) and the slice's doubled tail current, the same deck with the
schematic slice gave, at 0.5 ns, -2.6 and -0.6 mV at tt, -1.8 and -1.2 mV at ss and -0.8
and +0.7 mV at ff for the two chopper states (2026-12-21, no wiring on VHP and VHN).

## Fix

Neutralisers of 2.5 um, and as much hold capacitance as settling from the 50 ohm source
allows. The row `kick` on the ramp's last five DC levels holds the result at every corner
on the drawn slice.

## Open: the held input's error ahead of the chopper

The same runs show what the kick row does not judge. The held difference at the strobe
is not the source's 375 mV: 372.8 mV at tt, 358.2 mV at ss and 376.2 mV at ff. About
0.5 ns into each track phase, after the first latches reset, the held difference dips by
about 200 mV. We take it to be the channel charge of the steered input devices returning
to VHP and VHN, but no run has yet confirmed that cause. The 50 ohm source and 3.3 pF bring it back with a time constant near 0.25 ns,
which at ss leaves 7 mV at the end of the track phase, and the switches' turn-off takes
about 9 mV more. th_settle, with linear capacitors on the held nodes and no first
latches, does not see either part. The error follows the input and is the same for either
chopper state, so the trims cannot remove it; at ss it is 0.68 LSB at comparator 31. It
stays open: the model is to carry it from the whole top's DC levels, and the fix is a
reset that starts earlier in the track phase or releases less charge.

## The late discharge on its own side

The late discharge described above pulled the node on the other side of the fallen
output. It now pulls the node under the fallen output, and the other node falls on the
whole tail current once the fallen side's input devices have no drain voltage left (see
the note on the tail bias at ff with high resistors). The node that stays up is now
discharged through the input devices on its side, whose gate-drain capacitance couples
its fall onto the held inputs, instead of through the late-discharge device. The kick row moved from 1.20, 1.36 and
0.65 mV to 1.20, 1.50 and 0.65 mV at tt, ss and ff (runs R3 and R4 of the README), and
the held input at the strobe from 373.0 to 373.5, 357.7 to 360.3 and 376.0 mV to 373.0
to 373.5, 357.5 to 360.2 and 376.0 mV.
