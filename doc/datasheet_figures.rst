.. Written by sweeps/datasheet_table.py. Edit the generator, not this page.

The figures below come from the CI run of commit be149fe (bash .ci/run on a clean clone, signoff/darsa.toml and signoff/column.toml both SIGNOFF PASS). A blank cell is a corner at which the figure is not run.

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
     - 1.67
     - 3.31
     - 1.3
     - 2.48
     - 1.54
   * - Read access time, one read in the model bench
     - ns
     - extracted
     - 1.76
     - 3.46
     - 1.39
     - 2.63
     - 1.64
   * - Model against that read, access time
     - %
     - model
     - 5.15
     - 4.38
     - 6.11
     - 5.85
     - 5.88
   * - Write time of the timed model
     - ns
     - model
     - 0.154
     - 0.288
     - 0.133
     - 0.255
     - 0.131
   * - NBL depth of the timed model
     - mV
     - model
     - -199
     - -158
     - -209
     - -129
     - -251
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
     - 0.256
     - 0.0785
     - 1.34
     - 1.37
     - 0.13
   * - Average power, 1.8 V, 27 C, 50 MHz
     - uW
     - extracted
     - 421
     - 
     - 
     - 
     - 
   * - March C- on transistors, wrong words and BIST_FAIL
     - count
     - extracted
     - 0
     - 
     - 
     - 
     - 
