Design notes
============

We keep one note for each design failure met while building the macro, with its cause and the fix, and a few records that the design rests on. Figures come from runs at the corner named, on the schematic with estimated wire loads until the column was drawn, and on the extracted column where a note says so.


Write margin read low with a fast bitline ramp
----------------------------------------------

The first ``wm`` bench ramped the bitline at 10 mV/ns, and the flip lagged the static trip point, so ``wm_mv`` read 5 to 15 mV low (407 against 412 mV at fs_cold, 627 against 636 mV at tt). A slower ramp of 2 mV/ns was tried next, and the note below records why that did not settle the figure either.

Sense amplifier favoured the stored bit
---------------------------------------

The first sense amplifier drove its set-reset latch through the upper device of each NAND stack, so the input load on OUT_L and OUT_R depended on the stored bit. A scratch sense bench at fs_cold read the stored value against a 5 mV split of the other sign, and 30 seeds at a 30 mV split all failed. OUT_L and OUT_R now gate the grounded device of each stack, the nominal decision is correct at 2 mV, and 25 of 30 seeds resolve 30 mV.

Write driver too slow for the footer release
--------------------------------------------

With the WR line gating both 2.5 um stacks directly, the write draft of the ``nbl`` circuit at fs_cold brought the low bitline to 50 mV only 0.56 ns after WR, later than NBL_HOLD fell, so the kick started from a charged bitline and reached -104 mV. Each write driver now has its own skewed two-inverter WR buffer, which also cuts the WR load from 5.2 to 2.0 fF a column, and the bitline reaches 50 mV about 0.3 ns after WR at fs_cold.

Negative bitline shallow at fs_cold
-----------------------------------

With a 2.5 x 2.5 um coupling capacitor and a 5 x 5 um ballast the ``nbl`` circuit reached -123 mV at fs_cold and -239 mV at sf_hot. The written cell is still flipping when the footer opens, so the kick starts from about +30 mV. A 3 x 3 um coupling capacitor with a 6 x 6 um ballast keeps the ratio and adds charge, and gives -149 mV at fs_cold and -259 mV at sf_hot.

Write margin moved with the time step
-------------------------------------

The slower ramp did not settle ``wm``: with a 1 ns maximum step the figure moved by up to 20 mV (fs_cold, tt, ss_cold), because the state drifts slowly near the trip point and the integration error decides when it crosses over. The bench now sweeps BL by DC from the Q-high state, driven at the cell's pin, since a series resistor made the pin jump at the flip and the measure interpolated between the two levels. Steps of 0.9, 0.45 and 0.18 mV now agree within 0.6 mV at every corner. For the 200-seed runs at every corner the step was then raised to 1.8 mV at 1.8 V, which moved the nominal figure by at most 0.43 mV at tt, fs_cold and sf_hot and cut a run by a third.

Input register too slow for a falling input
-------------------------------------------

In a scratch setup bench at ss_cold a falling address input needed about 0.8 ns before the clock to be captured, because the minimum-width PMOS stack of the multiplexer and the 0.42 um input gate charged the storage node slowly. The multiplexer stacks and the input gate are now twice as wide, and the same bench captures a falling input that arrives 0.41 ns before the clock, with the hold time still below zero at ff_hot.

Sense offset search stalled near the offset
-------------------------------------------

The first ``sense`` bench required OUT_L and OUT_R to differ by half the supply at the end of every bisection step. At fs_cold one seeded amplifier met a step 0.1 mV from its offset and was still regenerating 1.5 ns after SAE, so the run ended without a figure. Each step now reads only which of OUT_L and OUT_R is lower, and the search fails only when its decisions never bracket the offset.

Kick released together with WR
------------------------------

The first control block released NBL_KICK and WR from the same delayed clock, and in a scratch sequence bench at ff_hot NBL_KICK began to rise only 6 ps after WR had fallen to 90%, so the order at the end of a write was not assured. NBL_KICK is now released by its own gate on a tap two stages further down the falling-edge chain, and PCH_B moved two stages later to stay last. The same bench now shows at least 77 ps between WR at 90% and NBL_KICK at 10% at every corner.

Registered inputs shorted to their pins
---------------------------------------

The first ``macro`` run at tt counted 488 errors: no word was written and Q never moved. The core's registered nets were named ``cen``, ``a0`` and ``d0`` beside the ports ``CEN``, ``A0`` and ``D0``, and ngspice folds case, so every input register's output was tied to its own pin. The registered nets now carry an ``_r`` suffix, and the same run gives no error.

