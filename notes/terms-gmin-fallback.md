# Budget terms stopped by ngspice's gmin fallback

## What was seen
After the flat-band redesign, `make terms` failed one sample of 100 (ff_m20c, 1.08 V, sample 51)
and with it every term row, because benches/terms.tcl stops on any log line that holds "failed".
The line was "Warning: Dynamic gmin stepping failed", printed behind a model's debug text on the
same line.

## Cause
ngspice tries dynamic gmin stepping first and falls back to true gmin stepping on its own. In that
sample the fallback completed ("True gmin stepping completed"), so the operating point and the
figures were sound, and only the warning of the first method was left in the log.

## Fix
terms.tcl now drops a failed dynamic gmin stepping only when the next stepping in the same log
reports that it completed. A failed fallback, a second failure before any completion, or any other
line with "error", "aborted" or "failed" still stops the run. Four log texts were tried on the
check: the real log of sample 51 (passes), two dynamic failures around one completion, a failure
with no completion, and a failed true gmin stepping (each stops the run).
