Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. The table keeps each finding, its
severity, the fix taken into the plan (or the reason for none) and the test or run that covers it
now. A run named here is a bench of ``signoff/darsa.toml`` unless it says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input latches reopened at the falling clock while a wordline was still up. A read of one
       row followed by a write of another, with inputs changing 1 ns after the edge, let WR and the
       data gates rise before the old wordline fell, so the read row was overwritten.
     - high
     - The input registers close at the rising edge and reopen only after the wordline is down, WR
       is off and PCH_B is low.
     - ``macro`` (every read of word k is followed by a write of word k + 2 and a read of k + 1,
       address and data complemented outside their setup and hold window, ``nbl_dis`` 0 and 1,
       every corner)
   * - R2
     - The cell being written cancels the negative bitline. With a small coupling capacitor the
       fighting pull-up drives the floating NBL node back to ground within 0.1 to 0.2 ns, and the
       bitline then rises above ground with the footer off.
     - high
     - The coupling capacitor is sized for charge at fs_cold, the ballast capacitor sets the ratio,
       and a timer tap turns the footer back on before the wordline falls.
     - ``nbl`` with the selected cell flipping, every corner; ``write`` with 200 seeds, every corner
   * - R3
     - The output latch closed on the same edge that resets the sense amplifier, so Q could keep the
       reset level.
     - medium
     - A set-reset latch on the amplifier's two outputs.
     - ``macro`` samples Q before each next edge, after reads and through the following writes,
       every corner
   * - R4
     - The write bench had no source for the kick, because the kick taps are in the timer.
     - medium
     - ``write`` and ``nbl`` hold the column, ``control`` with its ``timer`` and one decoder row.
     - ``write`` prints the wordline-to-kick delay (``t_kick_ns``)
   * - R5
     - With one word a row the checkerboard depends on A[0] alone, so a stuck upper address bit
       leaves words unwritten while every read still returns the expected data.
     - medium
     - ``macro`` also counts storage nodes that differ from the pattern after the writes.
     - ``macro`` (storage checks of all 256 cells)
   * - R6
     - A synchronous controller reset needs a running clock, so the standby bench leaves the
       controller at its power-up state.
     - medium
     - Reset asserted by BIST_START low and released through a two-flop synchroniser.
     - Not built yet: the March C- controller is on the pending list.
   * - R7
     - NBL_DIS changing in the clock-high phase lifted a kicked bitline or delayed the kick.
     - low
     - NBL_DIS is registered with WEN.
     - ``macro`` drives NBL_DIS to the other level 1 ns after each edge and back 2 ns after the
       clock falls
   * - R8
     - Standby closed only without the speed exemption: about 59 um of short off PMOS leaked
       6.4 uA at ff, 1.95 V, 105 C.
     - medium
     - Every PMOS that is off in standby has L of 0.18 um or more.
     - ``standby`` at 1.95 V and 105 C, every corner
   * - R9
     - The bitline estimate was too low (12 to 15 fF against 22 to 29 fF), which made the NBL depth
       too shallow.
     - medium
     - Bitline and NBL node estimated at 22 to 29 fF; the ballast capacitor sets the ratio.
     - ``nbl`` at every corner on the schematic with estimated wire loads
   * - R10
     - The read SNM budget ignored the kit's mismatch (threshold sigma near 64 mV at 0.42/0.15 um).
     - medium
     - Cell sized for mismatch, with a longer access device and a single-finger pull-down.
     - ``snm`` with 200 seeds at every corner (the read SNM goals)
   * - R11
     - The sign-off's CPU time was under-estimated.
     - medium
     - Budget restated at about 50 minutes on 8 cores; function runs hold ``darsa_core`` alone and
       the macro runs start first.
     - Measured times of one macro run at ss_cold and of the whole CI run, in the README
   * - R12
     - The planned sf and fs corners were swapped relative to this kit's model sections.
     - high
     - Corners renamed and reassigned (fs_cold, sf_hot).
     - The locked corner list; ``write`` and ``nbl`` at fs_cold and sf_hot

Cases from the second review
----------------------------

