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

The figures below come from the CI run of `bash .ci/run` on a clean clone of commit c2dc661 (`signoff run signoff/darsa.toml`, verdict SIGNOFF OPEN). Every one is from the schematic with estimated wire loads, because the column is not drawn yet. Worst means the worst over the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot) and, where seeds are named, over the mismatch samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Checkerboard and inverse written and read, tt | 0 bits | 0 | tt, both patterns | met |
| Checkerboard and inverse written and read, every corner | 0 bits | 0 | every corner, both patterns | met |
| Read access time, clock to Q | at most 6 ns | 3.22 ns | ss_cold | met |
| Read access time, stretch | at most 4 ns | 3.22 ns | ss_cold | met (stretch) |
| Every cell written with the assist off, 1.8 V | 0 bits | 0 | tt, both patterns | met (stretch) |
| Read SNM, mean minus 4 sigma over 200 seeds | at least 30 mV | 296 mV | sf_hot | met |
| Write time, worst of 200 seeds at 1.5 V | at most 2 ns | 0.20 ns | ss_cold | met |
| NBL level of the written low bitline | -100 to -300 mV | -129 mV | fs_cold (deepest -235 mV at sf_hot) | met |
| Unselected cells flipped by the NBL | 0 | 0 | every corner | met |
| Standby current, 1.95 V and 105 C, `darsa_core` | at most 10 uA | 1.34 uA | fs_cold | met |
| Average power, 1.8 V, 27 C, 50 MHz | at most 500 uW | 311 uW | tt | met |
| Wordline to NBL kick, worst of 200 seeds at 1.5 V | at most 0.5 ns | 0.35 ns | ss_cold | met (project row) |
| Sense margin (split at SAE less own offset), mean minus 4 sigma over 50 seeds | above 0 mV | 1424 mV | fs_cold | met (project row) |
| Hold SNM | at least 200 mV | 618 mV | ss_cold | met (project stretch row) |
| Write margin | at least 100 mV | 419 mV | fs_cold | met (project stretch row) |
| Model agreement, March C- bench and reset, controller flow | | | | not built, on the pending list |

The standby and power rows run on `darsa_core` alone until the March C- controller exists. The pending list in `signoff/pending` holds every part of the specification that is not built yet: the timed model, the controller and its flow, the drawn column, the datasheet and the planted faults.

## Run time

One `signoff sim signoff/darsa.toml macro --corner ss_cold` (four 661 ns runs of the whole core on transistors, in parallel on a machine shared with other runs) took 495 s of wall time, about 8 minutes a run. The other corners took 495 to 551 s. KLU is selected for every run because it cut a 101 ns run of the core at tt from 155 s to 91 s. The whole CI run of that commit took 23 minutes of wall time and 174 CPU-minutes on 8 cores.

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
| GNU make, git | the build, and the check that the generated decks are committed as generated |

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
