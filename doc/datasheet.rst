DARSA datasheet
===============

DARSA is a 16-word by 16-bit synchronous 6T SRAM hard macro on SKY130 for the local scratchpad
of an inference accelerator. It writes or reads one full word every cycle at 50 MHz from 1.5 to
1.95 V and from -40 to 105 C. The cell is sized for read stability, and a transient negative
bitline write assist kicks a ``cap_mim_m3_1`` capacitor in each column's write driver, so that
the low bitline goes briefly below ground while the cell is written. A built-in March C-
controller tests the array, and a test pin turns the assist off.

The macro contains the 6T array, a static NAND row decoder with wordline drivers, PMOS precharge
and equalise, the write drivers with their NBL capacitors, latch-type sense amplifiers with
set-reset output latches, and an inverter-chain sense-enable timer. Every control edge follows
the clock through the control block and the timer.

.. image:: column.png

The drawn column (sixteen bitcells on top, then precharge and equaliser, the write driver with
its two MIM capacitors, and the sense amplifier), 5.40 um wide and 52.6 um tall, rendered from
the GDS that ``make layout`` writes. Sixteen columns abut side by side.

Operation
---------

Every access starts at the rising clock edge, which registers CEN, WEN, NBL_DIS, the address
and the data. The clock-high half is the access phase and the clock-low half precharges, so the
clock must stay high for at least 10 ns and must stop low. A read drives Q to the addressed word
within the access time, and Q then holds through writes and idle cycles until the next read. A
write stores D in the addressed word within the clock-high phase. Each column holds one data
bit, so every write drives all sixteen bits.

.. list-table:: Ports of ``darsa``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - rising edge starts an access; the clock stops low
   * - CEN
     - in
     - chip enable, active low, registered
   * - WEN
     - in
     - write enable, active low, registered
   * - A[3:0]
     - in
     - word address, registered
   * - D[15:0]
     - in
     - write data, registered
   * - Q[15:0]
     - out
     - read data, changes only on a read
   * - NBL_DIS
     - in
     - test: high turns the write assist off, registered with WEN
   * - BIST_START
     - in
     - test: high runs March C-, low resets the controller at once
   * - BIST_DONE
     - out
     - March C- has finished
   * - BIST_FAIL
     - out
     - a read miscompared, valid with BIST_DONE
   * - BIST_FADDR[3:0]
     - out
     - first failing address, valid with BIST_FAIL
   * - VDD, VSS
     - supply
     - 1.5 to 1.95 V

The core alone, ``darsa_core``, has the functional ports, NBL_DIS and the test port (TSEL, TCEN,
TWEN, TA[3:0], TD) that the controller drives. TSEL high selects the test port in the input
registers, and TD is broadcast to all sixteen data bits.

Timing
------

::

                   |<-- setup 2.0 ns -->|<->| hold 0.1 ns
    CLK    ____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
    A, D,  XXXXXXXXX|====================valid====|XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
    CEN,
    WEN,
    NBL_DIS
    Q      ==============previous word==================|=====word read=============
                                        |<-- access -->|

.. list-table:: Timing at every corner
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock frequency
     - up to 50 MHz
   * - Clock high (access phase)
     - at least 10 ns
   * - Setup of A, D, CEN, WEN, NBL_DIS and the test port before the rising edge
     - 2.0 ns
   * - Hold after the rising edge
     - 0.1 ns
   * - Access time, clock 50% to the last Q bit at 50%, Q loaded by a kit inverter and 10 fF
     - 6 ns at most, by corner in the table of figures

The access time in the figures comes from the ``macro`` testbench, whose reads follow writes to
other words with the address and data complemented outside the setup and hold window. The model
bench's own read of one word, with the cells set by initial conditions, is 2% faster at
ss_cold, and both are listed.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.5 to 1.95 V
   * - Temperature
     - -40 to 105 C
   * - Clock
     - 50 MHz, stopped low in standby

The figures are judged at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, -40 C, high
capacitors), ff_hot (ff, 1.95 V, 105 C, low capacitors), fs_cold (slow nfet and fast pfet, 1.5
V, -40 C, low capacitors) and sf_hot (fast nfet and slow pfet, 1.95 V, 105 C, high capacitors).
The standby current is taken at 1.95 V and 105 C for every process, and the average power at 1.8
V and 27 C.

Figures by corner
-----------------

Extracted means the drawn column's extracted netlist with the control block, timer, decoder,
input registers and the controller's flow netlist as schematics or kit cells. Schematic means the
schematic bitcell alone. Model means the timed SystemVerilog model with that corner's
parameters.

.. include:: datasheet_figures.rst

