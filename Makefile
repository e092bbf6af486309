SHELL := /bin/bash
# leifilt: generators, the main job, the tests.  Run from the project's root.
#   make main    the whole circuit at typical (func bench, the drawn leaves extracted): figures, progress lines,
#                and a PNG of VOUT under build/
#   make test    what CI runs: pytest, generator checks, the sequencer's benches, the drawn blocks,
#                then `signoff run` on each configuration in signoff/
#   make netlists    regenerate the constants' outputs, ip/lf_core.spice, benches/presets.inc, states.inc, stim_*.inc, ip/lf_seq.spice
#   make seq-rtl seq-gl    the sequencer's Icarus bench on the RTL and on the gate netlist
#   make layout  the drawn blocks, build/gds/<block>.gds (every layout/lf_*.py)
#   make crossings, make sleep-r13    runs made once, outside CI (doc/crossings.md)
#   make bufwake    the buffer's wake alone at the corners (doc/notes_wake.md), outside CI
#   make check-sizes    every drawn leaf's device sizes against its schematic, exactly, outside CI

PYTHON ?= python3
# signoff runs at most this many simulations at once: on this 8-vCPU machine eight ngspice runs side
# by side took 15-25 % more CPU each than four (dcerr 304 s against 264 s alone at tt), which put CI
# past its 200 CPU minutes (200.8 in the run of commit cb55a58)
SIGNOFF_JOBS ?= 4
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: main test deps tools layout pytest check-generated signoff netlists seq-rtl seq-gl

# Python packages first (installed if missing), then the tools this machine must have
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db"

tools:
	@for t in ngspice signoff iverilog vvp yosys klayout openroad; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@f=$${FLOW_HOME:-/opt/orfs/flow}; [ -f "$$f/Makefile" ] && [ -d "$$f/platforms/ihp-sg13g2" ] || { echo "FLOW_HOME ($$f) holds no OpenROAD flow with ihp-sg13g2"; exit 1; }
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

main: deps tools layout
	mkdir -p build
	$(PYTHON) -m leifilt.docs.progress signoff sim signoff/leifilt.toml func --corner tt
	$(PYTHON) -m leifilt.docs.plot_vout build/signoff/leifilt.sim.func/spec/func/tt/func_rec.txt build/vout_func_tt.png

test: deps tools pytest check-generated seq-rtl seq-gl seq-cosim layout signoff

# the drawn blocks: each layout/lf_*.py writes build/gds/<block>.gds (no GDS is committed), through
# layout/draw.sh (the kit's PCells, the project's package, a temporary folder of its own)
LAYOUTS := $(wildcard layout/lf_*.py)
layout:
	mkdir -p build/gds
	@set -e; for s in $(LAYOUTS); do b=$$(basename $$s .py); echo "bash layout/draw.sh $$b"; PDK_ROOT=$(PDK_ROOT) bash layout/draw.sh $$b; done

pytest: deps
	$(PYTHON) -m pytest -q tests

check-generated:
	$(PYTHON) -m leifilt.gen.constants --check
	$(PYTHON) -m leifilt.gen.core --check
	$(PYTHON) -m leifilt.gen.presets --check
	$(PYTHON) -m leifilt.gen.stimuli --check
	$(PYTHON) -m leifilt.gen.drv_bench --check
	$(PYTHON) -m leifilt.gen.curves --check

# signoff exits non-zero on SIGNOFF FAIL or ERROR; OPEN (everything failing is pending) exits 0.
signoff:
	@mkdir -p build
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c 2>&1 | tee build/$$(basename $$c .toml).signoff.txt; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/$$(basename $$c .toml).signoff.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff ended: $$last"; exit 1;; esac; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "== signoff/pending (open items)"; cat signoff/pending

netlists:
	$(PYTHON) -m leifilt.gen.constants
	$(PYTHON) -m leifilt.gen.core
	$(PYTHON) -m leifilt.gen.presets
	$(PYTHON) -m leifilt.gen.stimuli
	$(PYTHON) -m leifilt.gen.seq

seq-rtl:
	mkdir -p build/lf_seq
	iverilog -g2012 -I rtl -o build/lf_seq/tb_rtl.vvp rtl/lf_seq.sv rtl/tb_lf_seq.sv
	vvp -n build/lf_seq/tb_rtl.vvp

# the gate netlist checked against ip/lf_seq.spice (fails if stale), then the same bench on it
seq-gl: seq-check
	iverilog -g2012 -I rtl -o build/lf_seq/tb_gl.vvp rtl/tb_lf_seq.sv build/lf_seq/lf_seq_gl.v \
	    $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
	vvp -n build/lf_seq/tb_gl.vvp

# the gate netlist in Icarus for ngspice's d_cosim (the sleep bench): build/lf_seq/lf_seq_cosim
.PHONY: seq-cosim
seq-cosim: seq-check
	iverilog -g2012 -o build/lf_seq/lf_seq_cosim -s lf_seq_cosim rtl/lf_seq_cosim.sv build/lf_seq/lf_seq_gl.v \
	    $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v

.PHONY: seq-check
seq-check:
	$(PYTHON) -m leifilt.gen.seq --check

