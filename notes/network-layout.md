# Drawing the feedback network

## Summing-node coupling
The first drawing of tahr_fda_fb passed DRC and LVS, and with it every gain-2 row held, but the
gain-4 bandwidth fell from 86.1 MHz (schematic network, sign-off run of commit 0a40a0a) to
70.0 MHz at ss_85c and 1.08 V (`signoff sim` of the cl bench on the extracted core and network),
under the 80 MHz stretch. The extraction gave inp 48.8 fF to sp, 17.6 fF to outn and 17.4 fF to g4. In
gain 4 the switch is open and sp follows outn through Cf, so the first two act as a capacitor
across Rf. Deleting those capacitors from the extracted netlist by hand gave 82.9 MHz (inp to sp
alone) and 90.0 MHz (both).

| cause | fix |
|---|---|
| Cf shared the switch's row, and the row's track zone sat above Cf's 10 um plate, so the switch's 29 drain and source stubs ran 7 um side by side on Metal2 (about 31 fF of the 48.8) | the track zone of a row follows its transistors, and the MIM plates reach above it on Metal5 and TopMetal1 |
| the inp and outn columns ran next to each other for 113 um, from the bottom of the resistor array to the top edge | the legs' ends sit at the top of the array and their middles at the bottom, so the inp, outn and sp columns start at the array's top |
| a Tcl integer division gave the switch row 2.68 um of device height instead of 3.18 um, which shortened the Metal2 stubs under M2.d | floating-point height |

After the repair inp carries 18.3 fF to sp, 5.7 fF to outn and 4.0 fF to g4. The fb bench's
summing-node row gives 62.7 to 68.4 fF added by the switch and the wiring in gain 2 (limit 150 fF),
and the gain-4 bandwidth is 81.0 MHz at ss_85c and 1.08 V.

A well that spanned the whole switch row (tie strip at the bottom, tracks over the well) was
suspected first, because Magic extracts wires over a well as capacitance to the well's net. The
switch now has its own small well with the tie at its outer end, which is the better drawing,
but it changed the coupling by under 2 fF.

## Generator traps
| trap | fix |
|---|---|
| the gain4 pull-down was four 0.15u/50u NMOS; for a finger under 0.3 um the generator's gate strap comes within 0.12 um of the end contacts (M1.b) | two 0.3u/100u in series, about 0.2 uA from a driven pin |
| a 100 um gate's strap also runs under the end contact columns, 0.145 um from our own Metal1 column | the column starts 0.1 um higher on fingers under 0.5 um |
| the generator draws the diffusion of a 0.15 um finger 0.06 um longer than the formula for wider ones | no longer needed once the pull-down is 0.3 um wide |
| Magic's findlabel leaves the box where it was and says nothing when a label is missing, so the macro first read every core port at one place | the macro script parks the box off the cell before each lookup and stops if it is still there |

## Gain-4 settling
The gain-4 settling stretch row (0.1 % of a 400 mV step within 15 ns) was met at 11.87 ns with
the schematic network and is missed on the drawn one: 16.76 ns at ss_85c and 1.08 V, 10.67 to
16.76 ns over the corners. In gain 4 the switch is open and sp follows outn through Rs at low
frequency and through Cf at high frequency, with a lag of about Rs (Cf + C(sp)), some 1.7 ns. The
capacitance from inp to sp (the open switch and its wiring) then feeds a lagging copy of the
output back to the summing node, and the step settles on that time constant.

The attempts, each the step bench in gain 4 at ss_85c and 1.08 V on the extraction with only the
inp to sp and inn to sn capacitors changed by hand in a copy of the run folder:

| case | inp to sp | settling |
|---|---|---|
| first drawing (switch stubs 7 um long) | 48.8 fF | 20.86 ns |
| the product (short stubs) | 18.3 fF | 16.76 ns |
| switch drawn as 14 fingers of 5 um instead of 28 (extracted coupling from a scratch layout, not adopted) | 14.6 fF | 16.19 ns |
| no coupling at all | 0 | 13.25 ns |

Even with no wiring on the network at all the extraction gives 13.04 ns against 11.87 ns on the
schematic, because the drawn legs are two segments each and the kit's rppd model then puts half
of each leg's body capacitance on its middle node. Most of the remaining 18 fF is the switch's own
side-by-side source and drain metal, which any 70 um multi-finger device has, so the row stays
missed and listed in signoff/pending. A circuit change (for example holding sp at a quiet node in
gain 4, which loads each output with a second 8 kOhm) is not made here.