Write bench counted an unwritten cell as fast
---------------------------------------------

With NBL_DIS driven from a parameter, ``write`` clamps the write time of a cell that never flips to the rest of the run after the wordline. The first run window ended at 4.5 ns, and at fs_cold, 1.0 V with the assist off the wordline crossed 50% at 2.64 ns, so an unwritten cell reported 1.86 ns and met the 2 ns limit. The run now lasts 5 ns, which keeps the clamp above 2 ns while the wordline rises before 3 ns, true down to 1.0 V at fs_cold.

Disturb sweep ended before the hot cells flipped
------------------------------------------------

The first ``disturb`` bench swept BL from 0 to -VDD. At tt the cell flipped at -1.43 V, but at sf_hot and ff_hot it still held at -1.95 V and the measure found nothing, which voids the run. In a probe at sf_hot the cell flipped at -2.33 V, at ff_hot at -3.26 V, and at the crossing fs_hot it held to -5 V. The sweep now runs to -5 V, and a cell that still holds there is given -5000 mV. The hot corners are not the weak ones: in the nominal runs the cell flips at -785 mV at ss_cold, -905 mV at fs_cold and -645 mV at the crossing sf_cold (sf, 1.5 V, -40 C).

Sixteen cells written at once by one write driver
-------------------------------------------------

The column's own ``nbl`` bench sets its background by raising all sixteen wordlines in one write, because a layout fault leaves no inner node to set with ``.ic``. At tt the operating point left every cell at 0, and one write driver could not pull BLB low enough against sixteen pull-ups, so no cell flipped and every read returned 0. The bench now powers the column up with every wordline, WR and D already high, so the write driver holds BLB low while the cells come up and every cell starts at 1. A separate idle copy of the column, on its own steady supply, gives the small-signal capacitances.

Ballast plate too wide for the column
-------------------------------------

The ballast capacitor was a 6 x 6 um plate. In a 5.40 um column the binding rule is not the capm spacing but capm.2b, which keeps bottom plates 1.2 um apart across the column edge, so a plate can be at most 3.92 um wide. The ballast is now 3.9 x 9.19 um, which keeps (w + 0.15)(l + 0.15) within 0.02% of the 6 x 6 um plate.

Vias too close across abutted columns
-------------------------------------

The sense amplifier and the write driver each passed DRC alone with via1 cuts centred on the edge VSS tracks, but two abutted columns put those cuts 0.15 um apart against 0.17 um. The cuts now sit 0.09 um inside the sense amplifier's edge, and 0.01 um off the track centre in the write driver, and a three-column scratch array is clean in both decks.

Write driver loaded BL more than BLB
------------------------------------

In the first drawn write driver the keeper gates crossed on two metal1 jogs at different heights, and the D track ended 0.55 um before the DB track, so BL carried 0.1 fF more than BLB. The keepers are now cross-coupled locally through poly and local interconnect and D and DB end at the same height, which leaves 0.02 fF between the two bitlines.

Footer released before the bitline was low on the extracted column
------------------------------------------------------------------

With the extracted column in the ``nbl`` slice, the wordline and WR lines carry more than the estimates (15 columns of extracted wire, 2.1 fF a column on WL against 0.5 fF estimated), and the kick tap of the timer, which follows the clock rather than the wordline, came 0.12 ns after WL at tt. The footer opened with BL still at +85 mV at fs_cold and +97 mV at ss_cold, and the written low bitline reached only -48 mV and -76 mV, outside the -100 to -300 mV window. The third timer stage, which sets the kick tap, now has L = 0.7 um instead of 0.35 um, and the three stages after the kick tap have L = 0.35 um instead of 0.5 um, so SAE keeps its place. The slice then gives -129 mV at fs_cold, -158 mV at ss_cold, -199 mV at tt, -209 mV at ff_hot and -251 mV at sf_hot, and SAE at ss_cold fires at 3.34 ns against 3.43 ns before.

Disturb weakest at the cold corners
-----------------------------------

