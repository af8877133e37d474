# Turn-off comparator (lean, second pass): the replica clamp at 2 uA lost the code thresholds at ss -40 C

Cause: with the d1 clamp's gate taken from a replica of MR (q1) and one diode (q2), MR at 10 um and the replica chain
at 2 uA, the threshold ramps at ss -40 C found no turn-off inside their window (the turn-off came at the end of
blanking); tt and ff were fine. Which node was late (q2 settling after the wake, or d1 resting at MR's trip) was not
isolated. Fix: MR at 20 um with a 20 uA keeper, its replica at 4 um and 4 uA in the chain (same densities): thresholds
and delays measured at every corner. Bench: turn-off block deck, threshold ramps and 100/20 mV/ns ramps, ss -40 C.
