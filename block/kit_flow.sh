#!/usr/bin/env bash
# The block of the kit's cells through the flow on the kit's own sky130hd platform.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ -n "${FLOW_HOME:-}" ] || { echo "block kit: FLOW_HOME must name the flow folder of the OpenROAD flow scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "block kit: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
out="$root/build/block_kit"
netlist="$out/adder4x8.v"

rm -rf "$out"
mkdir -p "$out"
python3 "$root/block/adder4x8.py" --kit "$netlist"
python3 "$root/block/prove.py" "$netlist" --liberty "$liberty" --log "$out/proof.log"

threads=${ITSEL_FLOW_THREADS:-2}
start=$(date +%s)
make -C "$out" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/block/kit/config.mk" ITSEL_KIT_NETLIST="$netlist" WORK_HOME="$out" \
    NUM_CORES="$threads" finish
results="$out/results/sky130hd/adder4x8/base"
seconds=$(( $(date +%s) - start ))
cp "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.v" "$results/6_final.spef" "$out/"
echo "block kit: flow took $seconds s on $threads threads"
python3 "$root/block/report.py" --kit --flow "$out" --seconds "$seconds" --threads "$threads"