A second review read the plan and the specification and simulated nothing. Each case was then
checked against the built design with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench held the bitline split at SAE against the sense amplifier's offset. With SAE fired
       by an inverter chain and no mismatch in the core runs, an early SAE tap passes every row
       while many columns would misread on silicon.
     - medium
     - A seeded read bench of the column with ``control``, ``timer`` and one decoder row finds
       this amplifier's own offset by bisection in the same mismatch draw.
     - ``sense`` with 50 seeds at every corner, and the goals ``sense_margin_4sigma_*``
       (mean minus 4 sigma of the margin above 0 mV)
   * - S2
     - The plan gave a hold time but no setup time. An address that settles in the predecoder
       after WL_EN rises pulses the previous word's wordline, and ``macro``, with inputs changing
       1 ns after the edge, gave 19 ns of setup.
     - medium
     - A setup time of 2 ns and a hold time of 0.1 ns are stated with the ports, and ``macro``
       holds address and data valid only in that window, with their complement outside it.
     - ``macro`` at every corner
   * - S3
     - Nothing runs the March C- controller into the transistor core, so a swapped test address
       bit or an inverted test WEN leg passes every row.
     - medium
     - Not built yet. The controller's row on the pending list carries the rule: ``darsa`` at tt
       with BIST_START high through the first write element and nine addresses of the next,
       checking the addressed word after each write and that BIST_FAIL stays low.
     - Pending (``darsa_bist``)

Review of the drawn column
--------------------------

The plan for drawing the column and closing the corners was reviewed by reading and arithmetic
against the built netlists. The table keeps the findings that this part of the work answers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The assist's value was unmeasured. Every cell wrote with the assist off, and in the
       ``nbl`` circuit at tt the selected cell flipped about 0.07 ns after the wordline reached
       50%, before the kick, so no figure showed what the negative bitline buys.
     - medium
     - ``write`` drives NBL_DIS from a parameter and prints a 0/1 ``writes`` figure beside a
       clamped write time. Stretch rows hold the yield and the worst write time with the assist
       off, and a supply sweep finds the lowest supply that still writes every seed.
     - ``write`` rows ``write_yield``, ``write_yield_no_assist`` and ``write_time_no_assist``
       (200 seeds, fs_cold and ss_cold); ``make write-vmin``
   * - T2
     - The disturb margin was shown at one depth only: ``nbl`` counts flips at the depth that
       the kick happens to reach, so a cell one sigma from flipping passes.
     - medium
     - A ``disturb`` bench sweeps BL below ground under a cell with its wordline low and prints
       the flip level.
     - ``disturb`` with 200 seeds at sf_hot and ff_hot, and the goals ``disturb_4sigma_*``
       (mean plus 4 sigma at or below -600 mV)
   * - T3
     - CI cost growth. The first CI run took 174 CPU-minutes, and the new 200-seed runs, the
       extracted column, the model and the controller would add to it.
     - medium
     - The core benches let the time step grow to 1 ns in the quiet half of each cycle, and the
       DC sweeps of ``wm`` and ``disturb`` take coarser steps where the figure allows. A
       looser charge tolerance and device bypass were tried on ``macro`` and rejected, because
       at ss_cold they moved the access time by 5% and 1%.
     - ``.ci/run`` prints its wall time and the CPU time of its children; the README records
       both. The CI runs with the drawn column took 236 to 318 CPU-minutes and 30 to 41
       minutes, and the CI runs of be149fe and 3985112, with the model and the controller,
       271.5 and 283.3 CPU-minutes and 48 min 51 s and 51 min 4 s, over the targets of 200
       CPU-minutes and 40 minutes, which stay on the pending list (``ci_cost``)
   * - T4
     - The kick delay was measured only in the slice, whose lumped loads stand in for the other
       fifteen columns.
     - low
     - ``macro`` prints its own wordline-to-kick delay on the write of word 1.
     - ``macro`` (``t_kick``), compared with ``write`` in the design notes
   * - T5
     - A run of ``darsa`` with the controller's flow netlist holds 3.8 GB against 2.6 GB for
       the core alone, and signoff starts the five ``standby`` runs and the ``power`` run side
       by side, so eight parallel runs on a 24 GB machine would have been killed for memory.
     - high
     - ``.ci/run`` sets the number of parallel runs from the free memory at 3.9 GB a run.
     - The CI run of be149fe (six runs side by side, no run killed, ``standby`` and ``power``
       started together)
   * - T6
     - Icarus refused a testbench's ``force`` on one bit of a word of the model's unpacked
       array, so no March C- fault could be injected into the model.
     - medium
     - The model's array is packed (``logic [0:15][15:0] mem``).
     - ``bist``, whose fault cases must each raise BIST_FAIL with the right first address
   * - T7
     - The operating point of ``march`` converged only by ngspice's transient fallback (a note
       of signoff), which can leave a latch or flop of the controller unsettled at time 0.
     - low
     - None needed so far: BIST_START is low at time 0, so every flop of the controller is
       held in reset, and every cell and output latch of the core is set by ``.ic``.
     - ``march`` (no wrong word and BIST_FAIL low at tt)
   * - R14
     - The NBL fault could not move the extracted column. A slip in the schematic alone fails
       LVS, and under a layout fault only labelled nets can be probed, while the slice read
       inner nodes and set 34 of them with ``.ic``.
     - high
     - BL, BLB and the NBL node are labelled in the column's top cell. The column's own bench
       powers the column up with every wordline high to write the background through the ports,
       writes one cell the other way with the kick, reads every word back through Q, and takes
       every figure from labelled nets. The planted slip is drawn in the layout script and the
       schematic alike.
     - ``signoff/column.toml`` row ``nbl_level_column`` and its fault
       ``coupling_cap_half_side``
   * - R16
     - The assist-off write rows would have measured the assist on, because ``write.sp`` tied
       NBL_DIS low, and once driven, a cell that writes only with the assist would have voided
       its run.
     - medium
     - As T1: the kick delay is not measured with the assist off, and ``writes`` and the clamped
       write time keep such a cell in the count.
     - ``write`` rows at ``nbl_dis = 1``
   * - R17
     - The capacitor-ratio table could not fail, because the level on BL lags the NBL node and
       no tolerance was set.
     - medium
     - Both ``nbl`` benches print the NBL node's step across the kick edge and
       VDD*Ck/(Ck+Cb+Cbl+Cn) from the same run's small-signal capacitances of BL and the NBL
       node on the extracted column.
     - ``nbl`` row ``nbl_ratio`` (within 15% at every corner)
   * - R13
     - The model's fault could not fail its row. A late SAE tap or a weak Q driver moves the
       block simulations and the transistor read by the same amount, so ``access_error_pct``
       stays put, and the only absolute bound was the 6 ns limit.
     - high
     - The model prints its own access time, a sum of the block delays, and a project row holds
       it to 4 ns at every corner. The planted slip is sized to cross that row.
     - ``model`` row ``model_access`` and its fault ``sae_last_tap``
   * - R15
     - The model's setup and hold check clashed with the controller's bench. Icarus does not
       evaluate ``$setuphold``, and a behavioural check sees the controller's test-port outputs
       change at the clock edge itself, which breaks the 0.1 ns hold on every edge.
     - high
     - The check is behavioural code in the model. The controller's bench passes the test port
       through a delay that stands for the controller's clock-to-Q, and the flow's constraints
       time that path against the hold (``set_output_delay -min -0.1``).
     - ``bist`` (fault-free run and a late-address case), and the flow's hold slack
       (``flow_hold_slack``)


