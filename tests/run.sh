#!/usr/bin/env bash
# Every step runs even after one fails, so that one landing shows all of them.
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
step measure make --no-print-directory measure JOBS="$jobs"
step views tclsh bin/timecell views $(make --no-print-directory -s print-view-cells) -jobs "$jobs"
step unit tclsh tests/all.tcl -jobs "$jobs"
step guard tclsh bin/timecell guard $cells
step plan tclsh bin/timecell plan
step signoff signoff run signoff/timecell.toml -j "$jobs"
step kit_ref signoff run signoff/kit_reference.toml -j "$jobs"

# nothing that make test writes may land outside build/
clean_tree() {
    if git rev-parse --is-inside-work-tree >/dev/null 2>&1; then
        local changed=$(git status --porcelain)
        if [ -n "$changed" ]; then
            echo "make test changed the work tree:"
            echo "$changed"
            return 1
        fi
    else
        echo "not a git checkout; the work tree was not compared"
        return 1
    fi
}
step tree clean_tree

echo "==== pending (signoff/pending)"
cat signoff/pending

echo "==== wall time of each step"
printf '%s\n' "${times[@]}"
if [ ${#failed[@]} -gt 0 ]; then
    echo "make test FAILED in: ${failed[*]}"
    exit 1
fi
echo "make test passed"
