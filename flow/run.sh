#!/bin/bash
# Sequencer through the stock OpenROAD flow into OUT, with its routed netlist as Verilog and SPICE
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUT}")
python=${PYTHON:-python3}
results=$out/results/sky130hd/sequencer/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# flow, from scratch
# The flow's own Makefile breaks when it inherits the jobserver of a
# parallel make, so it runs without the caller's make flags.
mkdir -p "$out"
rm -rf "$out"/{logs,objects,reports,results} "$out"/sequencer_routed.*
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "error: the flow failed, see $out/flow.log" >&2
    exit 1
fi

# routed netlist and its SPICE
cp "$results/6_final.v" "$out/sequencer_routed.v"
cd "$root"
"$python" -m piglux.seq_flow spice "$out/sequencer_routed.v" --spef "$results/6_final.spef" \
    --cells "$cells" --out "$out/sequencer_routed.spice" \
    --ports "clk pd start cycles[0] cycles[1] cycles[2] cycles[3] cycles[4] cycles[5] led_on sample ready bias_en rst swap cmclk frame_clk guard_clk"
