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

The sweep has not been run on the present design, so the points at 0.1 mA and at 1.4 and 1.6 V with 2 mA have no figures yet, and the light-load reverse charge in pC (reverse_pc) is not yet checked against its budget of 0.9 pC. A sweep started at commit 2748596 beside the CI run was stopped unfinished. The points at 1 mA and at 1.2 V with 2 mA are rows of the specification, so CI runs them at every corner, and the table below is ``python3 -m kobnfc.range`` on the CI run's folder (build/signoff/kobnfc_doubler), extracted core.

