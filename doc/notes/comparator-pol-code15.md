# Comparator: wrong polarity after an early turn-off at code 15

Cause: the inverter after z let the comparison fall before the polarity flop sampled it. Fix: the PMOS second
stage holds the comparison high while inp > inn; pol is now high after an early turn-off.
