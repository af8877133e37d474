# Turn-off path "sep": the input current limit delays the turn-off by 1-2 ns (open)

Cause: the input current is limited by the NMOS cascode under M1 (gate from a 1/16 replica). While on, AC_x lies
0.1-1.5 V above VOUT, the limit is reached and M1's drain rises ~1.5 V toward its source; at turn-off that node
(~60 fF) must fall back before the mirror sees the current drop: the comparator reached drv 2.8-3.2 ns after the
threshold crossing (comparator-only runs at 100 and 20 mV/ns, tt 27 C).
Tried: no cascode, and a PMOS shunt from M1's source to VOUT enabled while on. It conducts backwards (VOUT into
M1's source) once AC_x is within ~0.1 V of VOUT, i.e. in the decision band: threshold moved ~-200 mV. Dropped.
Open: a limit that leaves M1's drain in place (smaller excess over the trip, or a limit that steers the excess).
