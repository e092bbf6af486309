#!/usr/bin/env bash
# Command bench `seq_reset`: the reset test (rtl/tb_seq_reset.sv) on lf_seq's gate netlist in Icarus.
# leifilt.gen.seq --check makes the gate netlist from rtl/lf_seq.sv in a copy under the work folder
# ($SIGNOFF_DIR, or build/seq_reset outside signoff), and fails if ip/lf_seq.spice is stale.
# Prints `unknown_outputs = N`; exits non-zero when anything fails to run.
set -euo pipefail

ROOT=$(pwd)
[ -f "$ROOT/rtl/lf_seq.sv" ] || { echo "seq_reset: run from the project's root" >&2; exit 1; }
for t in python3 yosys iverilog vvp; do
    command -v "$t" >/dev/null || { echo "seq_reset: missing tool $t" >&2; exit 1; }
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[ -f "$CELLS/sg13g2_stdcell.v" ] && [ -f "$CELLS/sg13g2_udp.v" ] || { echo "seq_reset: no cell models in $CELLS" >&2; exit 1; }
export PDK_ROOT TMPDIR=/tmp TERM=${TERM:-dumb}

W=${SIGNOFF_DIR:-$ROOT/build/seq_reset}
SRC=$W/src
rm -rf "$SRC" && mkdir -p "$SRC/rtl" "$SRC/ip"
cp rtl/lf_seq.sv "$SRC/rtl/" && cp -r leifilt "$SRC/" && cp ip/lf_seq.spice "$SRC/ip/"
(cd "$SRC" && python3 -m leifilt.gen.seq --check)
GL=$SRC/build/lf_seq/lf_seq_gl.v

# one FLOP(instance) line a flop of the netlist
awk '$1 ~ /^sg13g2_(s?df|dl)/ { print "`FLOP(" $2 ")" }' "$GL" > "$W/flops.svh"
[ -s "$W/flops.svh" ] || { echo "seq_reset: no flop found in $GL" >&2; exit 1; }

# Icarus prints 'sorry: ifnone with an edge-sensitive path' for the kit's cell models: harmless
iverilog -g2012 -I "$W" -I rtl -s tb_seq_reset -o "$W/tb_seq_reset.vvp" rtl/tb_seq_reset.sv "$GL" \
    "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" 2> "$W/iverilog.log" \
    || { grep -v "sorry: ifnone" "$W/iverilog.log" >&2; exit 1; }
vvp -n "$W/tb_seq_reset.vvp" > "$W/vvp.log" 2>&1 || { cat "$W/vvp.log" >&2; exit 1; }
grep -v '^VCD\|^$' "$W/vvp.log" | grep -v '^unknown_outputs = ' || true
n=$(grep -c '^unknown_outputs = [0-9]\+$' "$W/vvp.log" || true)
[ "$n" = 1 ] || { echo "seq_reset: the bench printed no single unknown_outputs line" >&2; exit 1; }
grep -i 'fatal\|error' "$W/vvp.log" >&2 && exit 1
grep '^unknown_outputs = ' "$W/vvp.log"
