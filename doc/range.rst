Doubler over its range
======================

``make range`` runs the doubler bench at every corner of the specification, at input peaks of 1.2, 1.4 and 1.6 V and load currents of 0.1, 1 and 2 mA, 36 runs in all. The core is simulated from its extracted layout, and the bias and start-up blocks from their schematics. ``JOBS`` runs go at a time (2 by default), and ``RANGE_CORNERS``, ``RANGE_VDD`` and ``RANGE_ILOAD`` narrow the sweep. signoff sim leaves its figures in build/range/spec/values.csv, and ``python3 -m kobnfc.range build/range`` writes them as the table build/range/range.rst.

Table
-----

The script takes each point from its run folder under build/range/spec/doubler/, with vdd and iload from the bench's doubler_setup.txt, and the figures of the specification's doubler rows (vout, pce, reverse_charge, function) from values.csv where a row judged the point. Elsewhere, for example at 0.1 mA, they are read from the point's post.log, as are reverse_pc and valley_v, which get a column only where the bench prints them. A point that printed no figures is still listed, with the reason its post step gave.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - vout_ratio
     - mean vout over 2 x Vpeak in the 20-cycle window
   * - pce_pct
     - power conversion efficiency, %
   * - reverse_pct
     - reverse charge over forward charge, worse pass device, %
   * - missed_cycles
     - cycles in which N1 or P1 did not switch on and off exactly once
   * - valley_v
     - the doubler post step's valley_v, where it prints one
   * - su
     - low where su stayed low over the window, high where it did not, unknown where the post step did not say
   * - Netlist
     - the netlist column of values.csv
   * - Remark
     - the reasons for a window that gave no figures

A missing values.csv, a line in it that cannot be read, a point in it with no run folder, or a run folder without post.log or doubler_setup.txt stops the script with an error. signoff sim returns an error wherever a point misses or lacks a row's figure, which is expected outside the rows' own conditions, so the Makefile writes the table regardless.

Results
-------

