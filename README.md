# Maprex

Maprex is a regulating active rectifier on SKY130 for a sealed mesh-network node charged through a coil. It holds
a 3.3 V rail within 3 % from a 6 to 14 MHz carrier with no LDO after it: linear regulation is merged into the
high-side switches, whose gate drive is a current limit set by an error amplifier, and each switch's turn-off is
trimmed once a carrier cycle by logic clocked by the carrier. Every analog block uses g5v0d10v5 devices, since
the coil swings to 5 V; turn-off timing is trimmed by logic, since 5 V comparators are slow against a 70 ns
period.

```
 coil: amp*sin --L--C--R-- AC1 / AC2                         VOUT --1 nH-- VLOAD: 100 nF || R
 +----------------------------- bridge ------------------------------+
 | MP_A, MP_B high side; wells wa/wb: VOUT (passive) or max(AC,VOUT) |---- VOUT (+ 1 nF on-chip decap)
 | MN_A (gate AC2), MN_B (gate AC1) cross-coupled low side           |
 +-----^ ga -------------------------^ gb ---------------------------+
 +------------------------------ core (to be drawn) ------------------------------+
 | comparator A: AC1 vs VOUT -> driver A (pull-up to wa, on-level vgl_a)           |
 | comparator B: AC2 vs VOUT -> driver B (pull-up to wb, on-level vgl_b)           |
 | on-level A/B: replica of the switch on its own well, current limit from vcl     |
 | erramp: VOUT divider vs soft-started target, type-II compensation -> vcl        |
 +------^ code_a/b (1.8 V) --------- pol_a/b, dl_a/b v ----------------------------+
 bias: ib_* to comparators, erramp, detector     detector: VOUT vs VREF -> act, act18
 trim logic (rtl/maprex_trim.sv, in d_cosim): code_a steps on dl_b falling, code_b on dl_a falling
```

## State of the design (revised turn-off path, typical corner and the locked corners)

Every block exists as transistors (analog/), the trim logic runs in d_cosim, and every transistor row has its bench;
each whole-circuit run completes and starts from presets whose start is checked (vcl and VOUT at the operating point
of its corner and condition, benches/presets.spice); at 5.0 V, 20 mA five runs fail that check. What works and what does not yet, from the sign-off run named
below the next heading (figures at tt unless stated):

- Turn-off path: a current-mode decision stage (an inverter reading the common-gate pair's drain with a source
  follower back onto it, after Traff; the input pair, the lead and the code DAC as before) meets every turn-off row
  at tt, ss and ff on the turnoff bench: 0.86 / 1.00 ns at 100 / 20 mV/ns on the triode on-level and 0.46 / 1.35 ns
  on the saturated one at tt, one decision a cycle, code 0 within 3.2 mV, 11-13 mV LSB, 120-128 uA a comparator.
  Open: turn-on lag 1.50 ns at tt (1.0), and with the bias input open the switch turns on at ss -40 C on the 20 mV/ns
  saturated ramp. Two topologies were tried side by side (doc/notes/comparator-turnoff-attempts.md).
- At 3.8 V, 14 MHz, 20 mA the trim now works: codes settle at 9 / 9 (tt) and 6 / 6 (ff) within 17 cycles; ss still
  sits at 15. Efficiency 85.0 % (83.8-88.4 % over the corners), reverse charge 3.2 % (2.5-3.6 %). The trim and
  reverse-charge rows are held at 20 mA; at 0.5 mA (3.8 V, 14 MHz) the codes rest on their upper end stop and the
  reverse charge is above 5 % at tt, ss and ff, and at ff -40 C (20 mA) both codes settle at 0 with the reverse
  charge above 5 %: no row holds these, and both are open (signoff/pending: trim_range, reverse_charge).
- At 5.0 V, 20 mA the whole circuit got worse with the new comparator: the loop settles at a higher vcl, the
  saturated switch's current collapses as AC rises and AC flies to ~9-10 V; tt 5.0 V efficiency 64.5 % with 66 %
  reverse charge, and several 5.0 V runs leave their presets within 50 ns (start check)
  (doc/notes/current-mode-5v-whole-circuit.md).
