# Trim logic: d_cosim vectors are most significant bit first

Cause: the first node of a d_cosim vector is its most significant bit; listed least significant first, the codes
came out swapped and reversed. Fix: analog/logic_cosim.spice lists both vectors MSB first (checked with a
pass-through module).
