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
| BIST_START | in | test: high runs March C-; low resets the controller at once, with its release synchronised to CLK |
| BIST_DONE, BIST_FAIL | out | March C- finished; a read miscompared |
| BIST_FADDR[3:0] | out | first failing address, held until BIST_START falls |
| TSEL, TCEN, TWEN, TA[3:0], TD | in | `darsa_core` only: the test port that the controller drives; TSEL high selects it, TD is broadcast to all sixteen data bits |
| VDD, VSS | supply | 1.5 to 1.95 V |

Address and data must be valid 2 ns before the rising edge and held 0.1 ns after it. The `macro` testbench holds them valid only in that window and drives their complement otherwise.

## The drawn column

One column is drawn in Magic from Tcl scripts under the kit's ordinary logic rules: sixteen bitcells (a 5.40 x 1.055 um thin cell with the two halves drawn as mirror images), the PMOS precharge and equaliser, the write driver with its 3 x 3 um coupling MIM and 3.9 x 9.19 um ballast MIM, and the sense amplifier, whose input and cross-coupled pairs are mirror images about the column's centre line. The column is 5.40 um wide and 52.6 um tall, and sixteen of them abut side by side. BL, BLB, VDD, VSS, D, DB and Q run on fixed metal2 tracks, and the wordlines and periphery control lines cross the column edge to edge. `make layout` writes `build/layout/column.gds`, and `doc/column.png` is rendered from it by `layout/render.py` (`make doc/column.png`).

![The drawn column](doc/column.png)

`signoff/column.toml` checks the column alone: zero DRC errors in the KLayout and Magic decks, an LVS match (137 devices, 26 ports), and the NBL level of its own write, with its controls driven by transistors of the testbench. The column powers up with every wordline high so the background is written through the ports, then word 0 is written the other way with the kick while the fifteen other cells hold the state that the negative bitline disturbs, and every word is read back through Q. `signoff/darsa.toml` lists the column with its layout, so `macro`, `write`, `nbl`, `sense`, `standby` and `power` simulate its extracted netlist, while `snm`, `wm` and `disturb` keep the schematic bitcell.

### The replica column

The replica column will time the read and write edges in place of a fixed delay. It is drawn from the column's own leaves at the same 5.40 um pitch and 52.6 um height, and its sixteen cells hang on RBL (the BL side) and WBL (the BLB side). The cells of rows 0 to 3 are tied cells (`xschem/replica_cell`, the bitcell as drawn with Q held at VSS and QB at VDD by local interconnect), and their wordlines meet on a metal2 strap in the empty centre track as RWL. The twelve other cells have their wordlines strapped to VSS. The precharge, the sense amplifier (SAE held at VSS, Q left open) and the write driver give RBL and WBL the periphery load of BL and BLB. The write driver's D is held high and DB low, so WR discharges WBL through the driver's own stack, NBL node and kick, as a written bitline is discharged.

| Port | Function |
|---|---|
| RWL | wordline of the four tied cells, which discharge RBL |
| PCH_B | precharge and equaliser of RBL and WBL, active low |
| WR, NBL_HOLD, NBL_KICK | the write driver's enable, footer and kick, which discharge WBL |
| RBL | read replica bitline |
| WBL | write replica bitline |
| VDD, VSS | supply |

The number of tied cells was chosen with `make replica-k`, which draws and extracts the replica column for k = 1 to 4 and reads word 0 of the column slice beside it, with RWL driven from the same decoder lines as WL0 and loaded like it (`doc/replica_k.rst`). A first-cut detector, a skewed inverter with a 3.0/0.15 um PMOS and a 0.42/0.15 um NMOS driving one of our inverters, trips with the read column split by 397 mV at tt, 359 mV at fs_cold and 407 mV at ss_cold for k = 4. Fewer cells give a larger split, so k = 4 is the closest to the 150 to 190 mV aimed at, and the trip is still 0.43 to 0.69 ns ahead of the timer's SAE at these corners. The larger split is needed, because over 50 seeds of mismatch its sigma is 62 mV at fs_cold and 76 mV at ss_cold, and the mean less four sigma of the split less the amplifier's offset is then 103 mV at both corners against the 50 mV aimed at.

