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

## The bench environment (benches/env.spice, benches/whole.spice, benches/probes.spice)

- carrier: between ac1 and ac2 a sine of peak {amp} at {fc} in series with L = {lcoil}, C = 1/((2 pi fc)^2 lcoil)
  and R = 2 pi fc lcoil / {qcoil}, so that the open-circuit peak across AC1-AC2 is {amp}. vic measures the coil
  current into AC1. 100 Mohm from ac2 to ground keeps the floating coil's DC level defined. coil_on = 0
  (alterparam) silences the carrier for a deck's slow detector ramp before its main transient.
- whole.spice instantiates the top as xdut and the coil as xcar, with the on-chip output, the 1 nH bond wire, the
  load capacitor and the load's 0 V probe; each deck adds its load resistor and presets.
- probes.spice saves only the nodes and currents that tools/measure.py names (SIGNALS, CONTROL_PROBES, GATE_FEEDS).

## Preset starts of the whole-circuit benches (review findings R18, R23, R24)

- regulation, eff, load_step: VOUT and VLOAD at 3.3 V; act high (active mode) and act18 low at t = 0, so that the
  trim logic is reset (codes 15) and released within a nanosecond; vcl at its operating point for the run's load
  (vcl_pre in the deck); the carrier at its zero crossing with both AC nodes low (doc/notes/start-tank-preset.md);
  each comparator's polarity latch preset (doc/notes/start-op-polarity-latch.md). The operating point is then
  solved with these nodes held, so bias, wells, gates, on-levels and latches start consistent; no uic.
- startup: VOUT preset to the detector's rising threshold + 20 mV (measured in the same deck), act and act18 low,
  the coil at rest.
- Every deck writes its presets beside its raw file as 'start VECTOR VALUE TOL T_NS' lines; tools/measure.py
  refuses a run that is off any of them (VOUT at 0 and 50 ns, vcl at 50 ns, both gates off at 0 ns).
- Simulated time, at the definitions' floors: regulation 3.2 us, eff 3.0 us, load_step 2.9 us (step at 0.4 us),
  startup 6 us.

## Block decks (benches/blocks/, run by hand with `ngspice -b` from a folder with a .spiceinit)

### bias_dc

bias_dc -- bias block at DC: output current against the port voltage (0.5 V .. vout) at vout = 3.3 V and
2.1 V, and the block's own current (core + start-up) and total with the outputs. Outputs ib_cb, ib_ea,
ib_det sink from PMOS diodes on the rail; ib_ca is swept by a source. Operating point forced by .nodeset.
Corner: edit the .lib section and .temp (tt 27, ss -40, ff 105).

### bias_startup

bias_startup -- bias block start-up from a zero state (row bias_start.start_us, spec section 3)
The rail ramps 0 -> 3.3 V in 20 us (uic, all nodes zero) and is held to 60 us. Each output sinks into a
diode-connected PMOS from the rail (as the consumers do), through a 0 V probe.
Operating values: .op of the same circuit at 3.3 V DC, forced onto the running state by .nodeset.
start_us = time from the rail reaching 2.1 V until every output stays within 10 % of its operating value;
1000 if never. Corner: edit the .lib section and .temp (tt 27, ss -40, ff 105).

### detector_ramp

detector_ramp -- detector on a slow triangle of vout (0 -> 3.3 -> 0 V in 200 us), with the bias block
supplying ib_det; all state from zero (uic). Prints the rising and falling thresholds, the highest act and
act18 below the rising threshold (zero-energy start), the detector's current, and act18 levels.
Corner: edit the .lib section, .temp and vddl_v (tt 27 1.80, ss -40 1.71, ff 105 1.89).

### erramp_ac

erramp_ac -- error amplifier alone (with the bias block supplying ib_ea): accuracy, gm, open-loop .ac,
current, slew of vcl, and the passive / low-rail states.
vout is both the supply and the sensed rail (as in the top level, through a 0 V probe for the current).
Figures: vmid = vout at which vcl crosses 1.3 V (mid-range: 0.6 V off .. 2.0 V full drive), vcl loaded by
1 pF; gm = short-circuit d i(vcl)/d vout at vcl = 1.3 V (gm_vs = gm/(4/11) at the divided sense);
.ac from vout to vcl at vout = vmid: DC gain, gain and phase at 100 kHz and 400 kHz; i_ea at vmid;
slew of vcl for a +-100 mV step of vout; vcl at vout = 2.1 V (en high) and with en low.
Corner: edit the .lib section and .temp (tt 27, ss -40, ff 105).

The first cut's comparator and bridge-driver decks were removed with the first-cut comparator and driver; the turn-off path is characterised by benches/turnoff.sp, a sign-off bench.
