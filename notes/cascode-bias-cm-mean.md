# Output CM mean shifted by the cascode replica current

## What was seen
With 5 uA in the replica leg that biases the pair cascodes, the dc bench gave a mean output CM
error of -1.77 mV at ff_85c and 1.32 V, close to the 2 mV that the project keeps for the mean
(the locked row allows 15 mV for mean plus 3 sigma).

## Cause
The replica current comes from a pb copy and returns through the stage-1 tail, so it is taken
from the pair's share. Path A has to make up the missing current at x1, and every CM current
error at x1 moves the output CM by the error over G_A (about 1.4 mV for each percent of the
tail). 5 uA is about 2 % of the 265 uA tail, and the pb copy and the tail track differently over
temperature.

## Fix
The replica was cut to 4 uA (xmrep_p 4u/0.5u, a fifth of a pb unit) and the tail got one more
finger (xmtail 212u/2u, ng=53) so that the pair keeps its current. The mean was then -0.84 to
+0.58 mV over the corners on the schematic, and the sign-off run of commit b079562 gives -0.76 to
+0.51 mV on the extracted core, with mean plus 3 sigma at most 8.21 mV.
