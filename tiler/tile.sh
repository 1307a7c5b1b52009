#!/bin/bash
# Tile one structure: tile.sh STRUCTURE.tcl BUILD
set -u
structure=$1
build=${2:-build}
name=$(basename "$structure" .tcl)
here=$(cd "$(dirname "$0")" && pwd)

remove_outputs() {
    rm -f "$build/mag/$name.mag" "$build/gds/$name.gds" "$build/spice/$name.spice" \
        "$build/reports/$name.centroid" "$build/ext/${name}_flat.ext"
}

# refuse a bad dict before Magic starts
remove_outputs
if ! tclsh "$here/check.tcl" "$structure"; then
    exit 2
fi

export FERNTILE_STRUCTURE=$structure FERNTILE_BUILD=$build
log=$(mktemp)
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$here/tile.tcl" < /dev/null > "$log" 2>&1
status=$?
for output in "$build/mag/$name.mag" "$build/gds/$name.gds" "$build/spice/$name.spice" "$build/reports/$name.centroid"; do
    [ -s "$output" ] || status=1
done
grep -q "^tiler: wrote $name\$" "$log" || status=1

# add the resistor layers that Magic leaves out
python=${FERNTILE_PYTHON:-$here/../build/venv/bin/python}
if [ $status -eq 0 ]; then
    "$python" "$here/mend_gds.py" "$build/gds/$name.gds" >> "$log" 2>&1 || status=1
fi
if [ $status -ne 0 ]; then
    cat "$log" >&2
    remove_outputs
    rm -f "$log"
    echo "tiler: $name failed" >&2
    exit 1
fi
rm -f "$log"
echo "tiler: $name -> $build/gds/$name.gds"
