Doubler over its range
======================

``make range`` runs the doubler bench at every corner of the specification, at input peaks of 1.2, 1.4 and 1.6 V and load currents of 0.1, 1 and 2 mA, 36 runs in all. The core is simulated from its extracted layout, and the bias and start-up blocks from their schematics. ``JOBS`` runs go at a time (2 by default), and ``RANGE_CORNERS``, ``RANGE_VDD`` and ``RANGE_ILOAD`` narrow the sweep. signoff sim leaves its figures in build/range/spec/values.csv, and ``python3 -m kobnfc.range build/range`` writes them as the table build/range/range.rst.

Table
-----

The script takes each point from its run folder under build/range/spec/doubler/, with vdd and iload from the bench's doubler_setup.txt, and the figures of the specification's doubler rows (vout, pce, reverse_charge, function) from values.csv. valley_v is read from the point's post.log and gets a column only where the bench prints it. A point that printed no figures is still listed, with the reason its post step gave.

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

The sweep has not been run on the present design, so the points at 0.1 mA and at 1.4 and 1.6 V with 2 mA have no figures yet, and the light-load reverse charge in pC (reverse_pc) is not yet checked against its budget of 0.9 pC. A sweep started at commit 2748596 beside the CI run was stopped unfinished. The points at 1 mA and at 1.2 V with 2 mA are rows of the specification, so CI runs them at every corner, and the table below is ``python3 -m kobnfc.range`` on the folder of the CI run of commit 601891a (build/signoff/kobnfc_doubler). The core in these runs is extracted, although the Netlist column, which repeats the label that values.csv gives each figure, reads schematic. missed_cycles is given only where a row judges it (1.2 and 1.6 V at 1 mA, 1.2 V at 2 mA), and reverse_pc is read from each run's post.log.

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
     - 1
     - none
     - none
     - 0.440
     - 0
     - 0.379
     - 2.1117
     - low
     - schematic
     - 
   * - tt
     - 1.2
     - 2
     - none
     - none
     - none
     - none
     - 0.887
     - 1.9481
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91160
     - 76.655
     - 0.499
     - none
     - 0.439
     - 2.5155
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91309
     - 76.270
     - 0.266
     - none
     - 0.238
     - 2.5195
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91510
     - 76.390
     - 0.219
     - none
     - 0.196
     - 2.5253
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.90808
     - 76.433
     - 1.032
     - none
     - 0.927
     - 2.5056
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91011
     - 76.630
     - 0.576
     - none
     - 0.511
     - 2.5113
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91570
     - 76.343
     - 0.335
     - none
     - 0.298
     - 2.5267
     - low
     - schematic
     - 
   * - tt
     - 1.4
     - 1
     - 0.91345
     - 76.447
     - 0.380
     - none
     - 0.340
     - 2.5207
     - low
     - schematic
     - 
   * - tt
     - 1.6
     - 1
     - none
     - none
     - 0.590
     - 0
     - 0.535
     - 2.9139
     - low
     - schematic
     - 
   * - ss_cold
     - 1.2
     - 1
     - none
     - none
     - 2.034
     - 0
     - 1.717
     - 2.0605
     - low
     - schematic
     - 
   * - ss_cold
     - 1.2
     - 2
     - none
     - none
     - none
     - none
     - none
     - none
     - low
     - schematic
     - vout drifts -0.493% across the window
   * - ss_cold
     - 1.4
     - 1
     - 0.90825
     - 77.501
     - 2.312
     - none
     - 2.037
     - 2.5063
     - low
     - schematic
     - 
   * - ss_cold
     - 1.6
     - 1
     - none
     - none
     - 2.830
     - 0
     - 2.574
     - 2.8881
     - low
     - schematic
     - 
   * - ss_hot
     - 1.2
     - 1
     - none
     - none
     - 0.872
     - 0
     - 0.747
     - 2.0245
     - low
     - schematic
     - 
   * - ss_hot
     - 1.2
     - 2
     - none
     - none
     - none
     - none
     - 2.251
     - 1.7598
     - low
     - schematic
     - 
   * - ss_hot
     - 1.4
     - 1
     - 0.88652
     - 75.200
     - 0.919
     - none
     - 0.807
     - 2.4459
     - low
     - schematic
     - 
   * - ss_hot
     - 1.6
     - 1
     - none
     - none
     - 1.113
     - 0
     - 1.015
     - 2.8469
     - low
     - schematic
     - 
   * - ff_hot
     - 1.2
     - 1
     - none
     - none
     - 0.095
     - 0
     - 0.083
     - 2.1119
     - low
     - schematic
     - 
   * - ff_hot
     - 1.2
     - 2
     - none
     - none
     - none
     - none
     - 0.222
     - 1.9272
     - low
     - schematic
     - 
   * - ff_hot
     - 1.4
     - 1
     - 0.90073
     - 74.805
     - 0.100
     - none
     - 0.090
     - 2.4845
     - low
     - schematic
     - 
   * - ff_hot
     - 1.6
     - 1
     - none
     - none
     - 0.107
     - 0
     - 0.097
     - 2.8457
     - low
     - schematic
     - 
