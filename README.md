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
 | comparator A: AC1 vs VOUT -> driver A (supply wa, current limit from vcl)       |
 | comparator B: AC2 vs VOUT -> driver B (supply wb, current limit from vcl)       |
 | erramp: VOUT divider vs VREF, type-II compensation -> vcl                       |
 +------^ code_a/b (1.8 V) --------- pol_a/b, dl_a/b v ----------------------------+
 bias: ib_* to comparators, erramp, detector     detector: VOUT vs VREF -> act, act18
 trim logic (rtl/maprex_trim.sv, in d_cosim): code_a steps on dl_b falling, code_b on dl_a falling
```

## Results of the last sign-off run

RESULTS_TABLE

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
| `make layout lvs pex model long-efficiency-sweep long-corner-sweep` | not built yet; they stop with an error (see signoff/pending) |

An unknown bench or corner, or a missing or truncated raw file, stops with an error that names what exists.

Benches (benches/, plain ngspice decks; their figures are defined in the specification, section 3):
regulation, eff, load_step, loop, startup, passive, bias_start. Block decks used while designing are in
benches/blocks/ (they load the kit themselves and are run by hand with `ngspice -b`).

## Sign-off

The project needs the tested sign-off command `signoff` (on the machine's PATH; `signoff help`). It judges the
project: it runs the benches at the corners of the specification, with fixed-seed mismatch where a row asks for
it, and holds each figure to the locked limits (signoff/maprex.limits.toml, a copy of the specification's lock).
Its last line is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending with its reason; SIGNOFF FAIL or ERROR fails CI.

## Layout of the repository

analog/ (one block a file, the core and the top), rtl/ (trim logic and its d_cosim wrapper), benches/, tools/
(measure.py), tests/ (pytest; tests/cases/ is written by tests/gen_cases.py), signoff/, doc/ (review table,
design-review cases, notes of design failures), runs/ (records of long sweeps).