.. image:: access.png

Write assist and the NBL_DIS test pin
-------------------------------------

The write driver pulls the low bitline onto its column's NBL node, which a footer holds at
ground. A timer tap then opens the footer and drops the kick line, which couples the NBL node and
the bitline below ground through a 3 x 3 um MIM capacitor against a 3.9 x 9.19 um ballast MIM. A
later tap closes the footer again while the wordline is still high. The depth is set by the
capacitor ratio against the extracted bitline.

.. image:: nbl_wave.png

NBL_DIS high keeps every footer on and the kick line high, so a write has no assist. A tester
runs its patterns, or March C- through BIST_START, once with NBL_DIS low and once with it high.
A cell that passes only with NBL_DIS low writes only with the assist and is screened out.

On this design the assist buys little margin. Over 200 seeds at 1.5 V in the CI run named in
the table of figures, the worst write time is 0.301 ns with the assist and 0.304 ns without it at
fs_cold, every seed writes with the assist off at fs_cold and ss_cold, and with NBL_DIS high the
NBL node and the written bitline stay within 0.8 mV and 4.2 mV of ground. Every seed writes down
to 1.10 V with and without it (``make write-vmin``). The write-time plot below is from an earlier
``make plots`` run, made with the write bench before each seed's two writes were folded into one
run, when the same worst writes read 0.306 and 0.308 ns. The screen can therefore only
find a cell whose write margin has gone to a defect, such as an open or resistive access device.

.. image:: write_spread.png

Read stability and disturb
--------------------------

The read and hold butterflies of the schematic cell at sf_hot, the corner with the smallest read
SNM, are below. The read SNM over 200 seeds and the disturb flip level of a cell whose bitline is
driven below ground with its wordline low are in the table of figures. The flip level lies at
least 600 mV below ground at mean plus 4 sigma at sf_hot and ff_hot, against a deepest NBL of
about -250 mV at sf_hot, so no unselected cell on a negative bitline flips.

.. image:: butterfly.png

Built-in March C-
-----------------

Raising BIST_START with the clock running releases the controller through a two-flop
synchroniser. It then runs March C- over the sixteen words through the test port, one operation
a cycle: up (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up (r0). Each read is
compared on all sixteen bits at the next rising edge. BIST_DONE rises at the 164th rising edge
after BIST_START rises (3.28 us at 50 MHz), with BIST_FAIL and BIST_FADDR valid, and all three
hold until BIST_START falls. The controller's clock passes through the kit's latch-based clock gate
(``sky130_fd_sc_hd__dlclkp_1``) enabled by BIST_START, so an idle controller draws no clock power,
and BIST_START rising while the clock is high gives no short clock pulse. BIST_START low resets
the controller at once, returns the test port
to idle (TSEL low) and clears the results. The input registers ignore the functional pins while
TSEL is high, but the three cycles before the controller takes the test port are ordinary
accesses, so CEN must be held high from BIST_START to BIST_DONE. NBL_DIS has no test source and
still acts during March C-, which gives the assist screen above.

In the CI run named in the table of figures, the controller's testbench around the timed model
(tt timing) passed its fault-free run, the late-address case and one or more injected faults of
each class that March C- detects (stuck-at, transition, address decoder and coupling, each with
the right first failing address), with no failed check, and its reset test with the clock held
low left no unknown output bit. Through the stock OpenROAD flow for sky130hd at 50 MHz the
controller routed with no violation, with a worst setup slack of 5.698 ns and a worst hold slack
of 0.212 ns at the slow (ss, 1.44 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5% derate.
On transistors at tt (``march``), the controller's flow netlist wrote every word of the first
element and nine words of the next with no wrong word, and BIST_FAIL stayed low.

Timed model
-----------

``rtl/darsa_model.sv`` models ``darsa_core`` for logic simulation. One corner's file from
``rtl/timing`` is compiled ahead of it (for example ``iverilog -g2012 rtl/timing/tt.svh
rtl/darsa_model.sv ...``). Each file is written by the model bench from that corner's block
simulations: clock to wordline, wordline to SAE and SAE to Q on the column slice with the
extracted column, and the write time and NBL depth of one write. The model's access time is the
sum of the three read delays, and it prints its figures at time 0.

An input that changes within the setup and hold window of an access, or is unknown at the edge,
makes that access unknown: a read drives Q to X, and a write stores X in the addressed word, or
in every word when the address or enable is in doubt. A write also stores X if the clock falls
before it completes or if the NBL depth lies outside -300 to -100 mV. The array is ``mem``, a
packed array in which ``mem[word][bit]`` can be forced from a testbench.
