#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ -n "${FLOW_HOME:-}" ] || { echo "block: FLOW_HOME must name the flow folder of the OpenROAD flow scripts" >&2; exit 1; }
kit="$FLOW_HOME/platforms/sky130hd"
threads=${ITSEL_FLOW_THREADS:-2}

# CELLS AND PLATFORM
# --kit routes the same structure in the kit's cells on the flow's own sky130hd platform.
if [ "${1:-}" = "--kit" ]; then
    [ -n "${PDK_ROOT:-}" ] || { echo "block: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
    out="$root/build/block_kit"
    netlist="$out/adder4x8.v"
    rm -rf "$out"
    mkdir -p "$out"
    python3 "$root/block/adder4x8.py" --kit "$netlist"
    python3 "$root/block/prove.py" "$netlist" --log "$out/proof.log" \
        --liberty "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    settings=(ITSEL_NETLIST="$netlist")
    report=(--kit)
else
    out="$root/build/block"
    platform="$out/platform"
    cells=$(cd "$root" && python3 -m itsel.layout.library)
    fillers=$(cd "$root" && python3 -m itsel.layout.library --kind fill)
    for cell in $cells; do
        for view in "build/lef/$cell.lef" "build/gds/$cell.gds"; do
            [ -f "$root/$view" ] || { echo "block: $view is missing; run make layout" >&2; exit 1; }
        done
    done

    rm -rf "$out"
    mkdir -p "$platform"
    for file in config.mk make_tracks.tcl fastroute.tcl setRC.tcl rcx_patterns.rules fill.json sky130hd.lyt sky130hd.lyp; do
        cp "$kit/$file" "$platform/"
    done
    printf '\n# ITSEL\nITSEL_CELLS := %s\nITSEL_FILL_CELLS := %s\ninclude %s/block/platform.mk\n' \
        "$cells" "$fillers" "$root" >> "$platform/config.mk"

    # ONE LEF, SITE FIRST
    lefs="$root/build/lef/itsel_tall.lef"
    for cell in $cells; do lefs="$lefs $root/build/lef/$cell.lef"; done
    {
        printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
        for lef in $lefs; do
            grep -v -E '^(VERSION|BUSBITCHARS|DIVIDERCHAR|END LIBRARY)' "$lef"
        done
        printf 'END LIBRARY\n'
    } > "$platform/itsel.lef"
    settings=(PLATFORM_DIR="$platform")
    report=()
fi

# FLOW
start=$(date +%s)
make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" "${settings[@]}" \
    WORK_HOME="$out" NUM_CORES="$threads" finish
results="$out/results/sky130hd/adder4x8/base"
seconds=$(( $(date +%s) - start ))
cp "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.v" "$results/6_final.spef" "$out/"
echo "block: flow took $seconds s on $threads threads"
python3 "$root/block/report.py" "${report[@]}" --flow "$out" --seconds "$seconds" --threads "$threads"