`signoff/replica_column.toml` checks the replica column alone: zero DRC errors in both decks, an LVS match (137 devices, 9 ports), and the RBL fall time from RWL at 50% to RBL at half the supply, with the controls driven by transistors of the testbench and each replica bitline loaded by a detector. RWL must stay low while WR is high. Otherwise the discharged RBL turns on the write driver's keeper on WBL, and WBL settles 20 to 50 mV above ground instead of going below it. Every horizontal line of the replica column crosses its edges as in the column, so it cannot abut column 15, where its tied wordlines would short the array's wordlines to VSS.

## The timed model and the controller

`rtl/darsa_model.sv` is a timed SystemVerilog model of `darsa_core` for logic simulation. Its delays (clock to wordline, wordline to SAE, SAE to Q, wordline to storage-node crossing) and its NBL depth come from one corner's file in `rtl/timing/`, which the `model` bench writes from block simulations at that corner: reads of a 0 and a 1 and one write on the column slice with the extracted column. The model's access time is the sum of the three read delays. The bench then runs the model in Icarus and reads one word of the whole core on transistors, and prints the difference between the two access times (`access_error_pct`). An access that breaks the 2 ns setup or the 0.1 ns hold, or sees an unknown input, gives an unknown result, as the datasheet describes. `make model-timing` runs the bench at the five corners and copies each corner's file to `rtl/timing/`, where it is committed as generated. The committed files are the same, byte for byte, as those that the model bench wrote in the CI run named under Results.

`rtl/darsa_bist.sv` is the March C- controller. It drives the core's test port, compares every read on all sixteen bits and reports BIST_DONE, BIST_FAIL and the first failing address. `benches/bist_tb.sv` is its self-checking testbench around the model, with a fault-free run, stuck-at, transition, address-decoder and coupling faults forced into the model's array from the testbench, a late-address case, and a reset test with the clock held low that counts every unknown output bit. `flow/run.sh` takes the controller through the PDK's stock OpenROAD flow for sky130hd at 50 MHz, times it at the slow and fast corners with a 5% derate, and `make bist-netlist` converts the routed netlist to a SPICE subcircuit on the kit's cells (`flow/to_spice.py`). The `bist` bench runs the testbench a second time with that routed netlist in place of the RTL, on the kit's functional cell models with a 10 ps clock-to-Q on every flop, and marks the case lines of this run with `gate`. Both runs add up in the bench's two figures, and a missing netlist fails the bench. `spice/darsa.spice` places that netlist beside `darsa_core`, and `standby`, `power` and `march` simulate the whole macro with it. `march` raises BIST_START at tt and runs the first March C- element and nine addresses of the next on transistors, checking the addressed word after each write and that BIST_FAIL stays low.

The datasheet is `doc/datasheet.rst`. Its table of figures by corner, `doc/datasheet_figures.rst`, is written by `sweeps/datasheet_table.py` from a CI run's values, and its plots by `make plots` (`sweeps/plots.py`) from bench runs of their own.

## Results

