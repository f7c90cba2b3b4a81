# DARSA

DARSA is a 16-word by 16-bit synchronous 6T SRAM hard macro on SKY130 for the local scratchpad of an inference accelerator. It writes and reads a full word every cycle at 50 MHz from 1.5 to 1.95 V and from -40 to 105 C. It is built from `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` alone. The cell is sized for read stability, and a transient negative bitline (Tran-NBL) write assist restores writability at the slow, cold, low-supply end: each column's write driver kicks a MIM coupling capacitor so that the low bitline goes briefly below ground.

Every access starts at the rising clock edge. The clock-high half is the access phase and the clock-low half precharges. Each column holds one data bit, so there is no column multiplexer and every write drives all sixteen columns.

```
            +---------+----------------------------------------------+
 A[3:0] --> | input   | row     | col 0 | col 1 | ...      | col 15  |
 D[15:0] -> | regs    | decoder |  16   |       |          |         |
 WEN, CEN ->| with    | and WL  | cells |                             |
 NBL_DIS -->| test mux| drivers +-------+-------+---------+-----------+
 test port->| control |         | precharge, write driver + NBL,     |
 CLK ------>| timer   |         | sense amplifier and output latch   |
            +---------+---------+------------------------------------+
                                   Q[15:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access; the clock stops low |
| CEN | in | chip enable, active low, registered |
| WEN | in | write enable, active low, registered |
| A[3:0] | in | word address, registered |
| D[15:0] | in | write data, registered |
| Q[15:0] | out | read data; changes only on a read and holds through writes and idle cycles |
| NBL_DIS | in | test: high keeps every NBL node at ground (assist off), registered with WEN |
| TSEL, TCEN, TWEN, TA[3:0], TD | in | test port for the March C- controller; TSEL high selects it, TD is broadcast to all sixteen data bits |
| VDD, VSS | supply | 1.5 to 1.95 V |

Address and data must be valid 2 ns before the rising edge and held 0.1 ns after it. The `macro` testbench holds them valid only in that window and drives their complement otherwise.

## Results

RESULTS_TABLE

## Run time

One `signoff sim signoff/darsa.toml macro --corner ss_cold` (four 661 ns runs of the whole core on transistors, in parallel on a machine shared with other runs) took 495 s of wall time, about 8 minutes a run. The other corners took 495 to 551 s. KLU is selected for every run because it cut a short core run from 155 s to 91 s. CI_TIME_LINE

## Running it

The main testbench writes and reads the checkerboard through the whole core on transistors:

    make
    signoff sim signoff/darsa.toml macro --corner tt

The unit tests (the butterfly measurement) run with:

    make test

CI runs `bash .ci/run`, which builds everything from source, runs `make test`, prints the pending list and runs `signoff run signoff/darsa.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, and is not a sign-off.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 | every simulation, through `signoff` |
| xschem | leaf-cell schematics, netlisted by the Makefile with the PDK's `xschemrc` |
| sky130A PDK under `$PDK_ROOT` | device models and the kit's standard cells used as testbench drivers and loads |
| Python 3 with numpy and pytest | the butterfly measurement and its tests |
| GNU make, rsync | the build and the copy of the locked limits |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematic and symbol each) |
| `spice/` | `column`, `decoder` and `darsa_core` as SPICE subcircuits, with estimated wire loads |
| `benches/` | ngspice testbenches; `gen_core_benches.py` writes `macro.sp`, `standby.sp` and `power.sp` |
| `darsa/` | the butterfly (largest-square) measurement |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
