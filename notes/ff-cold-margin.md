# Phase margin and peaking at ff_m20c once the band was flat

## What was seen
With the short cascoded pair, Rz near 1/gm2 and Cc cut to 0.7 pF, the slow corner met the
stretch bandwidth (-1 dB at 81.7 MHz at ss_85c and 1.08 V), but ff_m20c at 1.32 V fell to 56.6
degrees of DM margin with 0.50 dB of peaking and 8.9 % step overshoot. The trial for the next
release (0.15 pF more on each summing node, with stage 2 then at 220u/0.35u) went further, to
53.9 degrees, 0.87 dB of peaking and 12.4 % overshoot.

## Cause
gm1/Cc is about 1.77 times higher at ff_m20c than at ss_85c, so a crossover placed for a flat
band at the slow corner lands near 150 MHz at the fast cold one. There the output pole and what
is left of the summing-node pole cost more phase than the 10 % overshoot allows, and the gain
switch's capacitance lowers the summing-node pole further.

## Fix
Four changes together: Cc back to 0.6 pF with the pair at 0.4 um, a cmim across each Rf so that
the feedback factor gets a lead (Rf Cf at 0.3 ns, well under the 0.83 ns allowed for it), more
stage-2 width on a shorter channel, and the summing node budgeted with the trial capacitance in
place (gain-switch-budget.md). A Cf of 50 fF together with Cc at 0.7 pF was also tried, and it
overdamped ss_85c (-1 dB at 63.5 MHz), so Cc was not raised again. The 80 MHz stretch bandwidth
at ss_85c is given up for the margin at ff_m20c (flat-band-stretch.md).
