# Turn-off comparator (lean): a second dl pulse right after turn-off, and a wrong polarity at code 15

Cause 1: with the DAC switched off only by qd, the polarity window compared AC_x with VOUT + advance: early
turn-offs at code 15 read as late on the block deck's 14 MHz waveform. Cause 2: once the DAC was also switched by the
enable, it turned off as soon as the enable fell, while the lock x (0.42/0.84 um gate driving the path NOR) was still
rising: d1 re-tripped on AC_x > VOUT and drv pulsed again (two dl pulses at code 8, tt). Cause 3: on the turn-on ring
the gain node dipped back through MR's trip. Fix: DAC enabled by ens and qd; lock gate 1/3 um; n1 held low from
turn-on until qd (hard blanking). Bench: turn-off block deck, 14 MHz AC_x at codes 0, 8, 15 (dl pulses, pol).
