# Model between temperatures: tt extrapolated from the other processes

The model's card is interpolated between fitted points (model/card.tcl). The first cut fitted
each corner at its own temperature only, so ss and ff had -20 and 85 C and tt had 27 C alone. tt
took the mean temperature slope of ss and ff for every parameter.

## THD at tt, -20 C and 1.32 V
Seen: `make cross` (thd bench, model half) gave 10.05 dB between the model's THD and the
transistors' at tt, -20 C and 1.32 V, against 6 dB. The model read -98.2 dBc and the transistors
-88.1 dBc. Every other point of the 27 was within 5.6 dB, and the bandwidth rows were met at all
of them (2.67 % at worst).

Cause: at 1.32 V and in the cold the pair's and stage 2's third-order terms nearly cancel, so the
THD hangs on small differences between fitted coefficients. A slope borrowed from two other
processes moves them far enough to deepen the null by 10 dB, although each parameter is close.

Fix: every process is fitted at -20, 27 and 85 C (the fit_residual row now runs at those three
temperatures of tt_27c, ss_85c and ff_85c, at both supply ends), and the card takes each parameter
linear between the two fitted temperatures around the point. The thd bench over the 27 points of the
cross then gave at most 4.06 dB (ss, 27 C, 1.20 V), and the extrapolation is gone from card.tcl.

The points that remain furthest off sit at 1.20 V, between the two fitted supplies: the model's
THD is 2.7 to 4.1 dB above the transistors' there, at -69 to -83 dBc. Linear interpolation of the
coefficients does not keep their cancellation, which errs toward more distortion. The fit sweeps
only the supply ends, so a third supply would take three more fits a process.
