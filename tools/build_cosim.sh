#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build_cosim.sh  Icarus image of integral_path for d_cosim
# ----------------------------------------------------------------------------

set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
output=$1
library=${NGSPICE_LIBRARY:-/usr/local/lib/ngspice}

# ---------------------------------------------------------------- checks
# ivlng.so runs the image through libvvp and loads ivlng.vpi by itself, so
# nothing else is built here. Fail early if either is missing.
for file in ivlng.so ivlng.vpi; do
    if [[ ! -f $library/$file ]]; then
        echo "$0: $library/$file not found (set NGSPICE_LIBRARY)" >&2
        exit 1
    fi
done

# ---------------------------------------------------------------- compile
mkdir -p "$output"
iverilog -g2012 -Wall -s integral_path_cosim \
    -o "$output/integral_path_cosim.vvp" \
    "$root/benches/cosim/integral_path_cosim.sv" \
    "$root/rtl/integral_path.sv" \
    "$root/rtl/gain_ladder.sv"

echo "$output/integral_path_cosim.vvp"