The ``disturb`` goals sit at sf_hot and ff_hot, where the negative bitline is deepest, but the cell itself is easier to flip from BL when cold. Outside CI we ran ``signoff sim signoff/darsa.toml disturb`` with 200 seeds at ss_cold and fs_cold on the schematic cell. At ss_cold the flip level ran from -892 to -697 mV with a sigma of 35.6 mV, so mean plus 4 sigma is about -643 mV. At fs_cold it ran from -1087 to -797 mV with a sigma of 45.6 mV, about -723 mV. Both stay below -600 mV, so no change was made, but the margin at ss_cold is 43 mV against several volts at the hot corners. The crossing sf_cold (sf, 1.5 V, -40 C) gave -646 mV on the nominal cell, the lowest of all.

Kick delay in the macro against the slice
-----------------------------------------

``macro`` measures the wordline-to-kick delay on the write of word 1 with the extracted column (``t_kick``). In the runs made with ``signoff sim signoff/darsa.toml macro`` at tt and ss_cold it read 0.245 ns at tt, 1.8 V and 0.412 ns at ss_cold, 1.5 V. The ``write`` slice on the same netlists gave 0.258 ns and 0.346 ns at the same corners and supplies. The slice reads 66 ps short at ss_cold, so its 200-seed ``kick_delay`` row has that much less margin to its 0.5 ns bound than the figure shows.

Estimated wire loads that remain
--------------------------------

Every wire inside the drawn column is extracted, and the estimates of the wordlines across the columns and of the column control lines along the periphery are gone from ``darsa_core``. These estimates remain, all for wires outside the drawn column:

- ``darsa_core``: OPEN to the 23 input registers, 20 fF, and each data bit and its complement from the register to the column, 5 fF each.
- ``decoder``: each of the eight predecode lines, 10 fF, and WL_EN up the rows, 20 fF.
- ``write``, ``nbl`` and ``sense`` slices: the fifteen columns they leave out, as one capacitor a line (WL0 48 fF, PCH_B 55 fF, WR 61 fF, NBL_HOLD 132 fF, NBL_KICK 71 fF, SAE 139 fF), each fifteen times one column's gate charge plus the wire of the extracted column on that line; WL_EN 65 fF, LOW0 19 fF, OPEN 87 fF, and D and DB 5 fF each.
- Q's wire to the output pin, 10 fF, in every bench that loads Q.

Write supply floor set by the periphery
---------------------------------------

``make write-vmin`` (page ``doc/write_vmin.rst``) wrote every one of 200 seeds at fs_cold down to 1.10 V, with the assist and without it, within the clock-high phase at 50 MHz. At 1.00 V every run gave no value in both cases, because the wordline never reached 50% of the supply within that phase: the control, decoder and wordline driver, not the cell, set the floor. So on this column the assist buys no supply, and the NBL_DIS screen found no seed that writes only with the assist at 1.5 V or at 1.1 V. In the CI run of commit 817be8f the worst write time of 200 seeds at 1.5 V was 0.334 ns with the assist and 0.337 ns without it at ss_cold, and 0.306 ns and 0.308 ns at fs_cold, so the kick, which comes after most cells have flipped, saves 1 to 3 ps. Its margin is its depth below ground (129 mV at fs_cold) on top of a static write margin of 419 mV at fs_cold (mean of 200 seeds, sigma 29 mV). The screen can therefore find only a cell whose write margin a defect has taken, not a mismatch tail.

NBL step against the capacitor ratio
------------------------------------

The ``nbl`` slice prints the NBL node's step across the kick edge beside VDD*Ck/(Ck + Cb + Cn + Cbl), with Cbl and Ck + Cb + Cn taken as small-signal capacitances of BL and of the NBL node in the same run's extracted netlist, and Ck from the kit's MIM model at the corner. The table is from the CI run of ``bash .ci/run`` on a clean clone of commit 817be8f (``signoff run signoff/darsa.toml``, bench ``nbl``, extracted column). Cb is the ballast's value from the kit's model at the corner, and Cn is the NBL node's total less Ck and Cb. All capacitances are in fF, levels in mV.

=======  =====  =====  =====  =====  =====  =====  =====  ========
Corner   Ck     Cb     Cbl    Cn     Ratio  Step   Start  BL level
=======  =====  =====  =====  =====  =====  =====  =====  ========
tt       19.85  75.65  20.79  23.82  255.0  257.1  23.8   -199.2
ss_cold  23.48  87.21  21.24  24.31  225.4  219.7  43.6   -157.7
ff_hot   16.61  65.08  20.57  23.23  258.2  265.6  14.4   -209.3
fs_cold  16.61  65.08  21.30  24.86  194.9  190.4  45.0   -128.9
sf_hot   23.48  87.21  20.40  22.78  297.6  288.1  -6.5   -251.1
=======  =====  =====  =====  =====  =====  =====  =====  ========

