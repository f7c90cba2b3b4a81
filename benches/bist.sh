#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/bist}
mkdir -p "$out"

# COMPILE
# The timing file defines what the model reads, so it goes first. Files without a
# timescale of their own get the bench's.
# The controller's clock gate is the kit's cell, taken from the kit's functional models.
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
sources=(rtl/timing/tt.svh rtl/darsa_model.sv rtl/darsa_bist.sv benches/bist_tb.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
for source in "${sources[@]}"; do
    [ -f "$source" ] || { echo "bist: missing $source"; exit 1; }
done
echo "+timescale+1ns/1ps" >"$out/bist.cmd"
iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -c "$out/bist.cmd" -o "$out/bist_tb.vvp" "${sources[@]}" \
    >"$out/compile.log" 2>&1 || { cat "$out/compile.log"; echo "bist: compile failed"; exit 1; }

# SIMULATE
status=0
vvp -n "$out/bist_tb.vvp" >"$out/sim.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -20 "$out/sim.log"
    echo "bist: simulation exited with $status"
    exit 1
fi

# RESULTS
# Case lines and the two figures are passed on. The model's own messages stay in sim.log,
# so that none of them reads as a figure.
grep -E '^case ' "$out/sim.log" || true
python3 - "$out/sim.log" <<'EOF'
import re
import sys

lines = open(sys.argv[1]).read().splitlines()
cases = [line for line in lines if line.startswith("case ")]
bad = [line for line in cases if not re.fullmatch(r"case \w+: (pass|FAIL \(\d+\) .*)", line)]
figures = {}
for line in lines:
    match = re.fullmatch(r"(failures|unknowns) = (\S+)", line)
    if match:
        figures.setdefault(match[1], []).append(match[2])
problems = [f"unparsed case line: {line}" for line in bad]
for name in ("failures", "unknowns"):
    values = figures.get(name, [])
    if len(values) != 1 or not values[0].isdigit():
        problems.append(f"{name}: expected one integer, found {values}")
if not cases:
    problems.append("no case lines")
missed = sum(int(re.search(r"\((\d+)\)", line)[1]) for line in cases if ": FAIL" in line)
if not problems and missed != int(figures["failures"][0]):
    problems.append(f"case lines add up to {missed} failures, the bench printed {figures['failures'][0]}")
if problems:
    print("\n".join(f"bist: {problem}" for problem in problems))
    sys.exit(1)
print(f"failures = {figures['failures'][0]}")
print(f"unknowns = {figures['unknowns'][0]}")
EOF