The figures below come from the CI run of `bash .ci/run` on a clean clone of commit e2d90d1 with an empty HOME: `signoff run signoff/column.toml` and `signoff run signoff/replica_column.toml` ended SIGNOFF PASS, and `signoff run signoff/darsa.toml` ended SIGNOFF OPEN, with every failing item on the pending list, which is not a sign-off. Every figure of that run equals that of the CI run of d5080ab before it, except March C- on transistors, which reached its time-out there (design notes). Extracted means the drawn column's extracted netlist with the control, timer, decoder and input registers from their schematics, and, in `standby`, `power` and `march`, the controller's flow netlist on the kit's cells. Schematic means the schematic cell alone. Model means the timed model with its corner's parameters from the same run. Worst is over the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot) and, where seeds are named, over the mismatch samples. `doc/datasheet.rst` has every figure by corner.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Checkerboard and inverse written and read, tt | 0 bits | 0 | tt, both patterns | extracted | met |
| Checkerboard and inverse written and read, every corner | 0 bits | 0 | every corner, both patterns | extracted | met |
| Read access time, clock to Q | at most 6 ns | 3.53 ns | ss_cold | extracted | met |
| Read access time, stretch | at most 4 ns | 3.53 ns | ss_cold | extracted | met (stretch) |
| Every cell written with the assist off, 1.8 V | 0 bits | 0 | tt, both patterns | extracted | met (stretch) |
| Read SNM, mean minus 4 sigma over 200 seeds | at least 30 mV | 296 mV | sf_hot | schematic | met |
| Write time, worst of 200 seeds at 1.5 V | at most 2 ns | 0.333 ns | ss_cold | extracted | met |
| NBL level of the written low bitline | -100 to -300 mV | -126 mV | fs_cold (deepest -246 mV at sf_hot) | extracted | met |
| Unselected cells flipped by the NBL | 0 | 0 | every corner | extracted | met |
| NBL level, column alone (`signoff/column.toml`) | -100 to -300 mV | -130 mV | fs_cold (deepest -237 mV at sf_hot) | extracted | met |
| Standby current, 1.95 V and 105 C, controller idle | at most 10 uA | 1.37 uA | fs_cold | extracted | met |
| Average power, 1.8 V, 27 C, 50 MHz, controller idle | at most 500 uW | 370 uW | tt | extracted | met |
| Model's access time against a read of the whole core | within 15% | 7.4% | fs_cold | model | met |
| March C- testbench around the model, failed checks | 0 | 0 | Icarus, RTL and routed netlist | model | met |
| Unknown controller outputs after reset, clock held low | 0 | 0 | Icarus | RTL | met |
| Controller's route violations in the stock flow | 0 | 0 | sky130hd | flow | met |
| Controller's worst setup slack, slow and fast, 5% derate | at least 0 ns | 5.698 ns | slow | flow | met |
| Controller's worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.212 ns | fast | flow | met |
| Model's own access time | at most 4 ns | 3.24 ns | ss_cold | model | met (project row) |
| Model's write time | at most 2 ns | 0.306 ns | ss_cold | model | met (project row) |
| Model's NBL depth | -100 to -300 mV | -126 mV | fs_cold | model | met (project row) |
| Model's timing file against the committed one, differing delays | 0 | 0 | every corner | model | met (project row) |
| March C- through the controller on transistors, wrong words and BIST_FAIL | 0 | 0 | tt | extracted | met (project row) |
| Wordline to NBL kick, worst of 200 seeds at 1.5 V | at most 0.5 ns | 0.465 ns | ss_cold | extracted | met (project row) |
| PCH_B at 90% before any wordline at 10% | at least 0 ns | 0.128 ns | ff_hot | extracted | met (project row) |
| NBL node step against the capacitor ratio | within 15% | 4.4% | fs_cold | extracted | met (project row) |
| Reads of 0 and 1 after the clock stopped low for 1 us, column slice | 0 bits | 0 | sf_hot and ff_hot | extracted | met (project row) |
| NBL node's lowest level with NBL_DIS high, 200 seeds | within 10 mV of ground | -0.80 mV | ff_hot | extracted | met (project row) |
| Written bitline's lowest level with NBL_DIS high, 200 seeds | within 10 mV of ground | -4.2 mV | ff_hot | extracted | met (project row) |
| Written bitline's lowest level with the assist, 200 seeds | -100 to -300 mV | -117 mV | fs_cold | extracted | met (project row) |
| Written bitline when NBL_HOLD falls | within 10 mV of ground | +74 mV | ff_hot (+36 mV at fs_cold, the least) | extracted | unmet, pending |
| Written bitline when the wordline reaches 10% | at most +10 mV | 1.11 V | sf_hot (0.89 V at ss_cold, the least) | extracted | unmet, pending |
| NBL level at fs_cold | at most -150 mV | -126 mV | fs_cold | extracted | unmet, pending |
| RBL fall time from RWL, replica column alone (`signoff/replica_column.toml`) | 0.05 to 0.24 ns | 0.076 to 0.197 ns | ff_hot to ss_cold | extracted | met (project row) |
| Sense margin, mean minus 4 sigma over 50 seeds | at least 50 mV | 1212 mV | fs_cold | extracted | met (project goal) |
| Write margin, mean minus 4 sigma over 200 seeds | at least 100 mV | 305 mV | fs_cold | schematic | met (project goal) |
| Hold SNM, mean minus 4 sigma over 200 seeds | at least 200 mV | 555 mV | ss_cold | schematic | met (project goal) |
| Disturb flip level, mean plus 4 sigma over 200 seeds | at most -600 mV | -935 mV | sf_hot | schematic | met (project goal) |
| Access time at tt | at most 1.3 ns | 1.75 ns | tt | extracted | unmet goal, pending |
| Access time at ss_cold | at most 2.7 ns | 3.53 ns | ss_cold | extracted | unmet goal, pending |
| Average power at tt, controller idle | at most 250 uW | 370 uW | tt | extracted | unmet goal, pending |
| Worst write of 200 seeds at fs_cold, 1.5 V, shortened by the assist | at least 15% | 0.7% | fs_cold | extracted | unmet goal, pending |
| Write yield with the assist off, 200 seeds at 1.5 V | 1 | 1 | fs_cold and ss_cold | extracted | met (project stretch row) |
| Write time with the assist off, worst of 200 seeds at 1.5 V | at most 2 ns | 0.337 ns | ss_cold | extracted | met (project stretch row) |

