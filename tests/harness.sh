# Case harness of the shell tests
#
# A test script sources this file with the name of its folder under build/, which holds one copy for
# each case.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=$root/build/$1
rm -rf "$work"
mkdir -p "$work"

passed=0
failed=0

# Run a command in a case's copy and check its exit status and output
expect() {
    local name=$1 status=$2 text=$3
    shift 3
    local case_root=$work/$name
    local actual=0
    echo "test: $name"
    (cd "$case_root" && "$@") > "$case_root/output.log" 2>&1 || actual=$?
    if [ "$actual" -eq "$status" ] && grep -qF -- "$text" "$case_root/output.log"; then
        passed=$((passed + 1))
        echo "test: $name passed"
    else
        failed=$((failed + 1))
        echo "test: $name FAILED with exit $actual where $status and '$text' were expected, see $case_root/output.log"
    fi
}

# Print the count, and fail if any case failed
finish() {
    echo "test: $passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
