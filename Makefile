SHELL := /bin/bash
# leifilt: generators, the main job, the tests.  Run from the project's root.
#   make main    the whole circuit at typical (func bench): figures, and a PNG of VOUT under build/
#   make test    what CI runs: pytest, generator checks, then `signoff run` on each configuration
#   make netlists    regenerate ip/lf_core.spice, benches/presets.inc, benches/stim_*.inc, ip/lf_seq.spice
#   make seq-rtl seq-gl    the sequencer's Icarus bench on the RTL and on the gate netlist

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: main test pytest check-generated signoff netlists seq-rtl seq-gl

main:
	signoff sim signoff/leifilt.toml func --corner tt
	PYTHONPATH=design $(PYTHON) design/plot_vout.py build/signoff/leifilt.sim.func/spec/func/tt/func_rec.txt build/vout_func_tt.png

test: pytest check-generated signoff

pytest:
	$(PYTHON) -m pytest -q tests

check-generated:
	$(PYTHON) design/gen_core.py --check
	$(PYTHON) design/gen_presets.py --check
	$(PYTHON) design/gen_stimuli.py --check

# signoff exits non-zero on SIGNOFF FAIL or ERROR; OPEN (everything failing is pending) exits 0.
signoff:
	@mkdir -p build
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/$$(basename $$c .toml).signoff.txt; \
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

seq-gl:
	$(PYTHON) design/gen_seq.py
	iverilog -g2012 -o build/lf_seq/tb_gl.vvp rtl/tb_lf_seq.sv build/lf_seq/lf_seq_gl.v \
	    $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
	vvp -n build/lf_seq/tb_gl.vvp

# crossings: each block's shortest bench at the corner crossings (crossings/crossings.toml), two runs
# at a time; writes doc/crossings.md.  Run once, outside CI.  One case by name:
#   make crossings ONLY="dcerr:ss_hot_hi"
.PHONY: crossings
crossings:
	$(PYTHON) design/crossings.py $(if $(ONLY),--only $(ONLY))
