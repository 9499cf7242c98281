#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh  project tests and sign-off, with one summary line
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
mkdir -p build

# ============================================================================
# Project tests
# ============================================================================

python3 -m pytest -q -p no:cacheprovider --junitxml=build/pytest.xml tests
status=$?
if [ $status -gt 1 ] || [ ! -s build/pytest.xml ]; then
    echo "check: pytest did not run (exit $status)"
    failed=$((failed + 1))
else
    counts=$(python3 - <<'PY'
import xml.etree.ElementTree as tree
root = tree.parse("build/pytest.xml").getroot()
suites = [root] if root.tag == "testsuite" else list(root)
tests = sum(int(s.get("tests")) for s in suites)
bad = sum(int(s.get("failures")) + int(s.get("errors")) for s in suites)
skipped = sum(int(s.get("skipped")) for s in suites)
print(tests - bad - skipped, bad + skipped)
PY
)
    read -r good bad <<<"$counts"
    if [ "$good" -eq 0 ]; then
        echo "check: pytest ran no test"
        failed=$((failed + 1))
    fi
    passed=$((passed + good))
    failed=$((failed + bad))
fi

# ============================================================================
# Sign-off, every configuration
# ============================================================================

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    log="build/$(basename "$config" .toml).signoff.log"
    signoff run "$config" 2>&1 | tee "$log"
    verdict=$(tail -n 1 "$log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*)
            echo "check: $config ended $verdict"
            passed=$((passed + 1)) ;;
        *)
            echo "check: $config ended ${verdict:-with no verdict}"
            failed=$((failed + 1)) ;;
    esac
done

# ============================================================================
# Model parameters of the product
# ============================================================================

# model/radsil_tt.params is what chip simulations read, so it must agree with
# the parameters that the model bench of this run extracted at tt.
if python3 scripts/model_defaults.py model/radsil_tt.params \
        build/signoff/radsil/spec/model/tt/radsil.params; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi

# ============================================================================
# Open items
# ============================================================================

echo
echo "Open items (signoff/pending):"
grep -v '^\s*\(#\|$\)' signoff/pending || echo "none"
echo
echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
