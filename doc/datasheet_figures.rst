.. Written by sweeps/datasheet_table.py. Edit the generator, not this page.

The figures below come from the CI run of commit 5611ff2. A blank cell is a corner at which the figure is not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - Checkerboard and inverse, wrong bits
     - bits
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access time, clock to Q
     - ns
     - extracted
     - 1.75
     - 3.53
     - 1.37
     - 2.63
     - 1.62
   * - Read access time of the timed model
     - ns
     - model
     - 
     - 
     - 
     - 
     - 
   * - Model against transistors, access time
     - %
     - model
     - 
     - 
     - 
     - 
     - 
   * - Write time of the timed model
     - ns
     - model
     - 
     - 
     - 
     - 
     - 
   * - NBL depth of the timed model
     - mV
     - model
     - 
     - 
     - 
     - 
     - 
   * - Write time, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 0.268
     - 0.334
     - 0.233
     - 0.306
     - 0.236
   * - Write time with the assist off, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 
     - 0.337
     - 
     - 0.308
     - 
   * - Wordline to kick, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 0.411
     - 0.459
     - 0.362
     - 0.341
     - 0.468
   * - NBL level of the written low bitline
     - mV
     - extracted
     - -199
     - -158
     - -209
     - -129
     - -251
   * - NBL level, column alone
     - mV
     - extracted
     - -205
     - -153
     - -202
     - -130
     - -237
   * - Unselected cells flipped by the NBL
     - cells
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - NBL node step against the capacitor ratio
     - %
     - extracted
     - 0.832
     - 2.56
     - 2.89
     - 2.33
     - 3.19
   * - Read SNM, mean - 4 sigma of 200 seeds
     - mV
     - schematic
     - 360
     - 307
     - 335
     - 331
     - 296
   * - Hold SNM, mean - 4 sigma of 200 seeds
     - mV
     - schematic
     - 637
     - 555
     - 616
     - 630
     - 588
   * - Write margin, mean - 4 sigma of 200 seeds
     - mV
     - schematic
     - 539
     - 383
     - 593
     - 305
     - 690
   * - Disturb flip level, mean + 4 sigma of 200 seeds
     - mV
     - schematic
     - 
     - 
     - -1750
     - 
     - -935
   * - Sense margin, mean - 4 sigma of 50 seeds
     - mV
     - extracted
     - 1639
     - 1426
     - 1697
     - 1286
     - 1754
   * - Standby current, 1.95 V and 105 C
     - uA
     - extracted
     - 0.25
     - 0.0763
     - 1.27
     - 1.33
     - 0.11
   * - Average power, 1.8 V, 27 C, 50 MHz
     - uW
     - extracted
     - 358
     - 
     - 
     - 
     - 
   * - March C- on transistors, wrong words and BIST_FAIL
     - count
     - extracted
     - 
     - 
     - 
     - 
     - 
