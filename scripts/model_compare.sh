#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_compare.sh  model testbenches on the parameters of each corner
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/radsil.toml
out=build/model
bin=$out/bin

if [ $# -eq 0 ]; then
    echo "model_compare: name at least one corner"
    exit 1
fi
for bench in restore startup overload; do
    [ -x "$bin/radsil_${bench}_tb" ] || { echo "model_compare: $bin/radsil_${bench}_tb is not built"; exit 1; }
done

# supply of a corner, from the configuration and the files it includes
supply() {
    python3 - "$config" "$1" <<'PY'
import pathlib, sys, tomllib
def corners(path):
    data = tomllib.loads(pathlib.Path(path).read_text())
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += corners(name)
    return found + data.get("corner", [])
match = [corner for corner in corners(sys.argv[1]) if corner.get("name") == sys.argv[2]]
if len(match) != 1 or "vdd" not in match[0]:
    sys.exit(f"model_compare: {sys.argv[1]} gives no single corner {sys.argv[2]} with a vdd")
print(match[0]["vdd"])
PY
}

# a testbench in its own folder, its output kept in run.log
run() {
    local folder=$1 binary=$2
    shift 2
    mkdir -p "$folder"
    (cd "$folder" && "$OLDPWD/$binary" +radsil_params=../radsil.params +verilator+quiet "$@") \
        >"$folder/run.log" 2>&1
    local status=$?
    cat "$folder/run.log"
    [ $status -eq 0 ] || { echo "model_compare: $binary failed in $folder (exit $status)"; return 1; }
}

# ============================================================================
# Each corner
# ============================================================================

for corner in "$@"; do
    folder=$out/$corner
    rm -rf "$folder"
    mkdir -p "$folder"
    vdd=$(supply "$corner") || exit 1

    # The model bench writes radsil.params in its run folder, which signoff
    # names on its last line ("runs in FOLDER").
    echo "== $corner: signoff sim $config model"
    signoff sim "$config" model --corner "$corner" --samples 0 2>&1 | tee "$folder/signoff.log"
    status=${PIPESTATUS[0]}
    if [ "$status" -ne 0 ]; then
        echo "model_compare: the model bench did not run at $corner (signoff exit $status)"
        exit 1
    fi
    runs=$(sed -n 's/.*runs in \([^ ]*\)$/\1/p' "$folder/signoff.log" | tail -n 1)
    params=$runs/model/$corner/radsil.params
    if [ -z "$runs" ] || [ ! -s "$params" ]; then
        echo "model_compare: no parameter file at ${params:-(signoff named no run folder)}"
        exit 1
    fi
    cp "$params" "$folder/radsil.params"

    echo "== $corner: testbenches at vdd = $vdd V"
    run "$folder/restore" "$bin/radsil_restore_tb" "+vdd=$vdd" || exit 1
    run "$folder/startup" "$bin/radsil_startup_tb" "+vdd=$vdd" || exit 1
    for pulse in 0 1; do
        run "$folder/overload_pulse$pulse" "$bin/radsil_overload_tb" "+vdd=$vdd" "+pulse=$pulse" || exit 1
        python3 scripts/overload.py "$folder/overload_pulse$pulse/overload.txt" \
            | tee "$folder/overload_pulse$pulse/figures.log"
        [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "model_compare: overload.py failed at $corner pulse=$pulse"; exit 1; }
    done
done

# ============================================================================
# Table
# ============================================================================

echo
python3 scripts/model_table.py "$out" "$@"
