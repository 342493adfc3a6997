# Well gaps between the 8 um chopper switches

With the chopper switches at 8 um in four fingers, each pfet finger is 2 um wide, and
the generator draws its own well around it. These wells reached 0.11 um below the
slice's well edge at 5.9 um, so between neighbouring switches the protruding wells stood
0.96 um apart, under the 1.27 um well spacing (nwell.2a). Magic and the KLayout deck
both flagged it, twice, once in each half.

The well edge had just been raised from 5.7 to 5.9 um to clear the 2.5 um neutralisers,
whose 1.25 um fingers end at 5.55 um over the input pairs.

Fix: over the chopper alone the well starts at 5.7 um, below the generator's wells, so
they merge with it. Elsewhere the edge stays at 5.9 um.
