# Trim logic benches: $isunknown of a concatenation in Icarus

Cause: the activity bench's self-check failed on all 256 cycles with both codes known and dithering as intended.
In that bench Icarus 13 returned 1 for $isunknown({code_a, code_b}), while $isunknown(code_a), $isunknown(code_b)
and $isunknown({code_b, code_a}) returned 0. A small test with two module outputs did not show it, so the cause
inside Icarus is not known.
Fix: both logic benches test each code on its own (the reset test bit by bit), never a concatenation.
