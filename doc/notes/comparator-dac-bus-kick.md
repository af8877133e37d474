# Comparator: false turn-off right after the blanking time

Cause: while off, the DAC pulled its bus to 0 V; at turn-on the DAC's switch charged it to ~2.9 V out of the input
node s1 (~80 fC), s1 dropped ~0.8 V and z went high for ~3.5 ns, which reset the on-latch as soon as the blanking
ended (seen at code 8 in benches/blocks/comparator_toff.sp).
Fix: the DAC is switched at the foot of its code switches (XMQ, gate drv) and its bus is precharged to inn while
off (XMPP), with no static current.
