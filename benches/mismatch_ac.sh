#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# mismatch_ac.sh    gain and phase rows of ac mismatch samples
# ---------------------------------------------------------------------------
# usage: benches/mismatch_ac.sh SAMPLES CORNER...
# JOBS (default 2) sets how many ngspice runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
samples=$1
shift

# ac sweeps over the 16 codes
"$root/benches/run_samples.sh" "$root/benches/ac.sp" mismatch_ac "$samples" "$@"

# rows of each sample
status=0
printf '%-10s %-6s %12s %15s %17s %18s\n' corner sample gain_top_db gain_bottom_db \
    phase_spread_deg bandwidth_min_mhz
for corner in "$@"; do
    for seed in $(seq 1 "$samples"); do
        folder=$root/build/mismatch_ac/$corner/seed$seed
        if ! result=$(cd "$root" && python3 -m measure.ac_figures "$folder"); then
            status=1
            continue
        fi
        value() { echo "$result" | sed -n "s/^$1 = //p"; }
        printf '%-10s %-6s %12s %15s %17s %18s\n' "$corner" "$seed" "$(value gain_top_db)" \
            "$(value gain_bottom_db)" "$(value phase_spread_deg)" "$(value bandwidth_min_mhz)"
    done
done
exit $status
