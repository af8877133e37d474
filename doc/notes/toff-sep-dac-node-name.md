# Turn-off path "sep": drv stuck high at code 15

Cause: the DAC's second bit node and the turn-off path's first-stage output were both named n1 inside the
comparator, so with c1 high the 20 uA DAC sink hung on the path node; at code 15 n1 stayed near 1.2 V and drv
never fell on the slow ramp (comparator-only threshold run at code 15, tt 27 C).
Fix: the DAC's source nodes are nd0..nd3; the code-15 threshold run trips again.
