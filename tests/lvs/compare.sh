#!/usr/bin/env bash
# Netgen LVS of built cells against their schematics
#
# Usage: tests/lvs/compare.sh CELL...
#
# For each cell, Magic extracts build/gds/CELL.gds into build/lvs/CELL/CELL.spice and netgen
# compares it with cells/CELL.cdl under the kit's own netgen setup, which keeps
# sky130_fd_pr__special_nfet_01v8 and sky130_fd_pr__nfet_01v8 apart. A cell passes only when
# netgen's report says the circuits match uniquely with equivalent pin lists and no property
# error. The script exits 1 if any cell fails or cannot be checked, and 2 if nothing can run.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

stop() {
    echo "lvs: $1" >&2
    exit 2
}

# Tools and kit files
[ "$#" -gt 0 ] || stop "no cells given; usage: tests/lvs/compare.sh CELL..."
[ -n "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not set"
[ -n "${PDK:-}" ] || stop "PDK is not set"
command -v magic > /dev/null || stop "magic is not on the PATH"
command -v netgen > /dev/null || stop "netgen is not on the PATH"
magicrc=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
setup=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
[ -r "$magicrc" ] || stop "no Magic rc file $magicrc"
[ -r "$setup" ] || stop "no netgen setup file $setup"

# Well ties as netgen should see them
# The schematics write a well tie as an instance of ntap1 or ptap1, which the kit does not
# define. Magic extracts a tie as a short between the well port and the rail port, written as
# a zero-ohm resistor, so each tie is defined here as that same resistor.
ties='* Well ties, defined by tests/lvs/compare.sh
.SUBCKT ntap1 well rail
R0 well rail 0
.ENDS ntap1
.SUBCKT ptap1 well rail
R0 well rail 0
.ENDS ptap1
'

# Lines of a netgen report that tell why the circuits differ
verdicts() {
    sed -n -e 's/^Final result: //' \
        -e '/^Netlists /p' \
        -e '/^Cell pin lists for /p' \
        -e '/^Top level cell /p' \
        -e '/^Subcell(s) /p' \
        -e '/[Pp]roperty error/p' \
        -e '/^The following /p' \
        -e '/match locally but not globally/p' \
        -e '/different length/p' \
        -e '/^No cells in queue/p' \
        -e '/ vs\. /p' \
        -e '/circuit1: .*circuit2: /p' "$1" |
        sed -e 's/[[:space:]][[:space:]]*/ /g' -e 's/^ //' -e 's/[.:]*[[:space:]]*$//' |
        awk '!seen[$0]++'
}

# Device models that differ in the last (top cell's) summary table
# Prints the layout's entries on the first line and the schematic's on the second.
models() {
    awk '
        /^Subcircuit summary:/ { table = 1; rows = 0; left = ""; right = ""; next }
        table && /^Circuit 1:/ { next }
        table && /^-+\|-+$/ { rows = 1; next }
        table && rows && /^Number of devices:/ { table = 0; found_left = left; found_right = right; next }
        table && rows {
            split($0, side, "|")
            a = side[1]; b = side[2]
            sub(/\*\*Mismatch\*\*/, "", a); sub(/\*\*Mismatch\*\*/, "", b)
            gsub(/^[ \t]+|[ \t]+$/, "", a); gsub(/^[ \t]+|[ \t]+$/, "", b)
            if (a != b) {
                if (a != "(no matching element)") left = left (left == "" ? "" : ", ") a
                if (b != "(no matching element)") right = right (right == "" ? "" : ", ") b
            }
        }
        END { print found_left; print found_right }
    ' "$1"
}

# Strict reading of a netgen report
matches() {
    local report=$1
    grep -qx 'Final result: Circuits match uniquely\.' "$report" || return 1
    [ "$(grep '^Netlists ' "$report" | tail -n 1)" = "Netlists match uniquely." ] || return 1
    if grep -qiE 'do not match|property error|altered to match|failed|port errors|mismatch|no matching|different length|match locally|no cells in queue' "$report"; then
        return 1
    fi
    local lists equivalent
    lists=$(grep -c '^Cell pin lists' "$report" || true)
    equivalent=$(grep -cx 'Cell pin lists are equivalent\.' "$report" || true)
    [ "$lists" = "$equivalent" ]
}

milliseconds() {
    echo $(( $(date +%s%N) / 1000000 ))
}

seconds_since() {
    local elapsed=$(( $(milliseconds) - $1 ))
    printf '%d.%d' $(( elapsed / 1000 )) $(( elapsed % 1000 / 100 ))
}

# Check one cell, returning 0 only for a match
check() {
    local cell=$1
    local layout=build/gds/$cell.gds
    local schematic=cells/$cell.cdl
    local run=build/lvs/$cell

    if [ ! -r "$layout" ]; then
        echo "lvs: $cell cannot be checked: no $layout"
        return 1
    fi
    if [ ! -r "$schematic" ]; then
        echo "lvs: $cell cannot be checked: no $schematic"
        return 1
    fi
    rm -rf "$run"
    mkdir -p "$run"

    # Extraction
    echo "lvs: $cell: extracting $layout"
    if ! env LVS_CELL="$cell" LVS_LAYOUT="$layout" LVS_RUN="$run" \
        magic -dnull -noconsole -rcfile "$magicrc" tests/lvs/extract.tcl \
        < /dev/null > "$run/extract.log" 2>&1; then
        echo "lvs: $cell cannot be checked: Magic failed, see $run/extract.log"
        return 1
    fi
    if grep -qE '^Error|[0-9]+ (fatal )?errors?' "$run/extract.log"; then
        echo "lvs: $cell cannot be checked: Magic reported an error, see $run/extract.log"
        return 1
    fi
    if ! grep -qi "^\.subckt $cell " "$run/$cell.spice" 2> /dev/null; then
        echo "lvs: $cell cannot be checked: Magic wrote no subcircuit $cell, see $run/extract.log"
        return 1
    fi
    grep '^extract: made port' "$run/extract.log" | sed "s/^extract: /lvs: $cell: /" || true

    # Schematic with the well ties defined
    local netlist=$root/$schematic
    if grep -qiE '^X[^[:space:]]*([[:space:]]+[^[:space:]]+){2}[[:space:]]+(ntap1|ptap1)[[:space:]]*$' "$schematic"; then
        netlist=$root/$run/$cell.schematic.cdl
        { printf '%s' "$ties"; cat "$schematic"; } > "$netlist"
        echo "lvs: $cell: comparing with $schematic and its well ties as zero-ohm resistors"
    else
        echo "lvs: $cell: comparing with $schematic"
    fi

    # Comparison
    # netgen exits 0 whether or not the circuits match, so only its report decides.
    if ! (cd "$run" && netgen -batch lvs "$cell.spice $cell" "$netlist $cell" "$setup" comp.out \
        < /dev/null > netgen.log 2>&1); then
        echo "lvs: $cell cannot be checked: netgen failed, see $run/netgen.log"
        return 1
    fi
    local report=$run/comp.out
    if [ ! -s "$report" ]; then
        echo "lvs: $cell cannot be checked: netgen wrote no report, see $run/netgen.log"
        return 1
    fi
    local section
    for section in 'Final result: ' 'Netlists ' 'Cell pin lists '; do
        if ! grep -q "^$section" "$report"; then
            echo "lvs: $cell cannot be checked: $report has no line '$section...'"
            return 1
        fi
    done
    if matches "$report"; then
        return 0
    fi

    # Reason for a mismatch
    local reason layout_models schematic_models
    reason=$(verdicts "$report" | paste -sd ';' | sed 's/;/; /g')
    [ -n "$reason" ] || reason="netgen's report is not a clean unique match, see $report"
    { read -r layout_models; read -r schematic_models; } < <(models "$report")
    if [ -n "$layout_models$schematic_models" ]; then
        reason="$reason; layout has ${layout_models:-no other device} where the schematic has ${schematic_models:-no other device}"
    fi
    echo "lvs: $cell does not match its schematic: $reason"
    return 1
}

# Cells in turn
passed=0
failed=0
for cell in "$@"; do
    start=$(milliseconds)
    if check "$cell"; then
        passed=$((passed + 1))
        echo "lvs: $cell matches its schematic in $(seconds_since "$start") s"
    else
        failed=$((failed + 1))
        echo "lvs: $cell failed in $(seconds_since "$start") s, see build/lvs/$cell"
    fi
done

echo "lvs: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
