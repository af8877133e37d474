# Loop bench: no valid operating point for the .ac

Cause: the XSPICE s_xfer block of the half-period delay inside the DC-closed loop (1 MH choke) made gmin and source
stepping fail; with it replaced, the operating point converged to the unpowered state (vo2 = -1.6 V, amplifier off,
stage model negative), so the loop gain was -37 dB flat (benches/loop.sp, tt, 3.8 V, 14 MHz, 0.5 mA).
Fix: the second-order Pade all-pass built from linear elements (input less twice the resistor voltage of a series RLC
with RC = T/2, LC = T^2/12), and a keeper that injects current into vo2 only below 3.0 V (none at the operating point).
