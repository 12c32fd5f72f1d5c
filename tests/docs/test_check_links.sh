#!/usr/bin/env bash
# Short tests of the link check
#
# Usage: tests/docs/test_check_links.sh
#
# Each case runs tests/docs/check_links.py on its own copy of the repository, without build/,
# target/ and .git, under build/docs_test/CASE, after one change to the copy.
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/../harness.sh" docs_test

# Fresh copy for one case
copy() {
    local case_root=$work/$1
    mkdir -p "$case_root"
    tar --exclude=./build --exclude=./target --exclude=./.git -cf - . | tar -xf - -C "$case_root"
}

# Replace text that must stand in a copy's file
replace() {
    local file=$work/$1/$2 old=$3 new=$4
    grep -qF -- "$old" "$file" || { echo "test: $1 cannot be set up, $2 lacks '$old'"; exit 1; }
    python3 - "$file" "$old" "$new" <<'END'
import sys
path, old, new = sys.argv[1:]
text = open(path, encoding="utf-8").read()
open(path, "w", encoding="utf-8").write(text.replace(old, new, 1))
END
}

# Line of the first text in a copy's file
line_of() {
    grep -nF -- "$3" "$work/$1/$2" | head -1 | cut -d: -f1
}

check=(python3 tests/docs/check_links.py)

# The guide as committed
copy committed
expect committed 0 "every link, make target and path exists" "${check[@]}"

# One link broken
copy broken_link
replace broken_link README.md "(doc/hd.md)" "(doc/hd_report.md)"
expect broken_link 1 "README.md:$(line_of broken_link README.md hd_report.md): link doc/hd_report.md does not exist" \
    "${check[@]}"

# A link to a heading, and one to a heading that no page has
copy anchor
echo "See [the findings](hd.md#findings)." >> "$work/anchor/doc/verification.md"
expect anchor 0 "every link, make target and path exists" "${check[@]}"

copy broken_anchor
echo "See [the findings](hd.md#the-findings)." >> "$work/broken_anchor/doc/verification.md"
expect broken_anchor 1 "link hd.md#the-findings names no heading of hd.md" "${check[@]}"

copy anchor_in_code
printf '```\n# Build notes\n```\nSee [the notes](hd.md#build-notes).\n' >> "$work/anchor_in_code/doc/hd.md"
expect anchor_in_code 1 "link hd.md#build-notes names no heading of hd.md" "${check[@]}"

# A make target in backticks and one on a code line
copy broken_target
replace broken_target README.md '`make sieve`' '`make sift`'
expect broken_target 1 "make sift: no such target in the Makefile" "${check[@]}"

copy broken_code_target
replace broken_code_target doc/block.md "make block    #" "make blocks   #"
expect broken_code_target 1 \
    "doc/block.md:$(line_of broken_code_target doc/block.md "make blocks"): make blocks: no such target in the Makefile" \
    "${check[@]}"

# A named path, and a path with a placeholder
copy missing_path
rm "$work/missing_path/benches/conb_upset.sp"
expect missing_path 1 "path benches/conb_upset.sp does not exist" "${check[@]}"

copy placeholder
echo "Each \`lef/CELL.lef\` is committed." >> "$work/placeholder/doc/library.md"
expect placeholder 0 "every link, make target and path exists" "${check[@]}"

copy broken_placeholder
echo "Each \`lef/CELL.gds\` is committed." >> "$work/broken_placeholder/doc/library.md"
expect broken_placeholder 1 "path lef/CELL.gds does not exist" "${check[@]}"

# Missing and garbled inputs
copy missing_readme
rm "$work/missing_readme/README.md"
expect missing_readme 1 "README.md does not exist" "${check[@]}"

copy missing_makefile
rm "$work/missing_makefile/Makefile"
expect missing_makefile 1 "Makefile does not exist" "${check[@]}"

copy garbled_makefile
printf 'check test\n\techo no colon\n' > "$work/garbled_makefile/Makefile"
expect garbled_makefile 1 "make printed no targets" "${check[@]}"

copy garbled_page
printf 'The guide \xff\xfe\n' >> "$work/garbled_page/doc/hd.md"
expect garbled_page 1 "doc/hd.md is not UTF-8 text" "${check[@]}"

copy open_code_block
printf '```\nmake check\n' >> "$work/open_code_block/doc/hd.md"
expect open_code_block 1 "doc/hd.md: a code block is never closed" "${check[@]}"

finish