# crossings: each block's shortest bench at the corner crossings (crossings/crossings.toml), two runs
# at a time; writes doc/crossings.md.  Run once, outside CI.  One case by name:
#   make crossings ONLY="dcerr:ss_hot_hi"
# design review R13 once, outside CI: the sleep bench with CLK resumed 0.9 T late against PWM
.PHONY: sleep-r13
sleep-r13: deps seq-cosim layout
	mkdir -p build/r13
	sed -e 's#benches/stim_sleep.inc#benches/stim_sleep_r13.inc#' -e 's/^.param clk_late = 0$$/.param clk_late = 0.9/' \
	    benches/sleep.sp > build/r13/sleep_r13.sp
	grep -q 'clk_late = 0.9' build/r13/sleep_r13.sp && grep -q stim_sleep_r13 build/r13/sleep_r13.sp
	signoff sim crossings/crossings.toml sleep_r13 --corner tt --samples 0

# drawn against schematic sizes, exactly (design review DL3): every drawn leaf's extraction against its
# schematic, by device model, width and length (leifilt/layout/sizes.py).  Outside CI.
DRAWN := lf_bias lf_ota lf_clkgen lf_lvlshift lf_pwmdrv lf_core
.PHONY: check-sizes
check-sizes: layout
	signoff extract signoff/leifilt.toml $(DRAWN)
	$(PYTHON) -m leifilt.layout.sizes $(DRAWN)

# the buffer's wake alone (benches/bufwake.sp, doc/notes_wake.md): three corners at 85 C and two
# duties, and ss_cold at -40 C; about 1 s of CPU each.  Run outside CI.
.PHONY: bufwake
bufwake:
	@set -e; for c in tt ss_cold ff_hot; do for d in 0.125 0.5; do \
	  signoff sim crossings/crossings.toml bufwake --corner $$c --at temp=85 --at dinp=$$d --samples 0 -j 1 --out build/bufwake/$$c.$$d | head -1; \
	done; done; signoff sim crossings/crossings.toml bufwake --corner ss_cold --at temp=-40 --samples 0 -j 1 --out build/bufwake/ss_cold.cold | head -1

.PHONY: crossings
crossings:
	$(PYTHON) -m leifilt.docs.crossings --jobs $(or $(JOBS),2) $(if $(ONLY),--only $(ONLY))

# the sequencer through the kit's stock OpenROAD flow (build/flow/orfs), its reset test and its bench
# around the filter model: the command benches flow, seq_reset and seq, outside signoff
.PHONY: flow seq-reset seq-bench
flow:
	bash flow/run.sh

seq-reset:
	bash benches/seq_reset.sh

seq-bench:
	bash benches/seq_bench.sh

# ---- datasheet (doc/datasheet.md) ---------------------------------------------------------------
# make datasheet RUN="label of the run"    the electrical characteristics table from the named run's
#   values.csv (VALUES), and the step, DC-error and wake curves from its records (FUNC_REC at tt,
#   SLEEP_REC at tt, 85 C); by default the files a `make test` in this clone leaves in build/.
# make curves    once, outside CI (curves/curves.toml): the frequency-response decks on the extracted
#   core at tt (38 CPU minutes in the run of the datasheet, two runs at a time), the buffer's noise at the three corners,
#   and doc/freq_response.png
VALUES ?= build/signoff/leifilt/spec/values.csv build/signoff/lf_core/spec/values.csv
FUNC_REC ?= build/signoff/leifilt/spec/func/tt/func_rec.txt
SLEEP_REC ?= build/signoff/leifilt/spec/sleep/tt_temp_85/sleep_rec.txt
CURVE_BENCHES := curve_f250 curve_f500 curve_f1000 curve_f2000

.PHONY: datasheet curves
# RUN reaches the shell as an environment variable ("$$RUN"), so quotes or backquotes in the label
# are text, never commands
datasheet: export RUN := $(RUN)
datasheet: deps
	@[ -n "$$RUN" ] || { echo 'name the run: make datasheet RUN="..."'; exit 1; }
	$(PYTHON) -m leifilt.docs.datasheet "$$RUN" $(VALUES)
	$(PYTHON) -m leifilt.docs.plot_curves step $(FUNC_REC) 3.3 "$$RUN" doc/step_response.png
	$(PYTHON) -m leifilt.docs.plot_curves dcerr $(firstword $(VALUES)) "$$RUN" doc/dc_error.png
	$(PYTHON) -m leifilt.docs.plot_curves wake $(SLEEP_REC) "$$RUN" doc/wake.png

curves: deps tools layout
	mkdir -p build/curves
	$(PYTHON) -m leifilt.gen.curves --check
	printf '%s\n' $(CURVE_BENCHES) | xargs -P 2 -I{} signoff sim curves/curves.toml {} --corner tt --samples 0 -j 1
	set -e; for c in tt ss_cold ff_hot; do \
	  signoff sim curves/curves.toml noise --corner $$c --samples 0 -j 1; \
	  cp build/signoff/curves.sim.noise/spec/noise/$$c/post.log build/curves/noise_$$c.txt; done
	$(PYTHON) -m leifilt.docs.plot_curves freq build/signoff "make curves (curves/curves.toml at tt)" doc/freq_response.png
