SHELL := /bin/bash
# leifilt: generators, the main job, the tests.  Run from the project's root.
#   make main    the whole circuit at typical (func bench, extracted core): figures, progress lines,
#                and a PNG of VOUT under build/
#   make test    what CI runs: pytest, generator checks, the sequencer's benches, the drawn core,
#                then `signoff run` on each configuration in signoff/
#   make netlists    regenerate ip/lf_core.spice, benches/presets.inc, benches/stim_*.inc, ip/lf_seq.spice
#   make seq-rtl seq-gl    the sequencer's Icarus bench on the RTL and on the gate netlist
#   make layout  the drawn core, build/gds/lf_core.gds
#   make crossings, make sleep-r13    runs made once, outside CI (doc/crossings.md)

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
	@for t in ngspice signoff iverilog vvp yosys klayout; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

main: deps tools layout
	mkdir -p build
	$(PYTHON) design/progress.py signoff sim signoff/leifilt.toml func --corner tt
	$(PYTHON) design/plot_vout.py build/signoff/leifilt.sim.func/spec/func/tt/func_rec.txt build/vout_func_tt.png

test: deps tools pytest check-generated seq-rtl seq-gl seq-cosim layout signoff

# the drawn core (build/gds/lf_core.gds; no GDS is committed)
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lf_core.py

pytest:
	$(PYTHON) -m pytest -q tests

check-generated:
	$(PYTHON) design/gen_core.py --check
	$(PYTHON) design/gen_presets.py --check
	$(PYTHON) design/gen_stimuli.py --check
	$(PYTHON) design/gen_drv_bench.py --check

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
	$(PYTHON) design/gen_core.py
	$(PYTHON) design/gen_presets.py
	$(PYTHON) design/gen_stimuli.py
	$(PYTHON) design/gen_seq.py

seq-rtl:
	mkdir -p build/lf_seq
	iverilog -g2012 -o build/lf_seq/tb_rtl.vvp rtl/lf_seq.sv rtl/tb_lf_seq.sv
	vvp -n build/lf_seq/tb_rtl.vvp

# the gate netlist checked against ip/lf_seq.spice (fails if stale), then the same bench on it
seq-gl: seq-check
	iverilog -g2012 -o build/lf_seq/tb_gl.vvp rtl/tb_lf_seq.sv build/lf_seq/lf_seq_gl.v \
	    $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
	vvp -n build/lf_seq/tb_gl.vvp

# the gate netlist in Icarus for ngspice's d_cosim (the sleep bench): build/lf_seq/lf_seq_cosim
.PHONY: seq-cosim
seq-cosim: seq-check
	iverilog -g2012 -o build/lf_seq/lf_seq_cosim -s lf_seq_cosim rtl/lf_seq_cosim.sv build/lf_seq/lf_seq_gl.v \
	    $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v

.PHONY: seq-check
seq-check:
	$(PYTHON) design/gen_seq.py --check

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

.PHONY: crossings
crossings:
	$(PYTHON) design/crossings.py --jobs $(or $(JOBS),2) $(if $(ONLY),--only $(ONLY))
