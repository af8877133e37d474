# Maprex benches: what each deck does

The decks in benches/ are plain ngspice decks with a one-line header; each figure is defined in the
specification (section 3, "Definitions") and the figures of the project's own rows in signoff/maprex.toml. Every
deck ends by printing `sim_us` (circuit time simulated) and `cpu_s` (tools/cpu_seconds.sh: the CPU time of its
ngspice process), from which tools/runs_table.py writes doc/runs.md.

## passive (passive.margin_mv)

The bridge alone with its high-side gates held off and its wells on VOUT (ga = gb = wa = wb = VOUT, act low), so
that only the drain-well body diodes and the cross-coupled NMOS rectify, at 3.8 V and 10 mA from a start near its
steady state; v(VOUT) is averaged over the final 1 us of 4 us. The detector alone (with its bias) is ramped slowly
on its own rail vr (0 to 3.3 V in 200 us, the carrier silenced) for its rising threshold: act crossing half of its
rising edge. margin_mv is the difference; vac_max is printed for R11.

## bias_start (bias_start.start_us, R12)

The bias block alone; each output sinks into a diode-connected PMOS from the rail through a 0 V probe, as its
consumer takes it. Operating values: .op of this circuit at 3.3 V DC, forced onto the running state by .nodeset.
Then the rail ramps from 0 to 3.3 V in 20 us from a zero state (uic) and is held to 60 us. start_us is the time
from the rail reaching 2.1 V (the detector's falling threshold) until every output stays within 10 % of its
operating value; 1000 if it is not there at the end.
