#!/usr/bin/env bash
# What CI runs (make test): the unit tests (make unit: tests/unit/, no simulator), then the
# whole sign-off run of signoff/dotap.toml, its log kept in build/signoff.log, then the
# pending list. A failing unit test ends the run with exit 1 before the sign-off starts.
# Otherwise the exit code is signoff's: 0 for SIGNOFF PASS and SIGNOFF OPEN (all that failed
# is pending), 1 for FAIL, 2 for ERROR. Only a last line of SIGNOFF PASS is signed off.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
command -v signoff >/dev/null || { echo "signoff is not on PATH: the project needs it"; exit 1; }
echo "== unit tests (make unit) =="
if ! make --no-print-directory unit PY="${PY:-python3}"; then
    echo "unit tests failed: the sign-off run is not started"
    exit 1
fi
echo
start=$(date +%s)
signoff run signoff/dotap.toml 2>&1 | tee build/signoff.log
status=${PIPESTATUS[0]}
echo "signoff run took $(( $(date +%s) - start )) s, exit $status"
echo
echo "== signoff/pending: what is not met yet =="
cat signoff/pending
exit "$status"
