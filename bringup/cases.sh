#!/usr/bin/env bash
# Bring-up cases in the typical model
set -u
cd "$(dirname "$0")/.."

program=bringup/txpll_bringup
models=build/bringup/models
out=build/bringup
failed=0

# Run one case and check its exit status
run_case() {
    local name=$1 expected=$2
    shift 2
    echo "bring-up case $name: txpll_bringup $*"
    local started=$SECONDS
    "$program" "$@" --models "$models" --run-dir "$out/$name" >"$out/$name.log" 2>&1
    local status=$?
    grep -E "^(result|cpu_s)" "$out/$name.log" | sed "s/^/  /"
    if [ "$status" -eq "$expected" ]; then
        echo "  pass: exit $status, $((SECONDS - started)) s of wall time"
    else
        echo "  FAIL: exit $status, expected $expected (see $out/$name.log)"
        failed=$((failed + 1))
    fi
}

mkdir -p "$out"
run_case lock_234 0 --fref-mhz 234.375 --cycles 4000
run_case lock_225 0 --fref-mhz 225 --cycles 3600
run_case cal_fail_190 3 --fref-mhz 190 --cycles 3400
run_case reference_stop_234 5 --fref-mhz 234.375 --cycles 4200 --stop-reference-after 3500
run_case lock_216 0 --fref-mhz 216 --cycles 4000
run_case lock_246 0 --fref-mhz 246 --cycles 4200

echo "bring-up cases: $failed failed"
[ "$failed" -eq 0 ]
