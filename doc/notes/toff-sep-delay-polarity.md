# Turn-off path "sep": blanking signal inverted, DAC never enabled

Cause: the q-delay chain (inverter, RC, two inverters) had three inversions, so qd was the complement of q:
the DAC (enabled by q and qd) never switched on and the threshold at code 8 read the zero-offset level
(block deck of the comparator, driver and switch, tt 27 C).
Fix: qd is taken after the second inverter and qdb after the third.
