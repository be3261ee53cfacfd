#!/usr/bin/env bash
# make test: every step runs, each step's wall time is printed, and the run
# fails when any step failed.
set -u
cells=$1
jobs=$2
failed=()
times=()

step() {
    local name=$1
    shift
    echo "==== $name: $*"
    local start=$(date +%s)
    "$@"
    local status=$?
    local seconds=$(( $(date +%s) - start ))
    times+=("$(printf '%-10s %5d s  exit %d' "$name" "$seconds" "$status")")
    [ $status -eq 0 ] || failed+=("$name")
    return 0
}

step build make --no-print-directory cells JOBS="$jobs"
step unit tclsh tests/all.tcl
step guard tclsh bin/timecell guard $cells
step plan tclsh bin/timecell plan
step signoff signoff run signoff/timecell.toml -j "$jobs"

echo "==== pending (signoff/pending)"
cat signoff/pending

echo "==== wall time of each step"
printf '%s\n' "${times[@]}"
if [ ${#failed[@]} -gt 0 ]; then
    echo "make test FAILED in: ${failed[*]}"
    exit 1
fi
echo "make test passed"
