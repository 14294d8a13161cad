# Systematic output CM error from ratio errors at unequal VDS

## What was seen
With the first circuit the dc bench's nominal output CM error was 6.6 mV at ff_m20c and 1.08 V,
and the sample means under mismatch were 5.4 to 6.7 mV at the cold fast corners. After the
headroom repair (notes/stage1-headroom.md) the nominal error spread from -8.6 mV at ss_85c to
+0.8 mV at ff_m20c.

## Cause
The stage-1 loads must carry exactly half the stage-1 tail, so path A takes the tail's half less
the fixed share, and the EA must be unbalanced by whatever that differs from half the EA tail.
With 2 um NMOS mirrors at about 0.45/V of gds over ID, each 10 mV of VDS between mirror outputs
is a 0.45 percent error. The stage-1 tail ran near 0.37 V, the EA tail near 0.27 V (its inputs
sit 0.1 V lower), and the pb leg's NMOS copy near the reference's 0.30 V, so the three copies
carried different errors. The EA tail's extra finger hid part of this at one corner only. On the
PMOS side the pb unit's cascode ran at a third of the stage-1 cascode's density, so the pb unit
and the fixed-share loads sat at different VSD.

## Fix
- Every NMOS copy that enters the balance runs at the EA tail's VDS. The stage-1 tail mirror is
  cascoded, with the cascode gate (ntail) made one EA VGS below vref plus one cascode VGS. The pb
  leg's NMOS cascode is a replica of an EA device on vref. The EA tail is an exact 7:1 copy.
- Every PMOS load, the pb unit and MPA sit under cascodes of one density (2 uA/um, L = 0.3 um),
  so they share one VSD.

The reference's own VDS no longer matters, because the tail, the EA tail and the fixed share then
carry one common error that cancels in the balance. The nominal error is now -1.17 to +1.02 mV over
the five corners and both supplies. Under mismatch (100 samples a point, schematic) the sample
means are -1.22 to +1.02 mV and the worst mean plus 3 sigma is 8.86 mV at ff_85c and 1.08 V.
