#!/bin/sh
# Compile the logic's lane top for d_cosim, into the path given or build/casel_lane_cosim.vvp.
# ngspice loads the image through its Icarus shim (simulation="ivlng"), which it finds as
# ivlng.so beside its code models. The package must come before the modules that import it.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/casel_lane_cosim.vvp}
mkdir -p "$(dirname "$out")"
sources=$(ls "$root"/rtl/*.sv | grep -v '/casel_pkg\.sv$')
iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -s casel_lane_cosim -o "$out" \
    "$root/rtl/casel_pkg.sv" $sources