The step and the ratio agree within 3.2% at every corner. The bitline ends shallower than the node's step by its start level and by the lag behind the driver's stack, which is why the level itself is not held to the ratio. The extracted BL is 20.4 to 21.3 fF against the 22 to 29 fF that the plan estimated for BL and the NBL node together, and the NBL node's own Cn is another 23 to 25 fF, mostly the footer's and the data devices' junctions.

The retimed kick tap left the ``kick_delay`` row at 0.468 ns, worst of 200 seeds at sf_hot and 1.5 V, 32 ps inside its 0.5 ns bound, and ``macro`` reads the delay 66 ps longer than the slice at ss_cold. Both are within their bounds today, but the kick tap has little room left.

Force refused on a word of the model's array
--------------------------------------------

The first timed model kept its array as ``logic [15:0] mem [0:15]``, and Icarus 13 refused a testbench's ``force`` on one bit of one word of it ("cannot %force/vec4 to the word of a variable array"), so no March C- fault could be injected. The array is now packed, ``logic [0:15][15:0] mem``, and ``force``, ``release`` and plain hierarchical assignment on ``mem[word][bit]`` all work from the ``bist`` testbench.

Hold check caught a race in the testbench
-----------------------------------------

The model's behavioural setup and hold check made the first fault-injection code of the ``bist`` testbench give unknown results, because that code raced the clock edge. The race was in the testbench, not in the controller or the model, and was fixed there. The controller's test port reaches the model through a 0.3 ns transport delay that stands for the controller's clock-to-Q, and the flow times the real path against the 0.1 ns hold (``set_output_delay -min -0.1``).

Initial conditions slowed the model's core read
-----------------------------------------------

The model bench's read of the whole core first set all 256 cells and the output latches with ``.ic``, and its operating point took most of a 94 s run at tt. Each ``.ic`` node cost about 0.1 s. Only the word that is read and the output latches are set now, the other cells settle to one side in the operating point, and the run takes 28 s with the same access time to five digits.

Model reads 4 to 6% fast against the whole core
-----------------------------------------------

In the ``make model-timing`` run the model's access time, the sum of clock to wordline, wordline to SAE and SAE to Q on the column slice, is below the model bench's read of the whole core at every corner: 1.673 against 1.764 ns at tt, 3.31 against 3.462 ns at ss_cold, 1.302 against 1.387 ns at ff_hot, 2.478 against 2.632 ns at fs_cold and 1.54 against 1.636 ns at sf_hot, an error of 4.4 to 6.1% against the 15% limit. The sign never changes, so the slice's lumped loads of the other fifteen columns make the path a little lighter than the whole core. We have not traced the difference to one block, and the model was not corrected for it.

Controller's cells add a gigabyte to a run
------------------------------------------

With the controller's flow netlist beside the core, a ``standby`` run at ff_hot held 3.8 GB against 2.6 GB for ``darsa_core`` alone (``signoff sim`` with ``/usr/bin/time``), and the ``march`` run at tt reported 3.7 GB. The controller is about 160 kit cells, and each transistor costs ngspice about 0.85 MB with the kit's models, as the core's do. signoff starts the five ``standby`` runs and the ``power`` run side by side, and six such runs would not fit in 23 GB, so ``.ci/run`` now allows 3.9 GB a run when it sets the number of parallel runs (five on a 24 GB machine, against eight before).


WL_EN without PCH_B put the kick late
-------------------------------------

We took PCH_B out of the WL_EN gate, which was NAND3(PCH_B, CLKD, CENB). In ``macro`` at tt PCH_B then reached 90% only 39 ps before the selected wordline reached 10%, and a scratch slice bench gave 50 ps at ff_hot. A PCH_B pull-up of 8 um instead of 4 um and a CLKB pull-down of 2 um instead of 1 um restored 185 ps at tt and 137 ps at ff_hot in ``macro``, and the slice's clock to wordline fell from 749 to 559 ps at tt and from 1554 to 1145 ps at ss_cold. The access time barely moved (1.752 to 1.723 ns at tt), because SAE still comes from the timer. The NBL kick comes from the timer too, so the wordline now led it by more: ``write`` with 10 seeds at 1.5 V read a wordline-to-kick delay of 0.63 to 0.79 ns at ss_cold and sf_hot against the 0.5 ns bound of ``kick_delay``. We put the control block back as it was. PCH_B leaves the WL_EN gate together with the replica timing, which starts the kick and SAE from the replicas rather than from the clock.

