#!/bin/sh
# kit antenna rules on every drawn block and on the macro, from Magic's extraction
set -eu
root=$(pwd)
folder=${SIGNOFF_DIR:-$root/build/antenna}
mkdir -p "$folder"

# the four extractions are independent, so they run side by side
for cell in okestag_core okestag_bias okestag_buffer okestag; do
    test -s "$root/build/layout/$cell.gds" || { echo "antenna: build/layout/$cell.gds is missing"; exit 1; }
    CELL=$cell FOLDER="$folder/$cell" magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/scripts/antenna.tcl" \
        </dev/null >"$folder/$cell.log" 2>&1 &
done
wait

for cell in okestag_core okestag_bias okestag_buffer okestag; do
    log="$folder/$cell.log"
    grep -q '^antennacheck finished' "$log" || { echo "antenna: no result for $cell"; exit 1; }
    count=$(grep -c '^Antenna violation detected' "$log" || true)
    name=$(echo "$cell" | sed -e 's/^okestag_//' -e 's/^okestag$/macro/')
    echo "${name}_violations = $count"
done
