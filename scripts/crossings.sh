#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh  block benches at each crossing of the ranges
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

config=sweeps/crossings.toml
benches=(ota cmfb bias pseudores function op dip)
out=build/crossings
spec="build/signoff/crossings.sim.$(IFS=+; echo "${benches[*]}")"
# on the schematics of every block: the crossings close the corners before
# the layout, and the op bench reads its devices by their schematic names
command="signoff sim $config ${benches[*]} --corner NAME --samples 0 --schematic -j 3"

corners=$(python3 -c 'import sys, tomllib
print(" ".join(corner["name"] for corner in tomllib.load(open(sys.argv[1], "rb")).get("corner", [])))' "$config")
if [ -z "$corners" ]; then
    echo "crossings: $config names no corner"
    exit 1
fi

rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
{
    echo "command = $command"
    echo "date = $(date -u +%Y-%m-%d)"
    echo "revision = $(git describe --always --dirty)"
} >"$out/run.txt"

# ============================================================================
# One signoff sim a crossing
# ============================================================================

failed=()
for corner in $corners; do
    folder="$out/$corner"
    mkdir -p "$folder"

    # Removed first, so that a run which stops early leaves nothing of the
    # previous crossing to be copied under this one.
    rm -rf "$spec"
    signoff sim "$config" "${benches[@]}" --corner "$corner" --samples 0 --schematic -j 3 2>&1 \
        | tee "$folder/sim.log"
    status=${PIPESTATUS[0]}
    echo "$status" >"$folder/exit_status"

    for name in table.md values.csv; do
        [ -f "$spec/spec/$name" ] && cp "$spec/spec/$name" "$folder/"
    done
    # benches with cases of their own (op, dip) run in folders CORNER_CASE
    for bench in "${benches[@]}"; do
        mkdir -p "$folder/$bench"
        for name in run.log run.sp; do
            [ -f "$spec/spec/$bench/$corner/$name" ] && cp "$spec/spec/$bench/$corner/$name" "$folder/$bench/"
        done
        for run in "$spec/spec/$bench/$corner"_*; do
            [ -f "$run/run.log" ] && cp "$run/run.log" "$folder/$bench/run_${run##*/$corner}.log"
        done
    done

    # a run that printed nothing fails as well as one that exited non-zero
    empty=""
    lines=$(grep -c . "$folder/values.csv" 2>/dev/null)
    [ "${lines:-0}" -gt 1 ] || empty="no values"
    for bench in "${benches[@]}"; do
        logs=$(find "$folder/$bench" -name 'run*.log' -size +0 | wc -l)
        [ "$logs" -gt 0 ] || empty="no log of $bench"
    done
    if [ "$status" -ne 0 ] || [ -n "$empty" ]; then
        failed+=("$corner (exit $status${empty:+, $empty})")
    fi
done

echo "seconds = $(( $(date +%s) - start ))" >>"$out/run.txt"

# ============================================================================
# Table
# ============================================================================

python3 scripts/crossings_table.py --config "$config" --runs "$out" --out doc/crossings.rst \
    || failed+=("the table")

if [ ${#failed[@]} -gt 0 ]; then
    echo "crossings: failed: ${failed[*]}"
    exit 1
fi
echo "crossings: every run printed its figures; doc/crossings.rst written"
