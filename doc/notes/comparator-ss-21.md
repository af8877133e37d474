# Comparator: no turn-on at ss -40 C with VOUT = 2.1 V

Cause: M1 was sized 1.5x M2 to cancel a drain-voltage effect seen at 3.3 V, which is absent at 2.1 V; the second
stage tripped below the floor of z, and the input current limiter's bias had no headroom. Open (signoff/pending).
