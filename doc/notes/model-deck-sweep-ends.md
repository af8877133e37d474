# Model bench: measures at the end of a sweep, and a two-point .ac

Cause: `meas dc ... find ... at=3.3` on a sweep that ends at 3.3 V failed with "out of interval" (the last point
lies a rounding error short of it), and `ac lin 2 10meg 20meg` returned a single point, so indexing the second
frequency failed. The checks of the bench stopped both runs.
Fix: every sweep runs past its last measured point, and each .ac asks for the one frequency that it reads.