The controller's clock passes through the kit's latch-based clock gate (`sky130_fd_sc_hd__dlclkp_1`) enabled by BIST_START, so an idle controller's flops and clock tree are not driven. The average power at tt fell from 421 uW in the CI run of be149fe, with the clock ungated, to 370 uW, against 358 uW for `darsa_core` alone in the CI run of 817be8f. The pending list in `signoff/pending` holds the CI cost, a `tool:` row on how LVS compares MIM capacitors, the rows and goals that wait for the replica timing, each with its figure from the CI run above, and the parts of the replica timing not built yet: its wiring into the control block, the write replica, the precharge release, the kick delay's new meaning, the sense rows on the far column, the successor of the `sae_last_tap` fault, the array block, the slice's agreement with the macro and the renewed timing diagram.

Outside CI, `make crossings` ran each block's shortest bench once at the four crossings of the ranges (`doc/crossings.rst`), and every row held. `make write-vmin` swept the supply at fs_cold (`doc/write_vmin.rst`).

## What the assist buys

The cell is sized for read stability, yet it writes without the assist at every corner and supply that the specification names. In the CI run named under Results, `write` wrote each of 200 seeds at 1.5 V with the assist and again with NBL_DIS high: the worst write time with the assist off is 0.337 ns at ss_cold and 0.304 ns at fs_cold, against 0.333 ns and 0.301 ns with it, so the kick, which arrives after most cells have flipped, shortens the worst write by 2 to 4 ps (0.7% at fs_cold, against the 15% goal). With NBL_DIS high the NBL node stays within 0.8 mV and the written bitline within 4.2 mV of ground in every seed, so the pin does turn the assist off. The static write margin at fs_cold is 419 mV (mean of 200 seeds, sigma 29 mV, schematic), and the negative bitline adds its depth, 126 mV at fs_cold, on top. In supply it buys nothing here: in the `make write-vmin` record every seed writes down to 1.10 V with and without it, and at 1.00 V the wordline does not rise within the clock-high phase. The NBL_DIS screen therefore found no cell among 200 seeds at fs_cold and ss_cold that writes only with the assist, so on this design it can only find a cell whose write margin has gone to a defect, such as an open or resistive access device. The write replica, not built yet, is to open the footer and kick before the wordline rises, so that the assist acts while the cell flips.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Sense amplifier placed mirrored, inputs crossed | `tests/faults/sense_inputs_crossed.patch` | LVS of `signoff/column.toml` (the amplifier's drain nets are wired differently) |
| Coupling capacitor drawn and entered at half its side | `tests/faults/coupling_cap_half_side.patch` | `nbl_level_column` (-58 mV at tt and no deeper than -85 mV at any corner), with DRC and LVS still clean |
| SAE gated by the timer's last tap in place of its SAE tap | `tests/faults/sae_last_tap.patch` | `model_access` (the model's own access time, 6.30 ns against 3.31 ns at ss_cold in a run of the patched copy while the fault was made), while `model_access_error` still holds because the slice and the whole core move together |
| Descending March C- elements decoded one element off, so one of them counts up | `tests/faults/bist_descending_counts_up.patch` | `bist_bench` (15 failed checks in a run of the patched copy while the fault was made) |

