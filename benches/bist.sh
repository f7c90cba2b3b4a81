#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/bist}
mkdir -p "$out"

# SOURCES
# The same testbench runs twice, once on the controller's RTL and once on its routed netlist
# from the stock flow. The controller's clock gate, and every cell of the netlist, come from
# the kit's functional models.
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/flow/results/sky130hd/darsa_bist/base/6_final.v
for source in rtl/timing/tt.svh rtl/darsa_model.sv rtl/darsa_bist.sv "$netlist" benches/bist_tb.sv \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$source" ] || { echo "bist: missing $source"; exit 1; }
done

# COMPILE AND SIMULATE
# The timing file defines what the model reads, so it goes first. Files without a timescale
# of their own get the bench's.
# USE_POWER_PINS stays undefined, because the netlist's cells have no supply pins and the
# kit's powered models would leave them unknown.
# UNIT_DELAY gives the kit's flops a 10 ps clock-to-Q. They then change a time step after the
# edge that reaches them all through the zero-delay clock tree, so no capture depends on the
# simulator's event order. The customary 1 ns would fall on the bench's own checks.
simulate() {
    local level=$1 controller=$2
    echo "+timescale+1ns/1ps" >"$out/$level.cmd"
    iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY='#0.01' -c "$out/$level.cmd" \
        -o "$out/$level.vvp" rtl/timing/tt.svh rtl/darsa_model.sv "$controller" benches/bist_tb.sv \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >"$out/${level}_compile.log" 2>&1 \
        || { cat "$out/${level}_compile.log"; echo "bist: $level compile failed"; exit 1; }
    local status=0
    vvp -n "$out/$level.vvp" >"$out/${level}_sim.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -20 "$out/${level}_sim.log"
        echo "bist: $level simulation exited with $status"
        exit 1
    fi
}

simulate rtl rtl/darsa_bist.sv
simulate gate "$netlist"

# RESULTS
# Case lines are passed on, those of the netlist marked "gate", and the two figures add up
# both runs. The model's own messages stay in the logs, so that none of them reads as a figure.
python3 - "$out/rtl_sim.log" "$out/gate_sim.log" <<'EOF'
import re
import sys

problems = []
totals = {"failures": 0, "unknowns": 0}
for level, path in zip(("rtl", "gate"), sys.argv[1:]):
    lines = open(path).read().splitlines()
    cases = [line for line in lines if line.startswith("case ")]
    bad = [line for line in cases if not re.fullmatch(r"case \w+: (pass|FAIL \(\d+\) .*)", line)]
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(failures|unknowns) = (\S+)", line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    found = [f"unparsed case line: {line}" for line in bad]
    for name in totals:
        values = figures.get(name, [])
        if len(values) != 1 or not values[0].isdigit():
            found.append(f"{name}: expected one integer, found {values}")
    if not cases:
        found.append("no case lines")
    missed = sum(int(re.search(r"\((\d+)\)", line)[1]) for line in cases if ": FAIL" in line)
    if not found and missed != int(figures["failures"][0]):
        found.append(f"case lines add up to {missed} failures, the bench printed {figures['failures'][0]}")
    problems += [f"{level}: {problem}" for problem in found]
    for line in cases:
        print(line if level == "rtl" else f"gate {line}")
    if not found:
        for name in totals:
            totals[name] += int(figures[name][0])
if problems:
    print("\n".join(f"bist: {problem}" for problem in problems))
    sys.exit(1)
print(f"failures = {totals['failures']}")
print(f"unknowns = {totals['unknowns']}")
EOF
