Design notes
============

We keep one note for each design failure met while building the macro, with its cause and the fix. Figures come from schematic runs at the corner named.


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

The slower ramp did not settle ``wm``: with a 1 ns maximum step the figure moved by up to 20 mV (fs_cold, tt, ss_cold), because the state drifts slowly near the trip point and the integration error decides when it crosses over. The bench now sweeps BL by DC from the Q-high state, driven at the cell's pin, since a series resistor made the pin jump at the flip and the measure interpolated between the two levels. Steps of 0.9, 0.45 and 0.18 mV now agree within 0.6 mV at every corner.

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
