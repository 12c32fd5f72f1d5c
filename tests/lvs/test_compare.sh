#!/usr/bin/env bash
# Short tests of the netgen LVS test
#
# Usage: tests/lvs/test_compare.sh
#
# Each case runs tests/lvs/compare.sh in its own copy of cells/, tests/ and build/gds/ under
# build/lvs_test/CASE, and checks its exit status and one piece of its output. The layouts
# come from the last `make views`.
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/../harness.sh" lvs_test

# Fresh copy for one case
copy() {
    local case_root=$work/$1
    mkdir -p "$case_root/tests" "$case_root/build"
    cp -r cells "$case_root/"
    cp -r tests/lvs tests/cases "$case_root/tests/"
    cp -r build/gds "$case_root/build/"
}

# Shim folder holding one stand-in netgen, or links to the real tools
shims() {
    local folder=$work/$1/shims
    mkdir -p "$folder"
    echo "$folder"
}

cells=(icsv_inv_1 icsv_nand2_1 icsv_aoi21_1 icsv_buf_2 icsv_conb_1 icsv_tap)

# Every cell as built
copy all_cells
expect all_cells 0 "lvs: 6 passed, 0 failed" bash tests/lvs/compare.sh "${cells[@]}"

# The nfet model planted in icsv_conb_1's schematic
copy conb_nfet_model
(cd "$work/conb_nfet_model" && patch -p1 --batch --forward --quiet -i tests/cases/conb_nfet_model.patch)
expect conb_nfet_model 1 \
    "lvs: icsv_conb_1 does not match its schematic: Netlists do not match; Cell pin lists for icsv_conb_1 and icsv_conb_1 altered to match; Top level cell failed pin matching; layout has sky130_fd_pr__special_nfet_01v8 (1) where the schematic has sky130_fd_pr__nfet_01v8 (1)" \
    bash tests/lvs/compare.sh icsv_conb_1

# Width just past and just inside the kit's 1% tolerance
copy width_past
sed -i 's/^\(XMN Y A VGND VNB sky130_fd_pr__nfet_01v8\) w=0.74 /\1 w=0.748 /' "$work/width_past/cells/icsv_inv_1.cdl"
expect width_past 1 "w circuit1: 0.74 circuit2: 0.748 (delta=1.08%, cutoff=1%)" \
    bash tests/lvs/compare.sh icsv_inv_1
copy width_inside
sed -i 's/^\(XMN Y A VGND VNB sky130_fd_pr__nfet_01v8\) w=0.74 /\1 w=0.746 /' "$work/width_inside/cells/icsv_inv_1.cdl"
expect width_inside 0 "lvs: icsv_inv_1 matches its schematic" bash tests/lvs/compare.sh icsv_inv_1

# Well ties swapped between the rails
copy ties_swapped
sed -i -e 's/^X0 VPB VPWR ntap1$/X0 VPB VGND ntap1/' -e 's/^X1 VNB VGND ptap1$/X1 VNB VPWR ptap1/' \
    "$work/ties_swapped/cells/icsv_tap.cdl"
expect ties_swapped 1 "lvs: icsv_tap does not match its schematic: Netlists do not match" \
    bash tests/lvs/compare.sh icsv_tap

# Missing layout and schematic
copy missing_layout
rm "$work/missing_layout/build/gds/icsv_inv_1.gds"
expect missing_layout 1 "lvs: icsv_inv_1 cannot be checked: no build/gds/icsv_inv_1.gds" \
    bash tests/lvs/compare.sh icsv_inv_1 icsv_nand2_1
copy missing_schematic
rm "$work/missing_schematic/cells/icsv_inv_1.cdl"
expect missing_schematic 1 "lvs: icsv_inv_1 cannot be checked: no cells/icsv_inv_1.cdl" \
    bash tests/lvs/compare.sh icsv_inv_1

# A layout cut short
copy truncated_layout
head -c 600 build/gds/icsv_inv_1.gds > "$work/truncated_layout/build/gds/icsv_inv_1.gds"
expect truncated_layout 1 "lvs: icsv_inv_1 cannot be checked: Magic" bash tests/lvs/compare.sh icsv_inv_1

# Missing tools, a wrong kit and no cells
copy no_magic
ln -s "$(command -v netgen)" "$(shims no_magic)/netgen"
expect no_magic 2 "lvs: magic is not on the PATH" \
    env PATH="$work/no_magic/shims:/usr/bin:/bin" bash tests/lvs/compare.sh icsv_inv_1
copy no_netgen
ln -s "$(command -v magic)" "$(shims no_netgen)/magic"
expect no_netgen 2 "lvs: netgen is not on the PATH" \
    env PATH="$work/no_netgen/shims:/usr/bin:/bin" bash tests/lvs/compare.sh icsv_inv_1
copy wrong_kit
expect wrong_kit 2 "lvs: no Magic rc file" env PDK=nokit bash tests/lvs/compare.sh icsv_inv_1
copy no_cells
expect no_cells 2 "lvs: no cells given" bash tests/lvs/compare.sh

# A netgen that writes no report, and one that writes only a final result
copy no_report
printf '#!/bin/sh\nexit 0\n' > "$(shims no_report)/netgen"
chmod +x "$work/no_report/shims/netgen"
expect no_report 1 "lvs: icsv_inv_1 cannot be checked: netgen wrote no report" \
    env PATH="$work/no_report/shims:$PATH" bash tests/lvs/compare.sh icsv_inv_1
copy garbled_report
printf '#!/bin/sh\necho "Final result: Circuits match uniquely." > comp.out\n' > "$(shims garbled_report)/netgen"
chmod +x "$work/garbled_report/shims/netgen"
expect garbled_report 1 "lvs: icsv_inv_1 cannot be checked: build/lvs/icsv_inv_1/comp.out has no line 'Netlists ...'" \
    env PATH="$work/garbled_report/shims:$PATH" bash tests/lvs/compare.sh icsv_inv_1

finish
