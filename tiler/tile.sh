#!/bin/bash
# Tile one structure: tile.sh STRUCTURE.tcl BUILD
set -u
structure=$1
build=${2:-build}
name=$(basename "$structure" .tcl)
here=$(cd "$(dirname "$0")" && pwd)

# refuse a bad dict before Magic starts, and touch nothing under build
if ! tclsh "$here/check.tcl" "$structure"; then
    exit 2
fi

# build apart, so that a failed build leaves the last good one in place
stage=$(mktemp -d "${TMPDIR:-/tmp}/ferntile_tile.XXXXXX")
trap 'rm -rf "$stage"' EXIT
outputs="mag/$name.mag gds/$name.gds spice/$name.spice reports/$name.centroid ext/${name}_flat.ext"

export FERNTILE_STRUCTURE=$structure FERNTILE_BUILD=$stage
log=$stage/tile.txt
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$here/tile.tcl" < /dev/null > "$log" 2>&1
status=$?
for output in $outputs; do
    [ -s "$stage/$output" ] || status=1
done
grep -q "^tiler: wrote $name\$" "$log" || status=1

# add the resistor layers that Magic leaves out
python=${FERNTILE_PYTHON:-$here/../build/venv/bin/python}
if [ $status -eq 0 ]; then
    "$python" "$here/mend_gds.py" "$stage/gds/$name.gds" >> "$log" 2>&1 || status=1
fi
if [ $status -ne 0 ]; then
    cat "$log" >&2
    echo "tiler: $name failed; $build holds what an earlier build wrote" >&2
    exit 1
fi

# move the outputs into place
for output in $outputs; do
    mkdir -p "$build/$(dirname "$output")"
    mv -f "$stage/$output" "$build/$output"
done
echo "tiler: $name -> $build/gds/$name.gds"
