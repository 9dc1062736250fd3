#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_corner.sh    run a plain deck at one named corner
# ---------------------------------------------------------------------------
# usage: benches/run_corner.sh DECK CORNER RUNDIR [SEED]
# EXTRACTED, when set, names the folder of extracted blocks that replace
# every schematic.
set -euo pipefail

deck=$1
corner=$2
mkdir -p "$3"
rundir=$(cd "$3" && pwd)
seed=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typ)       mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.20; temp=27 ;;
  slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-20 ;;
  slow_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=85 ;;
  fast_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=-20 ;;
  fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=85 ;;

  # crossings of the specification's ranges, for hand runs only
  slow_cold_high) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=-20 ;;
  typ_low_hot)    mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.08; temp=85 ;;
  fast_hot_wcs)   mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=85 ;;
  slow_cold_bcs) mos=mos_ss; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=-20 ;;
  fast_cold_wcs) mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=-20 ;;
  slow_fast)     mos=mos_sf; res=res_typ; cap=cap_typ; vdd=1.20; temp=27 ;;
  fast_slow)     mos=mos_fs; res=res_typ; cap=cap_typ; vdd=1.20; temp=27 ;;

  *) echo "run_corner.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

suffix=""
if [ -n "$seed" ]; then
  suffix=_mismatch
fi

mkdir -p "$rundir/cells"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$rundir/"

# leaf blocks, which the sign-off tool supplies in its own runs, in place of
# a deck's own includes of them
cells=""
for block in "$root"/circuits/*.spice; do
  name=$(basename "$block")
  [ "$name" = channel.spice ] && continue
  if [ -n "${EXTRACTED:-}" ] && [ "$name" != calibration_logic.spice ]; then
    block=$EXTRACTED/$name
    [ -f "$block" ] || { echo "run_corner.sh: no extracted $name in $EXTRACTED" >&2; exit 1; }
  fi
  sed "s|\$ROOT|$root|g" "$block" > "$rundir/cells/$name"
  cells="$cells $rundir/cells/$name"
done
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib $mos$suffix"
  echo ".lib $models/cornerRES.lib $res$suffix"
  echo ".lib $models/cornerCAP.lib $cap$suffix"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  for block in $cells; do echo ".include $block"; done
  [ -n "$seed" ] && echo ".option seed=$seed"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck" | sed -e '/^\.include \$ROOT\/circuits\/channel\.spice/b' -e '/^\.include \$ROOT\/circuits\//d' |
    sed "s|\$ROOT|$root|g"
} > "$rundir/run.sp"

cd "$rundir"
# ac_setup.spice and other nested includes name $ROOT, which ngspice reads
# from the environment
ROOT=$root PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