- Regulation: 18 of 24 conditions hold VLOAD at 3.292-3.310 V (every 0.5 mA point); ff 3.8 V, 20 mA, 6 MHz ends
  before a window (the codes now trim and settle at 2.2-2.7 us; the runs at 3.8 V, 20 mA are 4.2-5.0 us long), and
  five 5.0 V, 20 mA runs are refused at their start. Control current 254-366 uA at tt. Phase margin 58-98 deg at 22
  of 24 points (none at tt and ff 5.0 V, 14 MHz, 20 mA). Load step open at 9 of 12 conditions (105-229 mV).
- Start-up: from zero stored energy (coldstart bench, every analog block on transistors, 3.8 V, 10 mA) the output
  reaches 3.2 V within 15.8-35.6 us at both carriers and every corner, with no mode change after act first rises;
  on the startup bench the hand-over completes within 0.15-0.27 us at 3.8 V with no mode change at any corner. At
  5.0 V the ss 14 MHz startup run stops ~0.8 us after the release ('timestep too small') and the others end below
  the window, so the 5.0 V climb rows are not measured; AC peaks rose with the deeper gate at low VOUT (R11).
- CI: 549.5 CPU-minutes of ngspice against 100, 77.2 CPU-s per simulated microsecond in active operation
  (doc/runs.md), wall time 5194 s on 8 cores. The same decks took 211.1 CPU-minutes and 2103 s in the run on
  7c92602, with every value the same, so the machine ran ~2.6x slower this time; the cold start's six runs took 78
  of the 549.5, and the model bench with the DAC fault's rerun of it 33. The flow (~100 CPU-s in OpenROAD) and the
  model's and logic's Icarus runs are not in that count.
