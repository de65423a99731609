#!/usr/bin/env bash
# Run one ngspice deck at one corner outside signoff
set -euo pipefail

deck=$1
corner=${2:-tt}
shift $(( $# < 2 ? $# : 2 ))
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
dir=$root/build/runs/${name}_${corner}
: "${PDK_ROOT:?PDK_ROOT is not set}"

# pick corner libraries
case $corner in
  tt)      mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=27 ;;
  ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
  ff_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
  ss_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=85 ;;
  ff_lowv) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=85 ;;
  ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=-40 ;;
  ss_bcs)  mos=mos_ss; res=res_bcs; cap=cap_bcs; vdd=1.08; temp=-40 ;;
  ff_wcs)  mos=mos_ff; res=res_wcs; cap=cap_wcs; vdd=1.32; temp=85 ;;
  *) echo "run_deck: unknown corner $corner" >&2; exit 2 ;;
esac

rm -rf "$dir"
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
echo "set num_threads=1" >> "$dir/.spiceinit"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cat > "$dir/corner.spice" <<END
* run at $corner
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.temp $temp
.param vdd=$vdd
END
# keep the title line first, then the corner, then the deck with \$ROOT filled in
{
  head -1 "$root/$deck"
  cat "$dir/corner.spice"
  tail -n +2 "$root/$deck" | sed "s|\\\$ROOT|$root|g"
} > "$dir/deck.sp"

# set any .param line that the command line names (name=value after the corner)
for setting in "$@"; do
  param=${setting%%=*}
  if ! grep -q "^\.param $param=" "$dir/deck.sp"; then
    echo "run_deck: $deck has no line .param $param=" >&2
    exit 2
  fi
  sed -i "s|^\.param $param=.*|.param $setting|" "$dir/deck.sp"
done

echo "run_deck: $deck at $corner in $dir"
cd "$dir"
start=$(date +%s.%N)
if ! PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1; then
  echo "run_deck: ngspice failed, see $dir/run.log" >&2
  tail -20 run.log >&2
  exit 1
fi
if grep -qiE "^error|fatal|timestep too small|singular matrix" run.log; then
  echo "run_deck: ngspice reported an error, see $dir/run.log" >&2
  grep -iE "^error|fatal|timestep too small|singular matrix" run.log | head >&2
  exit 1
fi
end=$(date +%s.%N)
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " run.log || true
echo "run_deck: done in $(echo "$end - $start" | bc) s"
