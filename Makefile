# Maprex: daily work (specification, section 1). `make` runs the main job: the eff bench at the typical corner,
# which prints the efficiency, the reverse charge and the settled trim codes.

SHELL      := /bin/bash
PYTHON     := .venv/bin/python
SIGNOFF    := signoff
CONFIG     := signoff/maprex.toml
BENCHES    := regulation eff load_step startup coldstart passive bias_start turnoff stage loop
RAW_BENCHES := regulation eff load_step startup coldstart
CORNERS    := tt ss ff
BENCH      ?= eff
SAMPLES    ?= 0
CORNER     ?= tt
TEMP       ?= $(if $(filter tt,$(CORNER)),27,$(if $(filter ss,$(CORNER)),-40,$(if $(filter ff,$(CORNER)),105,)))
COSIM      := build/cosim/maprex_trim.so
RTL        := rtl/maprex_trim.sv rtl/maprex_trim_cosim.sv

.PHONY: all setup cosim sim measure test clean logic-reset logic-bench flow model long-efficiency-sweep long-corner-sweep layout lvs pex

all: setup cosim
	@$(MAKE) --no-print-directory sim BENCH=eff CORNER=tt
	@for raw in build/sim/tt_27_eff*.raw; do echo "== $$raw"; $(PYTHON) tools/measure.py "$$raw" | \
	  grep -E '^(eff_pct|rev_pct|code_a|code_b|settle_cycles) ='; done

# Python packages that tools/measure.py and the tests import, in a folder of the project.
setup: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The trim logic as a shared library for ngspice's d_cosim, through Verilator (`ngspice vlnggen`).
# --x-initial-edge: an input that starts low (act18 at power-up) counts as a falling edge, so reset takes hold
# at time zero as it does in silicon, where the reset is a level.
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module maprex_trim_cosim \
	  $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@# vlnggen names the library after a .v file; with .sv sources only it writes ".so"
	cd build/cosim && if [ -f .so ]; then mv .so maprex_trim.so; fi
	@test -f $@ || { echo "error: vlnggen made no library; see build/cosim/vlnggen.log"; exit 1; }

# make sim BENCH=... CORNER=... [TEMP=...] [AT=name=value] [SAMPLES=n]: one bench at one corner through signoff
# (mismatch samples only when SAMPLES is given), raw files
# copied to build/sim/{corner}_{temp}_{bench}.raw (a bench whose rows hold several conditions leaves one file
# for each, the conditions appended to the name).
sim: setup cosim
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) "; then \
	  echo "error: unknown bench '$(BENCH)'; the benches are: $(BENCHES)"; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	  echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2; fi
	@mkdir -p build/sim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/signoff/sim_$(CORNER)_$(TEMP)_$(BENCH) \
	  $(if $(TEMP),--at temp=$(TEMP)) $(if $(AT),--at $(AT))
	@n=0; for raw in $$(find build/signoff/sim_$(CORNER)_$(TEMP)_$(BENCH)/spec -name '$(BENCH).raw' | sort); do \
	  point=$$(basename $$(dirname $$raw) | sed -E 's/^$(CORNER)_?//; s/_?temp_[-0-9.]*//; s/_$$//'); \
	  dest=build/sim/$(CORNER)_$(TEMP)_$(BENCH)$${point:+_$$point}; \
	  cp $$raw $$dest.raw; cp $${raw%.raw}.txt $$dest.txt 2>/dev/null || true; echo "raw: $$dest.raw"; n=$$((n+1)); done; \
	  if [ $$n = 0 ] && echo " $(RAW_BENCHES) " | grep -q " $(BENCH) "; then \
	  echo "error: the bench wrote no raw file; see build/signoff/sim_$(CORNER)_$(TEMP)_$(BENCH)"; exit 1; fi

# make measure RAW=build/sim/tt_27_eff.raw
measure: setup
	@test -n "$(RAW)" || { echo "error: give RAW=path; raw files here: $$(ls build/sim/*.raw 2>/dev/null | tr '\n' ' ')"; exit 2; }
	@test -f "$(RAW)" || { echo "error: no raw file $(RAW); raw files here: $$(ls build/sim/*.raw 2>/dev/null | tr '\n' ' ')"; exit 2; }
	$(PYTHON) tools/measure.py $(RAW)

# What CI runs: the measurement tests, then sign-off on every configuration. Only SIGNOFF PASS is signed off;
# SIGNOFF OPEN means that all that failed is on signoff/pending.
test: setup cosim
	$(PYTHON) -m pytest -q tests
	@set -o pipefail; status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config -j $$(nproc) 2>&1 | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	$(PYTHON) tools/runs_table.py build/signoff/maprex "make test, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD 2>/dev/null)" build/runs.md || status=1; \
	exit $$status

# The trim logic's reset test in Icarus: prints unknown_outputs, the output bits still X or Z after reset.
logic-reset:
	@mkdir -p build/logic
	@iverilog -g2012 -Wall -Wno-timescale -o build/logic/trim_reset.vvp benches/logic/trim_reset_tb.sv rtl/maprex_trim.sv
	@vvp -n build/logic/trim_reset.vvp

# The trim logic's self-checking bench around the model: prints failures.
logic-bench: setup
	@$(PYTHON) tools/logic_bench.py

# The trim logic through the stock OpenROAD flow (sky130hd) in build/flow: violations, slack at the slow and fast
# Liberty with a 5 % derate, and the routed logic's current at 14 MHz.
flow:
	@python3 flow/flow.py

# The real-number model at one corner: its parameters from the block decks, its cold start and efficiency point,
# and the transistors' efficiency point beside it (the model bench; figures in build/signoff/model_CORNER).
model: setup cosim
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model_$(CORNER)

# The model's efficiency against load, amplitude and held code at 6 and 14 MHz and every corner, its parameters from
# the model bench at that corner; recorded in runs/long-efficiency-sweep/ (points that did not settle too).
long-efficiency-sweep: setup cosim
	$(PYTHON) tools/efficiency_sweep.py

# Every transistor bench at ss 105 C and ff -40 C (the other ends of the temperature range), recorded in
# runs/long-corner-sweep/ with the rows missed.
long-corner-sweep: setup cosim
	$(PYTHON) tools/corner_sweep.py

layout lvs pex:
	@echo "error: '$@' is not built yet (see signoff/pending: the core's layout)"; exit 2

clean:
	rm -rf build tests/cases/*.raw tests/cases/expected.txt