Detector trip limited by its own output
---------------------------------------

In the replica column's k sweep (``make replica-k``) a detector NMOS of 0.42/2.0 um gave a 528 mV split of the read column at fs_cold with k = 4, against 404 mV with L = 0.15 um. The long gate loaded RBL, and the trip was set by how fast the output rose rather than by its threshold. The detector is now a 3.0/0.15 um PMOS over a minimum NMOS. Wider PMOS only added load (359, 364 and 372 mV for 3, 6 and 8 um).

Replica wordline late against the far column
--------------------------------------------

The first k sweep loaded RWL with WL0's 48 fF, but the four tied cells and their strap add 7.3 fF over one cell, so RWL arrived 24 ps after WL0 at fs_cold and the split at the trip read 547 mV. The sweep now subtracts the replica's own load for each k, and RWL then follows WL0 within 2.2 ps at every corner run.

Write replica held up by RWL
----------------------------

With RWL high during a write, WBL stopped at +50 mV at tt and +27 mV at ss_cold, and took 3.8 ns to reach 10% of the supply at tt. The discharged RBL turns on the write driver's keeper on the WBL side, against its own pull-down. Leaving QB of the tied cells free gave the same result in a schematic check, so the tie stays, and the control block must keep RWL low while WR is high.

Clock-stop bench wrote in its read cycle
----------------------------------------

The first ``stop`` bench changed WEN and D 1 ns after the edge of the read that follows the 1 us stop, as the core benches do. The slice has no input registers, so at sf_hot the control block saw the write mid-cycle, SAE barely rose and word 0 was written with 1 inside the read, which the bench counted as a wrong read. WEN and D now change 2 ns after the clock falls, and both reads are correct at sf_hot and ff_hot, with the bitlines within 0.01 mV of the supply during each stop.


Write bench's assist-off runs folded in at a third of the cost
--------------------------------------------------------------

``write`` now writes each seed with the assist and then again with NBL_DIS high in one run, leaves out the idle wordline drivers and the buffers of inputs that never move, and runs through the whole clock-high phase with a 1 ns step ceiling. With the default tolerances that ceiling moved the write time by +2.6% (tt) and +4.7% with NBL_DIS high against the old bench, so the bench sets ``chgtol=1e-15 trtol=1``. Without mismatch (the run decks of ``signoff sim signoff/darsa.toml write --samples 20`` at tt and ss_cold, 1.5 V, rerun with ``MC_MM_SWITCH=0``) and with the old capacitor loads, the new bench read 0.2219 against 0.2213 ns (tt) and 0.2729 against 0.2729 ns (ss_cold) with the assist, 0.2237 against 0.2227 and 0.2756 against 0.2754 ns with NBL_DIS high, and a kick delay of 0.3427 against 0.3426 and 0.3649 against 0.3644 ns: every figure within 0.5%. A seed now takes 6.2 CPU-s for both writes against 16.6 CPU-s for the two old runs at tt. Seed by seed the write times differ by up to 22%, because the left-out devices no longer take mismatch draws, so each seed draws another cell; the worst of 20 seeds went from 0.268 to 0.250 ns at tt.

Sense offset search in fewer probes
-----------------------------------

``sense`` found the amplifier's offset by eight transient bisection steps of 1.0 to 1.6 ns each. It now places each probe where the line through the output traces of the two nearest earlier probes crosses zero, stops a probe once one output is below a fifth of the supply, and ends when two probes 1 mV apart disagree, so it finds the offset that the bisection finds. Over 10 seeds of ``signoff sim signoff/darsa.toml sense`` the offsets were equal seed by seed at tt and ss_cold, and the split at SAE moved by at most 0.1%, from the read's coarser 20 ps print step. The 10 seeds took 49 against 130 CPU-s at tt and 70 against 106 CPU-s at ss_cold. A stop condition met on the last point of a probe left a pause pending in ngspice, which ended the next probe at time 0; the bench runs such a probe again, and fails the run if that happens twice.

Slice still reads fast against the macro with device loads
----------------------------------------------------------

