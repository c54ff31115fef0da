#!/usr/bin/env bash
# Block testbench runner
# Usage: benches/blocks/run.sh BENCH [tt|slow_cold|fast_hot]
set -euo pipefail

bench=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/blocks/$bench.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 1; }

case $corner in
  tt)        mos=mos_tt; res=res_typ; cap=cap_typ; dio=dio_tt; hbt=hbt_typ; temp=27;  vdd=1.2 ;;
  slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; dio=dio_ss; hbt=hbt_wcs; temp=-20; vdd=1.08 ;;
  fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; dio=dio_ff; hbt=hbt_bcs; temp=85;  vdd=1.32 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

# Build the run folder
run=$root/build/blocks/$bench-$corner
rm -rf "$run"
mkdir -p "$run"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

# Write the corner header
cat > "$run/corner.inc" <<HDR
.lib cornerMOSlv.lib $mos
.lib cornerRES.lib $res
.lib cornerCAP.lib $cap
.lib cornerDIO.lib $dio
.param vdd=$vdd
.temp $temp
HDR

# Link the sources so that decks include them by relative path
ln -s "$root/spice" "$run/spice"
ln -s "$root/tests" "$run/tests"
ln -s "$root/benches" "$run/benches"
cp "$deck" "$run/run.sp"

echo "running $bench at $corner in $run"
cd "$run"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed on $bench at $corner" >&2; exit 1; }
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log || true
