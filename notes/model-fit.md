# Model fit: three failures on the way to a model that tracks the extraction

The model (model/tahr_fda.va) is fitted by model/fit.tcl from the blocks with x1, the outputs and
cms held at the extracted closed loop's operating point. Its closed loop is compared with the
extracted transistors by the model bench. Three things went wrong before the bandwidth came within
6 % at every corner.

## Miller branch fitted to the wrong capacitor
Seen: Cc came out at 1.46 pF and Cgd2 at -0.25 pF at ss_85c and 1.08 V.

Cause: Cc with Rz and the stage-2 Cgd sit in parallel between x1 and the output. Splitting them
with a fixed-point iteration on the 100 MHz admittance did not converge to the right root.

Fix: the real part of the branch admittance belongs to Cc and Rz alone, and its inverse is linear
in 1/w^2. Two frequencies (10 and 100 MHz) give Cc and Rz in closed form, and Cgd2 is what is left
of the 10 MHz capacitance. The result is 1.10 pF, 2.35 kOhm and 0.11 pF.

## Open-loop gain 12 dB too high
Seen: the model's open-loop gain was 64 dB against the transistors' 52 dB, and its closed loop
fell to 47 MHz against 132 MHz.

Cause: the first-stage output conductance g1 and the second stage's gds were taken from sweeps of
one held node, the other side fixed. The pair's drain conductance counts twice in a differential
swing, because the tail holds the sum of the two currents, so g1 came out half its DM value.

Fix: the n side of every held pair is now an E source that mirrors the p side, so each sweep and
AC drive is differential, and g1, gm2 and gds2 are read from the 1 MHz admittances at the
operating point. The held-output transadmittance of the model and of the extracted core then agree
within 0.1 dB at 100 kHz and 0.3 dB at 10 MHz.

## False operating point
Seen: the closed loop on the model settled with x1 at 0.86 V (its fitted level is 0.57 V) and the
outputs at 0.63 V, and after the next change at -1.48 V.

Cause: the fitted stage-2 current was a polynomial in the x1 excursion u and the output excursion.
Its u^2 term cancels the gm term at u = gm2/kq, near 0.3 V, which is a second balance point, and
far from the fit the output polynomials change sign and make more.

Fix: the drive is gm2 (1 - exp(-theta u)) / theta with theta = 2 kq / gm2, which has the same
first two terms and is monotonic. The higher-order terms read u and the output excursion through
a soft limit (0.2 V and 0.6 V), and the outputs carry junction diodes to the rails. The fit now
fails when the output conductance or the gm factor could change sign inside the limit. The model's
operating point is within 0.2 mV of the transistors' at ss_85c.

## Model THD 9 dB under the transistors' at 1.32 V
Seen: with the pair as a plain tanh, the model's THD at 800 mVpp and 10 MHz was within 2.6 dB of
the transistors at every corner at 1.08 V, but 9.35 dB (tt_27c), 6.68 dB (ss_85c) and 7.16 dB
(ff_m20c) under them at 1.32 V.

Cause: at 1.32 V the output stage is far from triode, and its third-order term and the pair's
partly cancel. A tanh with the pair's gm and tail current has a cubic term 1.7 times the pair's own
(-9.3e-3 against -5.4e-3 A/V^3 at tt_27c), so the model cancelled too much.

Fix: the pair is tanh(x + h3 x^3), with h3 (0.13 to 0.14) set from the odd part of the pair's DC
sweep within 0.1 V. The largest difference is now 4.06 dB (ss_m20c, 1.32 V), and within 1 dB at
every corner at 1.08 V.