The first two run in the faults check of `signoff/column.toml`, the last two in that of `signoff/darsa.toml`, on every CI run.

## Run time

A run of `darsa_core` holds about 2.6 GB and a run of `darsa` with the controller's cells about 3.8 GB, and signoff starts the five `standby` runs and the `power` run side by side. `.ci/run` therefore starts no more simulations at once than the free memory holds at 3.9 GB a run (six on this 24 GB machine).

In the CI run of e2d90d1 named under Results, the whole of CI took 73 min 32 s of wall time and 407.1 CPU-minutes (the children of `.ci/run`) on 8 cores. The table gives each bench's time in that run, summed over its runs from the times of the run folders (`python3 sweeps/bench_time.py build/signoff/darsa build/signoff/column build/signoff/replica_column`). Each run is one ngspice thread, so a folder's span is its CPU time, stretched by the runs beside it: six runs at once share this machine's memory and cache.

| Bench | Configuration | Runs | Minutes | Share |
|---|---|---|---|---|
| `macro` | darsa | 12 | 150.2 | 38% |
| `write` | darsa | 1,000 | 95.0 | 24% |
| `standby` | darsa | 5 | 41.1 | 10% |
| `sense` | darsa | 250 | 34.6 | 9% |
| `snm` | darsa | 1,005 | 17.0 | 4% |
| `march` | darsa | 1 | 15.8 | 4% |
| `wm` | darsa | 1,005 | 14.6 | 4% |
| `disturb` | darsa | 400 | 8.7 | 2% |
| `power` | darsa | 1 | 6.4 | 2% |
| `model` | darsa | 5 | 5.3 | 1% |
| `flow` | darsa | 1 | 2.6 | 1% |
| `nbl` | column | 5 | 1.3 | 0% |
| `stop` | darsa | 2 | 0.5 | 0% |
| `replica` | replica_column | 5 | 0.3 | 0% |
| `nbl` | darsa | 5 | 0.2 | 0% |
| `bist` | darsa | 1 | 0.0 | 0% |
| total | | 3,703 | 393.7 | 100% |

In the CI run of d5080ab before it, the whole of CI took 102 min 31 s and 506.2 CPU-minutes, the table summed to 469.3 minutes (`macro` 194.5, `write` 126.7, `standby` 41.7), and `march` reached its 30-minute time-out. There the decks of `macro`, `standby`, `power`, `march` and the model bench's whole-core read ran on ngspice's default of two threads (design notes), so twelve threads shared eight cores. One thread a run cut `macro` by 23% and the whole of CI by 28% of its wall time, and `march`, with its operating point repaired, took 15.8 minutes. These times are also longer than those of earlier CI runs on an earlier machine: the CI run of be149fe took 48 min 51 s and 271.5 CPU-minutes, and here the `write` run of seed 1 at tt took 8 s among six runs in CI and 4.4 s when its deck was run again alone.

On a machine of two cores CI would take about half the table's sum plus the build, about 200 minutes, which is an estimate and not a measurement. It is over the 110 of the 120 minutes that CI has there, so `taskset -c 0,1 bash .ci/run` has not been run and the CI cost stays on the pending list.

What was cut, each checked against the bench before it at tt and ss_cold (design notes): `write` writes each seed with the assist and then with NBL_DIS high in one run and leaves out the devices that the write path does not need, 6.2 CPU-s a seed against 16.6 for the two old runs at tt, every figure within 0.5%; `sense` places its offset probes from earlier probes' traces, 49 against 130 CPU-s for 10 seeds at tt and 70 against 106 at ss_cold, with the same offsets; the time step may grow to 1 ns in the quiet half of each cycle, which cut a `macro` run by a quarter; the DC steps of `wm` and `disturb` are coarser. A looser charge tolerance and device bypass were tried on `macro` and rejected, because they moved the access time at ss_cold by 5% and 1%. About two thirds of each short `write` run is ngspice expanding the kit's device models, which no bench setting reaches. Every simulation now sets `num_threads=1` through `[spice] init` in the three configurations. The `march` run's time-out is doubled to 60 minutes; it is listed first in `signoff/darsa.toml`, but signoff does not start the benches in the order listed, and in the CI run of e2d90d1 it still started after `write`, 51 minutes into the sign-off of `darsa`, and was the last run of the spec check to end.

