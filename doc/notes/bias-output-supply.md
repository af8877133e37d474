# Bias: outputs moved with the rail

Cause: with L = 2 um the outputs moved 20 % between a 2.1 and a 3.3 V rail at ss, so start_us reached 3.96 us.
Fix: L = 8 um in the core and the outputs (~5 % now).
