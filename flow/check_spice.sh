#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
netlist=${1:-build/flow/darsa_bist.spice}
[ -s "$netlist" ] || { echo "check_spice: no $netlist"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "check_spice: PDK_ROOT is not set"; exit 1; }
deck=build/flow/darsa_bist_op.sp
mkdir -p build/flow

# OPERATING POINT
# BIST_START low holds every flop cleared, so the outputs must sit at their reset levels.
cat >"$deck" <<DECK
* darsa_bist operating point in reset, kit cells at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $(pwd)/$netlist
vdd vdd 0 1.8
vclk clk 0 0
vstart start 0 0
vq q 0 0
xbist clk start done fail fa0 fa1 fa2 fa3 q q q q q q q q q q q q q q q q tsel tcen twen ta0 ta1 ta2 ta3 td vdd 0 darsa_bist
.control
set num_threads=1
op
echo "levels" \$&v(done) \$&v(fail) \$&v(fa0) \$&v(tsel) \$&v(tcen) \$&v(twen) \$&v(ta0) \$&v(td)
echo "supply_current_na" \$&@vdd[i]
.endc
.end
DECK
ngspice -b "$deck" >build/flow/darsa_bist_op.log 2>&1 || { tail -20 build/flow/darsa_bist_op.log; echo "check_spice: ngspice failed"; exit 1; }
python3 - build/flow/darsa_bist_op.log <<'PY'
import re
import sys

text = open(sys.argv[1]).read()
levels = re.findall(r"^levels((?: \S+){8})$", text, re.M)
current = re.findall(r"^supply_current_na (\S+)$", text, re.M)
if len(levels) != 1 or len(current) != 1 or re.search(r"^Error|error:", text, re.M | re.I):
    sys.exit("check_spice: the operating point was not read")
values = [float(value) for value in levels[0].split()]
expected = [0, 0, 0, 0, 1.8, 1.8, 0, 0]
wrong = [index for index, (value, level) in enumerate(zip(values, expected)) if abs(value - level) > 0.1]
print(f"reset levels {' '.join(f'{value:.3f}' for value in values)}; supply current {-float(current[0]) * 1e9:.1f} nA")
if wrong:
    sys.exit("check_spice: outputs off their reset levels")
PY
