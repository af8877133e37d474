# Turnoff bench: no threshold at code 0 at ss -40 C

Cause: in the sign-off run the turnoff bench found no code-0 threshold at ss (the first of its five slow ramps), while
codes 4-15 measured normally; whichever code took the first ramp failed. The comparator starts from rest with its
bias asleep, and at ss -40 C (res and cap high) the first ramp's rise did not turn it on, so no turn-off followed.
It is a start-up effect of the bench, not a missing threshold (code 0 measured +1.1 mV at ss once moved).
Fix: the first ramp carries code 4 and doubles as the wake-up; code 0 moved to the second ramp; the code-4 threshold
feeds no figure and is listed in the bench's may_fail (signoff/maprex.toml).
