#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# trim_range.sh    final trim codes of calibration mismatch samples
# ---------------------------------------------------------------------------
# usage: benches/trim_range.sh SAMPLES CORNER...
# JOBS (default 2) sets how many ngspice runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
samples=$1
shift

# calibration runs
"$root/benches/run_samples.sh" "$root/benches/calibration.sp" trim_range "$samples" "$@"

# codes, never 0 or 63
status=0
for corner in "$@"; do
    folders=()
    for seed in $(seq 1 "$samples"); do folders+=("$root/build/trim_range/$corner/seed$seed"); done
    if ! result=$(cd "$root" && python3 -m measure.trim_range "${folders[@]}"); then
        status=1
        continue
    fi
    echo "$result" | sed "s/^/$corner /"
    rail=$(echo "$result" | sed -n 's/^codes_on_rail = //p')
    verdict=met
    [ "$rail" = 0 ] || verdict=missed
    echo "$corner $rail of $samples codes at 0 or 63, $verdict"
done
exit $status