The column slice's stand-ins for the other fifteen columns are now kit devices of fifteen times each gate's width on each control line, plus fifteen times the extracted wire, in place of capacitors sized at tt and 1.8 V. We asked the slice and ``macro`` to agree within 5% on the wordline-to-kick and wordline-to-SAE delays at tt and ss_cold, and they do not. ``macro`` (``signoff sim signoff/darsa.toml macro --corner tt,ss_cold --at pattern=0 --at nbl_dis=0``, extracted column, write and read of word 1) read a kick delay of 0.245 ns at tt and 0.412 ns at ss_cold, and a wordline-to-SAE delay of 0.621 and 1.184 ns. The slice, without mismatch, read a kick delay of 0.233 ns at tt, 1.8 V (0.258 ns with the capacitors) and 0.361 ns at ss_cold (0.365 ns), from the ``write`` deck, and a wordline-to-SAE delay of 0.556 and 0.996 ns in the ``model`` bench's read of the slice. The slice is 5% short on the kick at tt, 12% at ss_cold, and 10% and 16% short on SAE. With the capacitors the kick delay was 5% long at tt and 11% short at ss_cold, so the form of the load does not close the gap at ss_cold. The column is extracted without wire resistance, so each control line is one node in the macro as in the slice, and the wire cannot explain it. The load devices' drains sit on fixed rails, while in the columns the sense amplifier's tail swings against its gate as SAE rises; but a scratch copy of the slice's read at tt with fifteen whole sense amplifiers on SAE in place of the two load devices read 0.561 against 0.556 ns from wordline to SAE, so that is not the cause for SAE either. The macro's read of word 1 follows a write, and the slice's read starts from rest, which is the next difference to try. With the device loads the ``make model-timing`` run reads the model's access time 5.9% (tt), 6.3% (ss_cold), 6.5% (ff_hot), 7.4% (fs_cold) and 6.5% (sf_hot) below the model bench's read of the whole core, against 4.4 to 6.1% with the capacitors, so the model's error grew a little. The difference stays an open item, and ``kick_delay``'s 200 seeds on the slice have that much less margin to the 0.5 ns bound than they show.

March bench left NBL_DIS undriven
---------------------------------

In the CI run of d5080ab the ``march`` run at tt reached its 30-minute time-out. Its log shows the operating point failing on a singular matrix at the core's ``nbl_kick`` node, then gmin and source stepping failing, before a transient operating point. The generator of ``benches/march.sp`` gave the whole macro's NBL_DIS pin no source, so the pin floated, and with it the registered NBL_DIS and the kick line that it gates. The other benches of the whole macro, ``standby`` and ``power``, drive it. The March C- row had passed in earlier CI runs with the pin floating, so those runs did not show which assist setting the controller's writes had. The bench now drives NBL_DIS low through a buffer, as the other benches do. Run alone afterwards with NBL_DIS low (``ngspice -b`` on the CI run's deck with the buffer added, on two threads, with a build running beside it), its operating point converged, it read no wrong word and BIST_FAIL stayed low, in 18 min 22 s and 24.2 CPU-minutes. Because the run is also the longest of CI on this machine, its time-out is doubled to 60 minutes. We also listed ``march`` first in ``signoff/darsa.toml`` so that it would start with the ``macro`` runs, but signoff does not start the benches in the order listed: in the CI run of e2d90d1 it started 51 minutes into the sign-off of ``darsa``, after ``write``, read no wrong word, and took 15.8 minutes.

Core benches ran on two threads
-------------------------------

While timing the ``march`` deck alone we saw ngspice run two threads. The decks that ``benches/gen_core_benches.py`` writes (``macro``, ``standby``, ``power``, ``march`` and the model bench's read of the whole core) run their ``.tran`` without a ``.control`` block, so they never set ``num_threads=1`` as the other benches do, and ngspice's own default of two threads applied. With six such runs side by side, twelve threads shared the eight cores, and the CI CPU time counted both threads of each run. The three configurations now give every simulation ``set num_threads=1`` through signoff's ``[spice] init``. ``signoff sim signoff/darsa.toml power --corner tt`` then read the same 370.048 uW on one thread, in 359 CPU-s and 5 min 59 s alone, against 6.5 minutes for the two-thread run among six in the CI run of d5080ab. In the CI run of e2d90d1, with every figure unchanged, the whole of CI took 73 min 32 s and 407.1 CPU-minutes against 102 min 31 s and 506.2, and the twelve ``macro`` runs 150.2 against 194.5 minutes.
