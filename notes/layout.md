# Drawing the core

## Matched nets on an edge channel
The first floorplan ran every net down one wiring channel at the left edge of the rows. The
extraction gave 36 fF between outp and outn and 20 percent more capacitance on x1n than on x1p,
because the n-side nets crossed the whole p half to reach the channel. The channel now runs down
the vertical axis, with the p half of stage 2 to its left and the n half mirrored to its right,
and each matched pair gets mirrored Metal4 columns. The coupling fell to 1.3 fF and outp and outn
carry 72.0 and 71.9 fF.

## Generator and rule traps
| trap | fix |
|---|---|
| Tcl procs named split and drop replaced Tcl's split and Magic's drop, and the generators then failed | procs renamed |
| a stale .mag gave an empty rppd cell | the script writes no .mag and starts from a fresh cell |
| gate strapping with the generators' source and drain vias broke M2.b (0.15 um) | viasrc 0 and viadrn 0, Metal1 columns and our own Via1 above each, which also halves the drain-to-source capacitance |
| V1.c needs 0.01 um of Metal1 around Via1, corners included | 0.3 um square Metal1 pads |
| Magic's substrate and well contact strips put cuts right at the edge (M1.c1) | Metal1 painted 0.06 um past the strip |
| single via pads broke M4.d (0.144 um2) | 0.4 um pads on the middle metals of a stack, and every channel column at least 0.75 um long |
| Magic writes rppd without EXTBlock (111/0), and its output rule for it writes nothing | layout/extblock.py copies the pSD box of each rppd cell to 111/0 |
| the MIM top plate needs its own contact | a 1.64 um TopMetal1 tab with TopVia1 onto a Metal5 island off the bottom plate |
| the cmim generator stops at 30 um a side | a larger Miller capacitor (the planted 4 pF case) is drawn as parallel 1 pF units |
| `make layout` did nothing, because the folder layout/ made the target look up to date | layout is a phony target |

## Faults that went stale
The two planted faults on the schematic stopped applying after the headroom and CM repairs changed
the block files, and once the core was drawn the benches simulate its extraction, so a patch on
a block file alone no longer changes what is simulated. Every fault that changes a device now
patches the block file and the layout script's table together and rebuilds the layout
(build = "make layout").

## Decode nets beside the matched columns
The first redraw with power-down put every new transistor (decode, switches and pulls) in two
rows at the top. The extraction then gave outp 122.2 fF against 86.7 fF on outn, x1p 127.5 fF
against 113.6 fF, 27 fF from outp to off and 29 fF from x1p to ibias, and 41 fF from pa to pcm.
Each pulled net and ibias now ran a full-height column, and the columns next to the p nets of the
matched pairs were other nets than those next to the n nets. Each pull now sits in the row of the
node that it pulls, next to the channel where that net's track starts, the switches sit in the
NMOS cascode row, the decode's nets (pd, en, off and the pull-up's inner node) take the outermost
columns, and pa and pcm are placed as a mirrored pair. The extraction then gives outp and outn
87.2 and 88.1 fF, x1p and x1n 88.4 and 89.5 fF, and 14.2 fF from pa to pcm. The nets that move
with the input CM went to the outermost columns later, for the CMRR (notes/cmrr-redraw.md).
