#!/usr/bin/env bash
# Command bench `seq`: the sequencer's self-checking bench around the filter model, in Icarus:
# rtl/lf_seq.sv (RTL), model/lf_filter.sv and rtl/tb_lf_seq_model.sv, built in the work folder
# ($SIGNOFF_DIR, or build/seq outside signoff).  Prints each failure, one line a case and
# `failures = N`; exits non-zero when anything fails to run (a missing file or tool, a compile
# error, a crash, no failures line).
set -euo pipefail

ROOT=$(pwd)
for f in rtl/lf_seq.sv model/lf_filter.sv rtl/tb_lf_seq_model.sv rtl/lf_seq_bench.svh; do
    [ -f "$ROOT/$f" ] || { echo "seq: missing $f (run from the project's root)" >&2; exit 1; }
done
for t in iverilog vvp; do
    command -v "$t" >/dev/null || { echo "seq: missing tool $t" >&2; exit 1; }
done

W=${SIGNOFF_DIR:-$ROOT/build/seq}
mkdir -p "$W"
iverilog -g2012 -I rtl -s tb_lf_seq_model -o "$W/tb_lf_seq_model.vvp" \
    rtl/lf_seq.sv model/lf_filter.sv rtl/tb_lf_seq_model.sv
vvp -n "$W/tb_lf_seq_model.vvp" > "$W/vvp.log" 2>&1 || { tail -n 20 "$W/vvp.log" >&2; exit 1; }
grep -v '^failures = ' "$W/vvp.log" || true
n=$(grep -c '^failures = [0-9]\+$' "$W/vvp.log" || true)
[ "$n" = 1 ] || { echo "seq: the bench printed no single failures line" >&2; exit 1; }
grep -q '^model: [0-9]* ladder periods, [1-9][0-9]* frames compared' "$W/vvp.log" \
    || { echo "seq: no frame of the model compared" >&2; exit 1; }
grep '^failures = ' "$W/vvp.log"
