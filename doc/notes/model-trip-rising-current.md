# Model: the trim settled on the turn-on edge

Cause: the comparator tripped whenever v(AC) - v(VOUT) was below the code's threshold after the 3 ns blanking. At
3.8 V, 14 MHz, 20 mA the switch current is still rising through ~60 mA then, so every code above ~6 turned the
switch off at the start of its pulse; the codes dithered between 6 and 7, early and late by turns, and every other
pulse finished in the body diode (1.2 mW, tt).
Fix: the model trips only while v(AC) - v(VOUT) falls or holds. The transistor comparator gets the same from its
lead term, which reads v + tau dv/dt, so a rising current never looks like its zero.
