#!/usr/bin/env bash
# Control logic netlist generator
# Usage: tools/ctrl_netlist.sh
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$kit/spice/sg13g2_stdcell.spice
source=$root/rtl/ldo_ctrl.sv
netlist=$root/spice/ldo_ctrl.sp

for file in "$liberty" "$cells" "$source"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
work=$(mktemp -d /tmp/ctrl_netlist.XXXXXX)
trap 'rm -rf "$work"' EXIT

# Synthesise to the kit's cells
echo "synthesising $source"
yosys -q -l "$work/yosys.log" -p "
    read_slang $source
    read_liberty -lib $liberty
    hierarchy -check -top ldo_ctrl
    synth -top ldo_ctrl -flatten
    abc -liberty $liberty
    opt_clean -purge
    insbuf -buf sg13g2_buf_1 A X
    check -assert
    tee -o $work/stat.txt stat -liberty $liberty
    write_json $work/ldo_ctrl.json
" || { tail -20 "$work/yosys.log" >&2; echo "yosys failed" >&2; exit 1; }
grep -E '^ +[0-9]+ +(cells|sg13g2_)|Chip area' "$work/stat.txt" || true

# Write the SPICE subcircuit
echo "writing $netlist"
python3 "$root/tools/ctrl_spice.py" "$work/ldo_ctrl.json" "$cells" "$work/ldo_ctrl.sp"
mv "$work/ldo_ctrl.sp" "$netlist"
echo "done"
