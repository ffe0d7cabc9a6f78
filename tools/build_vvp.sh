#!/bin/sh
# Compile a co-simulation top of the logic for d_cosim, into the path given or
# build/casel_lane_cosim.vvp. The top is casel_lane_cosim unless a second argument names another
# (casel_clockpath_cosim for the clock-path bench).
# ngspice loads the image through its Icarus shim (simulation="ivlng"), which it finds as
# ivlng.so beside its code models. The package must come before the modules that import it.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/casel_lane_cosim.vvp}
top=${2:-casel_lane_cosim}
mkdir -p "$(dirname "$out")"
sources=$(ls "$root"/rtl/*.sv | grep -v '/casel_pkg\.sv$')
iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -s "$top" -o "$out" \
    "$root/rtl/casel_pkg.sv" $sources
