#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
deck=$1
shift
run=${RUN_DIR:-$here/../../build/review}/$deck
mkdir -p "$run"

cd "$run"
OMP_NUM_THREADS=1 ngspice -b "$here/$deck.sp" > ngspice.log 2>&1 || {
    echo "$deck: ngspice exited with an error, see $run/ngspice.log"
    exit 1
}

if grep -Eiq '(^|[^_a-z])error|failed!|singular matrix' ngspice.log; then
    grep -Ei '(^|[^_a-z])error|failed!|singular matrix' ngspice.log
    echo "$deck: see $run/ngspice.log"
    exit 1
fi

for figure in "$@"; do
    grep -Eq "^$figure = [-+0-9.eEinf]+\$" ngspice.log || {
        echo "$deck: no figure $figure"
        exit 1
    }
done

grep -E '^[a-z_0-9]+ = |^[a-z]+( [a-z0-9%]+)*$' ngspice.log