- Model and logic: the real-number model (model/, doc/model.md) takes every block parameter from block decks at the
  run's corner. At tt, ss and ff it starts from zero stored energy to 3.2 V in 10.7, 12.5 and 8.8 us and agrees with
  the transistors' efficiency at 14 MHz, 20 mA, 3.8 V within 1.02, 1.69 and 1.01 points (sign-off run named below). It cold-starts faster than the transistors (15.8-35.6 us), since it has
  no bias start-up or detector delay, and settles its codes lower (3 against 9 at tt). The trim logic passes its
  self-checking bench around the model (4 cases, 0 failures), its Icarus reset test (no unknown output) and the stock
  OpenROAD flow on sky130hd: routed with no violation, worst slack 0.148 ns (hold, fast Liberty, 5 % derate), 16.1 uA
  at 14 MHz (`signoff sim signoff/maprex.toml flow`). Planted faults: a code that wraps at its end stop
  (logic bench), code_a's asynchronous reset dropped (reset test), and the DAC's MSB mirror at half its fingers
  (the model's advance at code 15, 134 against 175 mV at tt).
- Long sweeps (make targets, recorded in runs/): the model's efficiency against load, amplitude and held code at
  every corner (16 of 180 points do not settle within 40 us, all at 14 MHz), and every transistor bench at ss 105 C
  and ff -40 C. At ff -40 C most preset whole-circuit runs lose their operating point (VOUT at 0 V at t = 0: regulation
  at 4 of 8 conditions, eff, load_step), so most whole-circuit rows have no value there; at ss 105 C the misses are those open at the locked corners.
- The datasheet (doc/datasheet.md) gives every row's least, typical and greatest value from the sign-off run named
  below. Everything open is in signoff/pending with its best figure; the review table is doc/design_review.rst.

## Results of the last sign-off run

<!-- results: generated by tools/readme_table.py from the sign-off run named below; do not edit -->
Run: d=$(mktemp -d); git clone -q . $d/main; cp -r ../shared $d/shared; cd $d/main; HOME=$(mktemp -d) bash .ci/run (make test: pytest, then signoff run signoff/maprex.toml -j 8) on commit 6ce4dca, 2026-12-22 05:30-06:56 UTC, CI wall time 5194 s. Verdict: `SIGNOFF OPEN maprex (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output in steady state, lowest point over the window | at least 3.201 |  | V |  |  |  | not measured |
| Output in steady state, highest point over the window | at most 3.399 |  | V |  |  |  | not measured |
| Efficiency at 20 mA, 3.8 V, 14 MHz | at least 60 | 83.845 | % | ff amp=3.8 fc=14000000.0 iload=0.02 | 83.845 | 88.413 | met on the schematic |
| Efficiency at 20 mA, 3.8 V, 14 MHz, typical (stretch) | at least 75 | 84.955 | % | tt amp=3.8 fc=14000000.0 iload=0.02 | 84.955 | 84.955 | met on the schematic (stretch) |
| Reverse charge per cycle over forward charge, after trim, 14 MHz, at 20 mA | at most 5 |  | % |  |  |  | not measured |
| Reverse charge per cycle over forward charge (stretch), at 20 mA | at most 2 |  | % |  |  |  | not measured (stretch) |
| Carrier cycles from reset until both codes have settled, at 20 mA | at most 32 |  | cycles |  |  |  | not measured |
| Distance of each settled code from its end stops (0 and 15), at 20 mA | at least 1 |  | codes |  |  |  | not measured |
| Distance of each settled code from its end stops, every mismatch sample, at 20 mA | at least 1 |  | codes |  |  |  | not measured |
| Droop after a 1 to 20 mA step in 10 ns | at most 100 | 228.76 | mV | ff amp=3.8 fc=6000000.0 | 42.572 | 228.76 | missed on the schematic |
| Time after the step until the output is back within 3.3 V +-3 % for good | at most 2 | 2.5002 | us | tt amp=3.8 fc=14000000.0 | 0 | 2.5002 | missed on the schematic |
| Phase margin from .ac, power stage as its averaged transconductance from transient | at least 45 |  | deg |  |  |  | not measured |
| Output preset just above the rising threshold at 10 mA: time to active mode | at most 2 | 0.26973 | us | ss amp=3.8 fc=6000000.0 iload=0.01 | 0.15316 | 0.26973 | met on the schematic |
| Mode changes after the first hand-over, at 10 mA | at most 0 | 0 | toggles | tt amp=3.8 fc=6000000.0 iload=0.01 | 0 | 0 | met on the schematic |
| Body-diode output at 3.8 V and 10 mA, less the detector's rising threshold | at least 0 | 481.25 | mV | tt amp=3.8 fc=14000000.0 iload=0.01 | 481.25 | 530.09 | met on the schematic |
| Bias within 10 % of its operating current after a slow rail ramp from zero | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| Current of bias, comparators, error amplifier and detector, 14 MHz, 0.5 mA | at most 450 | 357.55 | uA | tt amp=5.0 fc=14000000.0 iload=0.0005 | 294.2 | 357.55 | met on the schematic |
| Current of the routed logic at 14 MHz, from its simulated activity | no limit | 16.077 | uA | tt | 16.077 | 16.077 | measured (stretch) |
| Model: zero stored energy to 3.2 V at 10 mA and 3.8 V | at most 40 | 12.452 | us | ss | 8.808 | 12.452 | met on the schematic |
| Model against transistors: efficiency at 14 MHz, 20 mA, 3.8 V | at most 3 | 1.685 | points | ss | 1.008 | 1.685 | met on the schematic |
| Self-checking bench of the logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Icarus reset test: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routed logic: DRC and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Setup slack at the slow corner, 5 % derate | at least 0 | 17.283 | ns | tt | 17.283 | 17.283 | met |
| Hold slack at the slow corner, 5 % derate | at least 0 | 0.5646 | ns | tt | 0.5646 | 0.5646 | met |
| Setup slack at the fast corner, 5 % derate | at least 0 | 19.647 | ns | tt | 19.647 | 19.647 | met |
| Hold slack at the fast corner, 5 % derate | at least 0 | 0.1483 | ns | tt | 0.1483 | 0.1483 | met |
| Turn-off path: threshold crossing at 100 mV/ns to the gate at w - \|Vtp\|, triode on-level | at most 1.5 | 0.85842 | ns | tt | 0.85842 | 0.85842 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, triode on-level | at most 2 | 1.084 | ns | ff | 0.65076 | 1.084 | met on the schematic |
| Turn-off path at 20 mV/ns, triode on-level | at most 1.5 | 0.99792 | ns | tt | 0.99792 | 0.99792 | met on the schematic |
| Turn-off path at 100 mV/ns, saturated on-level (5.0 V, w above VOUT) | at most 1.5 | 0.45929 | ns | tt | 0.45929 | 0.45929 | met on the schematic |
| Turn-off path at 20 mV/ns, saturated on-level | at most 1.5 | 1.3525 | ns | tt | 1.3525 | 1.3525 | met on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, triode on-level | at most 2 | 1.216 | ns | ff | 0.99969 | 1.216 | met on the schematic |
| Turn-off path at ss and ff, 100 mV/ns, saturated on-level | at most 2 | 0.90437 | ns | ff | -0.241 | 0.90437 | met on the schematic |
| Turn-off path at ss and ff, 20 mV/ns, saturated on-level | at most 2 | 1.6955 | ns | ff | 0.644 | 1.6955 | met on the schematic |
| Turn-on lag: AC_x crossing VOUT at ~1 V/ns to the switch on | at most 1 | 1.5001 | ns | tt | 1.5001 | 1.5001 | missed on the schematic |
| Turn-on lag at ss and ff | at most 2 | 1.7762 | ns | ff | 1.2343 | 1.7762 | met on the schematic |
| Turn-off threshold at code 0 above VOUT (no fixed advance, R15) | at least -10, at most 10 | 3.184 | mV | ss | 0.913 | 3.184 | met on the schematic |
| Turn-off threshold at code 15 above VOUT (range, R15) | at least 150 | 164.1 | mV | ff | 164.1 | 184.29 | met on the schematic |
| Largest step of the turn-off threshold per code (R15) | at most 15 | 12.753 | mV | ss | 11.394 | 12.753 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, fewest (R6) | at least 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| dl pulses per carrier cycle at codes 0, 8 and 15, most (R6) | at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| Mean current of one comparator at 14 MHz, the worse of 3.8 and 5.0 V (architecture, section 3) | at most 150 | 128.36 | uA | tt | 120.41 | 128.36 | met on the schematic |
| Largest switch gate drive (w - g) with the comparator's bias input open, on the 100 mV/ns triode and 20 mV/ns saturated ramps: the switch stays off | at most 0.2 | 1.3694 | V | ss | 0.018932 | 1.3694 | missed on the schematic |
| Power stage's mean output current at the bottom of vcl, VOUT held at 3.3 V (R19) | at most 0.2 | -0.18844 | mA | tt amp=5.0 fc=6000000.0 | -0.54927 | -0.18844 | met on the schematic |
| Power stage's mean output current at the top of vcl, VOUT held at 3.3 V (R19) | at least 25 | 29.775 | mA | tt amp=3.8 fc=14000000.0 | 29.775 | 48.611 | met on the schematic |
| Hand-over at 5.0 V: largest switch current of the climb over the regulated peak (R16, R22), at 10 mA | at most 2 |  | x |  |  |  | not measured |
| Hand-over at 5.0 V: highest output after act rises, inside the regulation window (R22), at 10 mA | at most 3.399 |  | V |  |  |  | not measured |
| Start from zero stored energy on transistors at 3.8 V, 10 mA: time to 3.2 V (1000: not by 40 us) | at most 40 | 35.556 | us | ss amp=3.8 fc=6000000.0 iload=0.01 | 15.811 | 35.556 | met on the schematic |
| Start from zero stored energy on transistors: mode changes after act first rises, until 3.2 V, at 10 mA | at most 0 | 0 | toggles | tt amp=3.8 fc=6000000.0 iload=0.01 | 0 | 0 | met on the schematic |
| Model: turn-off advance at code 15 from the extracted offset and advance per code (R15) | at least 150 | 164.1 | mV | ff | 164.1 | 184.29 | met on the schematic |
<!-- end of results -->

## Set-up

Two commands, from a clone:

    make            # main job: builds the trim logic, runs the eff bench at tt, prints efficiency, reverse charge, codes
    make test       # what CI runs: the measurement tests (pytest), then `signoff run` on each signoff/*.toml

`make setup` puts the Python packages that tools/measure.py imports (numpy, spicelib, pytest; requirements.txt)
into .venv/. `make cosim` builds the trim logic into build/cosim/maprex_trim.so with Verilator through
`ngspice vlnggen`. `.ci/run` does all of this from an empty HOME and prints signoff/pending.

## Make targets

| target | does |
|---|---|
| `make` | the main job: `make sim BENCH=eff CORNER=tt`, then its efficiency, reverse charge and settled codes |
| `make sim BENCH=... CORNER=... [TEMP=...] [AT=name=value]` | one bench at one corner through `signoff sim`; raw files in build/sim/{corner}_{temp}_{bench}.raw (with the conditions appended where the bench's rows hold several) |
| `make measure RAW=...` | tools/measure.py on any raw file of a whole-circuit bench |
| `make test` | pytest on tests/, then `signoff run` on each configuration in signoff/ |
| `make cosim`, `make setup`, `make clean` | the trim logic for d_cosim; the Python packages; remove build products |
| `make model [CORNER=...]` | the model bench at one corner: parameters from the block decks, the model's cold start and efficiency, the transistors' efficiency point |
| `make logic-bench`, `make logic-reset`, `make flow` | the trim logic's bench around the model, its Icarus reset test, its run through the stock OpenROAD flow (sky130hd) |
| `make long-efficiency-sweep` | the model's efficiency against load, amplitude and held code at 6 and 14 MHz and every corner, recorded in runs/long-efficiency-sweep/ |
| `make long-corner-sweep` | every transistor bench at ss 105 C and ff -40 C, recorded in runs/long-corner-sweep/ |
| `make layout lvs pex` | not built yet; they stop with an error (see signoff/pending) |

An unknown bench or corner, or a missing or truncated raw file, stops with an error that names what exists.

Benches (benches/, plain ngspice decks; their figures are defined in the specification, section 3, and the
project's own rows in signoff/maprex.toml): regulation, eff, load_step, loop, startup, passive, bias_start, and the
project's turnoff (the comparator, driver and switch on a ramp), stage (the power stage's current at the two ends
of vcl) and coldstart (the whole circuit from zero stored energy until VLOAD reaches 3.2 V). The model bench is a
command, tools/model_bench.py: at each corner it extracts the real-number model's parameters from the block decks in
benches/model/ (model/extract.py), runs the model's cold start and efficiency point, and compares that efficiency with
the eff deck's on transistors. doc/benches.md says what each deck does and how the whole-circuit benches are preset; doc/blocks.md how
each block works. Block decks used while designing are in benches/blocks/ (they load the kit themselves and are run
by hand with `ngspice -b`). doc/runs.md gives the runs, simulated microseconds and CPU seconds of each bench in the
last sign-off run (tools/runs_table.py; `make test` writes build/runs.md for its own run).

## Sign-off

The project needs the tested sign-off command `signoff` (on the machine's PATH; `signoff help`). It judges the
project: it runs the benches at the corners of the specification, with fixed-seed mismatch where a row asks for
it, and holds each figure to the locked limits (signoff/maprex.limits.toml, a copy of the specification's lock).
Its last line is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending with its reason; SIGNOFF FAIL or ERROR fails CI.

## Layout of the repository

analog/ (one block a file, the core and the top), rtl/ (trim logic and its d_cosim wrapper), benches/ (benches/model/:
the model's block decks), model/ (the real-number model and its parameter extraction), tools/ (measure.py,
model_bench.py, runs_table.py, readme_table.py, cpu_seconds.sh), tests/ (pytest; tests/cases/ is written by
tests/gen_cases.py; tests/faults/ the planted faults), signoff/, doc/ (design_review.rst, the one review table;
blocks.md, benches.md; notes/ of design failures; runs.md), runs/ (records of long sweeps).