The table is ``make range`` on commit dcbf417 (extracted core, 36 runs, three at a time beside the CI run of that commit), written by ``python3 -m kobnfc.range build/range`` with its script as changed in the next commit, which fills the columns of a point outside the rows from its post.log. signoff labels every point's netlist schematic because bias, startup and power_good are, although the core is extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - iload (mA)
     - vout_ratio
     - pce_pct (%)
     - reverse_pct (%)
     - missed_cycles
     - reverse_pc (pC)
     - valley_v (V)
     - su
     - Netlist
     - Remark
   * - tt
     - 1.2
     - 0.1
     - 0.95413
     - 35.829
     - 14.970
     - 0
     - 2.016
     - 2.2803
     - low
     - none
     - 
   * - tt
     - 1.2
     - 1
     - 0.89490
     - 77.199
     - 0.440
     - 0
     - 0.378
     - 2.1118
     - low
     - none
     - 
   * - tt
     - 1.2
     - 2
     - 0.83888
     - 78.474
     - 0.558
     - 0
     - 0.892
     - 1.9480
     - low
     - none
     - 
   * - tt
     - 1.4
     - 0.1
     - 0.96338
     - 32.063
     - 5.397
     - 0
     - 1.252
     - 2.6887
     - low
     - none
     - 
   * - tt
     - 1.4
     - 1
     - 0.91162
     - 76.653
     - 0.500
     - 0
     - 0.440
     - 2.5156
     - low
     - none
     - 
   * - tt
     - 1.4
     - 2
     - 0.86703
     - 80.323
     - 0.531
     - 0
     - 0.862
     - 2.3610
     - low
     - none
     - 
   * - tt
     - 1.6
     - 0.1
     - 0.96910
     - 28.668
     - 4.007
     - 0
     - 1.036
     - 3.0912
     - low
     - none
     - 
   * - tt
     - 1.6
     - 1
     - 0.92248
     - 75.350
     - 0.589
     - 0
     - 0.534
     - 2.9139
     - low
     - none
     - 
   * - tt
     - 1.6
     - 2
     - 0.88478
     - 80.756
     - 0.583
     - 0
     - 0.967
     - 2.7632
     - low
     - none
     - 
   * - ss_cold
     - 1.2
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts -0.129% across the window
   * - ss_cold
     - 1.2
     - 1
     - 0.87315
     - 77.942
     - 2.013
     - 0
     - 1.715
     - 2.0598
     - low
     - none
     - 
   * - ss_cold
     - 1.2
     - 2
     - 0.78624
     - 76.978
     - 2.275
     - 0
     - 3.614
     - 1.8207
     - low
     - none
     - 
   * - ss_cold
     - 1.4
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts +0.132% across the window
   * - ss_cold
     - 1.4
     - 1
     - 0.90822
     - 77.512
     - 2.308
     - 0
     - 2.035
     - 2.5061
     - low
     - none
     - 
   * - ss_cold
     - 1.4
     - 2
     - none
     - none
     - none
     - none
     - none
     - none
     - high
     - none
     - su is not low over the whole window; vout drifts +0.435% across the window
   * - ss_cold
     - 1.6
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts +0.137% across the window
   * - ss_cold
     - 1.6
     - 1
     - 0.91448
     - 74.802
     - 2.826
     - 0
     - 2.573
     - 2.8882
     - low
     - none
     - 
   * - ss_cold
     - 1.6
     - 2
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts +0.663% across the window
   * - ss_hot
     - 1.2
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts -0.147% across the window
   * - ss_hot
     - 1.2
     - 1
     - 0.85836
     - 74.869
     - 0.873
     - 0
     - 0.747
     - 2.0246
     - low
     - none
     - 
   * - ss_hot
     - 1.2
     - 2
     - 0.76038
     - 72.596
     - 1.415
     - 0
     - 2.244
     - 1.7603
     - low
     - none
     - 
   * - ss_hot
     - 1.4
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts -0.116% across the window
   * - ss_hot
     - 1.4
     - 1
     - 0.88654
     - 75.198
     - 0.915
     - 0
     - 0.807
     - 2.4459
     - low
     - none
     - 
   * - ss_hot
     - 1.4
     - 2
     - 0.83301
     - 77.047
     - 0.968
     - 0
     - 1.568
     - 2.2665
     - low
     - none
     - 
   * - ss_hot
     - 1.6
     - 0.1
     - 0.95404
     - 29.238
     - 10.947
     - 0
     - 2.474
     - 3.0429
     - low
     - none
     - 
   * - ss_hot
     - 1.6
     - 1
     - 0.90139
     - 74.393
     - 1.115
     - 0
     - 1.015
     - 2.8471
     - low
     - none
     - 
   * - ss_hot
     - 1.6
     - 2
     - 0.85788
     - 78.217
     - 1.030
     - 0
     - 1.700
     - 2.6779
     - low
     - none
     - 
   * - ff_hot
     - 1.2
     - 0.1
     - 0.95782
     - 32.851
     - 4.337
     - 0
     - 0.972
     - 2.2901
     - low
     - none
     - 
   * - ff_hot
     - 1.2
     - 1
     - 0.89514
     - 75.343
     - 0.095
     - 0
     - 0.083
     - 2.1119
     - low
     - none
     - 
   * - ff_hot
     - 1.2
     - 2
     - 0.83018
     - 77.268
     - 0.138
     - 0
     - 0.222
     - 1.9271
     - low
     - none
     - 
   * - ff_hot
     - 1.4
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts -0.088% across the window
   * - ff_hot
     - 1.4
     - 1
     - 0.90071
     - 74.809
     - 0.100
     - 0
     - 0.090
     - 2.4844
     - low
     - none
     - 
   * - ff_hot
     - 1.4
     - 2
     - 0.85934
     - 79.062
     - 0.129
     - 0
     - 0.213
     - 2.3392
     - low
     - none
     - 
   * - ff_hot
     - 1.6
     - 0.1
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - none
     - vout drifts +0.082% across the window
   * - ff_hot
     - 1.6
     - 1
     - 0.90151
     - 73.705
     - 0.107
     - 0
     - 0.099
     - 2.8461
     - low
     - none
     - 
   * - ff_hot
     - 1.6
     - 2
     - 0.87811
     - 79.570
     - 0.142
     - 0
     - 0.236
     - 2.7415
     - low
     - none
     - 

At 1 mA every point switches once a cycle with reverse charge of at most 2.83 %, and at 2 mA every point but two does, with at most 2.28 % (ss_cold, 1.2 V).

Three kinds of point fail:

- **Reverse charge at 0.1 mA.** It is 14.97 % at tt and 1.2 V, 5.40 % at tt and 1.4 V and 10.95 % at ss_hot and 1.6 V, against 5 %. In charge it is 1.0 to 2.5 pC a cycle against a budget of about 0.9 pC, while at 1 mA it is 0.08 to 2.6 pC. The window at tt, 1.2 V and 0.1 mA shows the cause. The current in N1 falls toward zero at about 0.8 mA/ns, and N1 turns off about 2 ns after its current has reversed, with up to 2.3 mA flowing back. The drain of N1 then crosses the off comparator's trip level slowly, and the comparator's delay at that small overdrive is the likely cause. Its delay against overdrive has not been simulated yet. This is not mended. It needs an off offset that grows as the load falls, or a faster off comparator at small overdrive.
- **Windows refused for drift at 0.1 mA.** At ss_cold (all three inputs), ss_hot (1.2 and 1.4 V) and ff_hot (1.4 and 1.6 V) vout still drifted by 0.08 to 0.15 % across the window, so no figures were printed. At light load vout settles more slowly against the coil, and 70 cycles of leveling are not enough there. The bench was not changed for these points, which no row of the specification judges.
- **ss_cold at 2 mA and 1.4 or 1.6 V.** At 1.6 V the window drifted by +0.66 %. At 1.4 V su was high in the window, with vout at 0.63 V and the vin peak alternating between 1.92 and 0.88 V from cycle to cycle, so the doubler had fallen back into start-up, in which it cannot carry 2 mA. Only the window was saved, so whether the leveling loop's first swings or the doubler itself pulled vout under the return level is not known.

The points that fail are listed in signoff/pending (range).