Review of the replica timing plan
---------------------------------

The plan to time the read and write edges from replicas of the bitline, and to land CI on a
machine of two cores, was reviewed by reading and arithmetic before work started. Rows whose
fix is not built yet are on the pending list and say so here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A precharge that ends by itself in clock-low closes the input registers (OPEN is
       NOR(CLK, PCH_B, WR)) several ns before the setup window, and with the clock stopped the
       bitlines and RBL float, so a common droop becomes a split and the RBL detector fires on
       the first read after a stop of a microsecond at 105 C.
     - high
     - Precharge stays on while CLK is low. Only PCH_B leaves the WL_EN gate, and PCH_B must be
       off before any wordline rises. Taking PCH_B out of the gate is held back until the
       replicas time SAE and the kick (see the design notes), so WL_EN still waits for PCH_B.
     - ``macro`` row ``precharge_lead`` (every access, every corner) and ``stop`` row
       ``clock_stop_reads`` (a 0 and a 1 read after the clock stopped low for 1 us, sf_hot and
       ff_hot)
   * - R19
     - At fs_cold and ss_cold the written bitline is still at +44 to +45 mV when the footer
       opens, and a later start of the kick follows it almost mV for mV, so a start above
       about +75 mV breaks the -100 mV floor.
     - high
     - The footer release, the kick and the wordline of a write wait for the write replica
       (a copy of the write driver on WBL, drawn in the replica column). Not wired into the
       control block yet.
     - ``nbl`` rows ``footer_release_level``, ``wordline_start_level`` and
       ``nbl_margin_fs_cold``, on the pending list until the write replica times the write
   * - R20
     - A copy of ``wl_driver`` from WL_EN gives RWL = NOT WL_EN, high in standby, and RWL at
       the driver end leads column 15's wordline.
     - high
     - RWL comes from a copy of a row's NAND3 and ``wl_driver``, loaded like one wordline. The
       k sweep (``make replica-k``) drives RWL this way from WL0's decoder lines, with its load
       trimmed for the replica's own cells, and chose k = 4.
     - ``doc/replica_k.rst`` (outside CI) and ``signoff/replica_column.toml`` row
       ``rbl_fall_replica``; the sense rows on the far column with the replica in the same draw
       wait for the replica's wiring
   * - R21
     - A self-timed write end would cut the assist-off writes first, and the clamped write time
       of a seed that never writes would then pass the assist goal.
     - high
     - A write's wordline ends at the clock's fall, as today. ``write`` lets the clock fall and
       reads ``writes`` after the wordline is down.
     - ``write`` rows with the assist on and off, 200 seeds at fs_cold and ss_cold
   * - R22
     - CI took 225 to 283 CPU-minutes, 113 to 142 minutes on two cores against 120.
     - high
     - A table of each bench's run time in the README, costed rows, and the cost work in the
       costliest benches. ``macro`` found no lever inside the 1% rule (see the pending list).
     - The README's bench table, and ``ci_cost`` on the pending list while it does not fit
   * - R23
     - Noise near the RBL detector's trip could fire SAE twice.
     - medium
     - The detector's output is held until clock-low. Not built yet.
     - Pending with the replica wiring
   * - R24
     - BIST_START rising in clock-high would give the controller a runt clock pulse through
       a plain gate, and the idle controller's clock tree costs about 1.3 pJ a cycle.
     - medium
     - The controller's clock passes through the kit's latch-based clock gate enabled by
       BIST_START.
     - ``bist`` case ``gated_clock`` (no pulse shorter than the clock-high phase, none while
       BIST_START is low), the reset case, ``march``, the flow's slack, and ``power``
   * - R25
     - The MIMs over the array put the full-swing KICK plate above the bitlines, about 90 mV a
       fF at 1.95 V against 49 mV of room at sf_hot.
     - medium
     - For the array block. The MIMs stay in the column's periphery.
     - Not yet applicable
   * - R26
     - The replica column's lines cross both of its edges, so abutted to column 15 its VSS-tied
       wordlines would short the array's wordlines.
     - high
     - For the array block: a spacer, dummy column or cut lines between them.
     - Pending with the array block

   * - R27
     - ``write`` decided "assist off" from its own parameter, and the macro's ``nbl_dis = 1``
       runs measure no kick, so an NBL_DIS left unconnected would pass every assist-off row.
     - high
     - ``write`` writes each seed with the assist and again with the NBL_DIS pin high, and
       prints the lowest level of the NBL node and of the written bitline in each.
     - ``write`` rows ``no_assist_nbl_node`` and ``no_assist_bitline`` (within 10 mV of
       ground) and ``assist_bitline`` (inside the NBL window), 200 seeds at every corner
   * - R28
     - The slice stood in for fifteen columns with capacitors sized at tt and 1.8 V, and the
       model read 4 to 6% fast against the whole core at every corner.
     - medium
     - Each control line of the slice carries one kit device of fifteen times the width of
       each gate on it, plus fifteen times the extracted wire. The slice and ``macro`` still
       differ by 5 to 16% on the kick and SAE delays (see the design notes).
     - The ``macro`` figures ``t_kick`` and ``t_sae`` against the ``write`` and ``model``
       slices, recorded in the design notes; ``slice_agreement`` on the pending list
   * - R29
     - The model's timing files were not rebuilt by CI, so a change to the slice left a stale
       ``rtl/timing/``.
     - medium
     - The ``model`` bench compares the timing file that it writes with the committed one of
       its corner.
     - ``model`` row ``model_timing_stale``, at most 0 at every corner
   * - R30
     - ``write`` read the cell before the clock fell, so a write undone at the wordline's fall
       passed.
     - medium
     - ``write`` lets the clock fall and reads ``writes`` once the wordline is down.
     - ``write`` rows ``write_yield`` and ``write_yield_no_assist``
   * - R31
     - ``march`` gave the whole macro's NBL_DIS pin no source, so the March C- row passed with the
       pin floating, and its operating point failed on the floating kick line until the run
       reached its time-out in the CI run of d5080ab.
     - medium
     - The generator drives NBL_DIS low through a buffer, as in ``standby`` and ``power``.
     - ``march`` row ``march_run``; a run that does not finish fails the row
