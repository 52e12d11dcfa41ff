#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-$here/../../build/review}/cascode
mkdir -p "$run"

for corner in tt ss ff sf fs; do
    sed "s/sky130.lib.spice sf\$/sky130.lib.spice $corner/" "$here/cascode.sp" > "$run/$corner.sp"
    grep -q "sky130.lib.spice $corner\$" "$run/$corner.sp"
    (cd "$run" && OMP_NUM_THREADS=1 ngspice -b "$corner.sp" > "$corner.log" 2>&1) || {
        echo "cascode $corner: ngspice exited with an error, see $run/$corner.log"
        exit 1
    }
done

python3 "$here/cascode_table.py" "$run"
