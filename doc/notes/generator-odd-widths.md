# Trim units drawn 5 nm too wide

The kit's Magic generator centres a device's channel on the cell origin. A width of an odd
number of 5 nm steps (0.505, 0.515, 0.525 and 0.535 um, half of the graded trim units)
puts both channel edges half a grid step off, and Magic rounds both outward: the units
came out 0.51, 0.52, 0.53 and 0.54 um. That is within the 1% that LVS allows, so LVS
passed, but it turned the 5 nm grading of the trim units into steps of 0 and 10 nm, and
the extracted netlist simulates the rounded widths.

Fix: layout/flash_slice.tcl measures the channel of every generated cell against the
width it asked for, and where it is one step wide it erases that step from the top edge
of the diffusion and channel and paints the poly back. Any other difference stops the
script. The extracted units read 0.500 to 0.535 um in 5 nm steps.
