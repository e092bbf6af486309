#!/usr/bin/env bash
# Draw one block: KLayout runs layout/BLOCK.py with the kit's PCells (KLAYOUT_PATH) and the project's
# package (KLAYOUT_PYTHONPATH), in a temporary folder of its own: the kit's PCell library writes its
# preprocessed modules under a fixed name in TMPDIR, so two drawings at once (signoff's faults run
# side by side) would remove each other's files.  Fails unless the block's GDS was written.
#   bash layout/draw.sh lf_core [-rd out=PATH]
set -euo pipefail
block=$1; shift
[ -f "layout/$block.py" ] || { echo "draw: no layout/$block.py (run from the project's root)" >&2; exit 1; }
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
out=build/gds/$block.gds
for a in "$@"; do case "$a" in out=*) out=${a#out=};; esac; done
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
rm -f "$out"
TMPDIR=$tmp KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$PWD \
    klayout -zz -r "layout/$block.py" "$@" 2>&1 | tee "$tmp/log"
grep -q "^ERROR" "$tmp/log" && { echo "draw: KLayout reported an error drawing $block" >&2; exit 1; }
[ -s "$out" ] || { echo "draw: $block wrote no $out" >&2; exit 1; }
