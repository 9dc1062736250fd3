#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# linearity.sh    output amplitude at -40 dBc HD3, top code
# ---------------------------------------------------------------------------
# usage: benches/linearity.sh CORNER...
# JOBS (default 2) sets how many ngspice runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${JOBS:-2}

# one stepped tone a corner
for corner in "$@"; do
    "$root/benches/run_corner.sh" "$root/benches/linearity.sp" "$corner" \
        "$root/build/linearity/$corner" &
    while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
done
wait

# the last 40 ns of each 60 ns level
windows=()
for level in 0 1 2 3 4; do
    windows+=(--window "$(( level * 60 + 20 ))e-9:$(( level * 60 + 60 ))e-9")
done

status=0
for corner in "$@"; do
    if ! result=$(cd "$root" && python3 -m measure.linearity "$root/build/linearity/$corner" "${windows[@]}"); then
        status=1
        continue
    fi
    echo "$result" | sed "s/^/$corner /"
done
exit $status