The rows added with the replica timing cost little: `precharge_lead` and the three NBL_DIS rows are read from runs that `macro` and `write` already make, `footer_release_level`, `wordline_start_level` and `nbl_margin_fs_cold` from `nbl` (0.3 CPU-minutes), `clock_stop_reads` adds the `stop` bench (0.5), `model_timing_stale` compares files in the `model` bench, and `signoff/replica_column.toml` adds 0.3 CPU-minutes of simulation beside its DRC, LVS and extraction.

## Running it

The main testbench writes and reads the checkerboard through the whole core on transistors:

    make
    signoff sim signoff/darsa.toml macro --corner tt

The unit tests (the butterfly measurement, the check that the MIM sizes in the write driver's schematic equal the drawn plates, which LVS compares only by area, the model bench's parsing and the model's own checks, the netlist conversion, the plots and the datasheet table) run with:

    make test

The timed model, the controller's testbench and its flow run alone with:

    signoff sim signoff/darsa.toml model --corner tt
    signoff sim signoff/darsa.toml bist
    signoff sim signoff/darsa.toml flow

The column is drawn, checked and simulated alone with:

    make layout
    signoff run signoff/column.toml
    signoff run signoff/replica_column.toml

The records outside CI run with `make crossings` and `make write-vmin` (about 30 minutes each on 8 cores) and `make replica-k` (about a minute on 2 cores), each writing its page in `doc/`. `make model-timing` renews the committed timing files of the model (about 4 CPU-minutes), and `make plots` the datasheet's plots (about 20 CPU-minutes, mostly the 200-seed write run, and it reads the runs that `make model-timing` leaves in `build/model`).

CI runs `bash .ci/run`, which builds everything from source, runs `make test`, prints the pending list and runs `signoff run` on `signoff/column.toml`, `signoff/replica_column.toml` and then `signoff/darsa.toml`, and prints its own wall and CPU time. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, and is not a sign-off.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 | every simulation, through `signoff` |
| xschem | leaf-cell schematics, netlisted by the Makefile with the PDK's `xschemrc` |
| Magic 8.3 | the column's layout, drawn in batch from Tcl with the PDK's `magicrc`, and its extraction and DRC through `signoff` |
| Netgen, KLayout | LVS and the second DRC deck, through `signoff` |
| Python with the `klayout` module (`$PYTHON_EXE`) | the picture of the column |
| sky130A PDK under `$PDK_ROOT` | device models and the kit's standard cells used as testbench drivers and loads |
| Python 3 with numpy and pytest | the butterfly measurement, the model bench and the tests |
| matplotlib (from PyPI, installed by `.ci/run`) | the datasheet's plots and their tests |
| Icarus Verilog 13 | the timed model and the controller's testbench |
| Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` | the controller's stock flow for sky130hd, and its timing at the slow and fast corners |
| GNU make, git | the build, and the check that the generated decks are committed as generated |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematic and symbol each) |
| `spice/` | `column`, `decoder`, `darsa_core` and `darsa` as SPICE subcircuits, with estimated loads of the wires outside the drawn column |
| `rtl/` | the timed model, the March C- controller, and the model's timing files for each corner (generated by `benches/model.py`) |
| `flow/` | the controller's flow configuration, constraints, flow and timing scripts, and the conversion of its netlist to SPICE |
| `layout/` | the Magic Tcl scripts of the column and the replica column, one a leaf, the floorplan of shared tracks, and the picture's script |
| `benches/` | ngspice testbenches, the model bench (`model.py` with its slice decks and Icarus testbench) and the controller's testbench; `gen_core_benches.py` writes `macro.sp`, `standby.sp`, `power.sp`, `march.sp`, `column_nbl.sp` and `model_core.sp` |
| `sweeps/` | the records run outside CI: the crossings' configuration, the write supply floor and the replica column's k, each with the script that writes its page, the datasheet's plots and its table of figures |
| `darsa/` | the butterfly (largest-square) measurement |
| `signoff/` | the sign-off configurations (`darsa.toml`, `column.toml`, `replica_column.toml`), the locked limits and the pending list |
| `doc/` | the datasheet with its plots and generated table, design review, design notes, the generated records of the crossings and the supply floor, and the column's picture |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
