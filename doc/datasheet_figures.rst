.. Written by sweeps/datasheet_table.py. Edit the generator, not this page.

The figures below come from the CI run of commit e2d90d1 (bash .ci/run on a clean clone: signoff/column.toml and signoff/replica_column.toml SIGNOFF PASS, signoff/darsa.toml SIGNOFF OPEN with every failing item on the pending list). A blank cell is a corner at which the figure has no value in that run.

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
     - 1.66
     - 3.24
     - 1.3
     - 2.44
     - 1.53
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
     - 5.94
     - 6.31
     - 6.54
     - 7.37
     - 6.49
   * - Model's timing file against the committed one, differing delays
     - count
     - model
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Write time of the timed model
     - ns
     - model
     - 0.161
     - 0.306
     - 0.136
     - 0.261
     - 0.133
   * - NBL depth of the timed model
     - mV
     - model
     - -193
     - -163
     - -199
     - -126
     - -246
   * - Write time, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 0.265
     - 0.333
     - 0.228
     - 0.301
     - 0.232
   * - Write time with the assist off, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 
     - 0.337
     - 
     - 0.304
     - 
   * - Wordline to kick, worst of 200 seeds at 1.5 V
     - ns
     - extracted
     - 0.394
     - 0.465
     - 0.336
     - 0.332
     - 0.444
   * - NBL level of the written low bitline
     - mV
     - extracted
     - -193
     - -163
     - -199
     - -126
     - -246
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
     - 0.561
     - 3.05
     - 2.94
     - 4.44
     - 2.86
   * - Written bitline when NBL_HOLD falls
     - mV
     - extracted
     - 53.7
     - 38.6
     - 74
     - 35.9
     - 46.7
   * - Written bitline when the wordline reaches 10%
     - mV
     - extracted
     - 1028
     - 886
     - 913
     - 914
     - 1111
   * - Written bitline's lowest level with the assist, 200 seeds
     - mV
     - extracted
     - -148
     - -157
     - -137
     - -117
     - -176
   * - NBL node's lowest level with NBL_DIS high, 200 seeds
     - mV
     - extracted
     - -0.692
     - -0.569
     - -0.799
     - -0.61
     - -0.764
   * - Written bitline's lowest level with NBL_DIS high, 200 seeds
     - mV
     - extracted
     - -3.61
     - -2.97
     - -4.17
     - -3.13
     - -4.09
   * - PCH_B at 90% before any wordline at 10%
     - ns
     - extracted
     - 0.208
     - 0.509
     - 0.128
     - 0.412
     - 0.162
   * - RBL fall from RWL, replica column alone
     - ns
     - extracted
     - 0.0981
     - 0.197
     - 0.0765
     - 0.168
     - 0.0793
   * - Reads after the clock stopped low for 1 us, wrong bits
     - bits
     - extracted
     - 
     - 
     - 0
     - 
     - 0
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
     - 1601
     - 1409
     - 1652
     - 1212
     - 1730
   * - Standby current, 1.95 V and 105 C
     - uA
     - extracted
     - 0.26
     - 0.0778
     - 1.34
     - 1.37
     - 0.127
   * - Average power, 1.8 V, 27 C, 50 MHz
     - uW
     - extracted
     - 370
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
