# Mirror-image nets that were not equal after extraction

The slice is mirrored about the first latch's axis, but every net that joins the two
halves (GA1 and GB1, GA2 and GB2, SA and SB, OUTP and OUTN, and DONEX and DONEY until
the late discharge took its own side) needs a vertical climb, and a net and its mirror
partner cannot climb at the same place. With
the climbs side by side and each track cut at its own climb, the extracted partners
differed by 0.1 to 0.8 fF: Magic counts side-wall capacitance out to 8 um, so a climb's
neighbours, and the extra length of the track that reaches the farther climb, both
showed.

Fix, in three parts:

- The tracks of both halves are exact mirror images, each long enough to reach both
  climbs of its pair, so that a net and its partner differ only in which climb they use.
- The four climbs of the chopper outputs are ordered GB1, GA2, GB2, GA1, which gives
  each net its partner's neighbours in mirror image, with 1.5 um of space at both ends.
- Pairs of climbs stand 2 um apart in gaps with nothing else beside them.

The extracted partners now agree within 0.01 fF for X and Y, 0.03 fF for the chopper
outputs and 0.1 fF for OUTP and OUTN, whose climbs rise over the regeneration column
itself (see the note on wiring and decision time). SA and SB still differ by 0.2 fF.
