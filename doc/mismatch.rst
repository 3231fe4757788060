Mismatch
========

This page records ``make mismatch`` on commit 98c630c: the doubler bench at tt and at ss_cold, 1.4 V peak and 1 mA, with a nominal run and 30 mismatch samples at each, on the extracted core, with bias, startup and power_good from their schematics (``signoff sim signoff/kobnfc_doubler.toml doubler --corner tt,ss_cold --at vdd=1.4 --at iload=0.001 --samples 30 -j 7``, 62 runs in 45 minutes of wall time on 8 cores). On that commit the doubler bench leveled for 50 cycles at 1 mA and took its window 10 cycles after the freeze. Since commit 5c5de38 it levels for 40 cycles at 1.4 V and takes its window 3 cycles after the freeze, and the sweep has not been run again with that bench. signoff sim draws sample k with seed k from the kit's mismatch models of every device, in the core and in the three schematic cells, so a rerun gives the same samples. The comparators' input and reference devices and their mirrors are the unit-finger, common-centroid groups with dummies of doc/layout.rst (Matching). CI runs 6 samples at tt in the rows pce_mismatch, vout_mismatch and reverse_mismatch (README, Results); this sweep is outside CI.

The turn-off lateness of a switch is the time from the reversal of its current to the end of its conduction window (the gate 0.4 V from its off rail, the window of the reverse charge), averaged over the 20 cycles of the window, so a switch that turns off after its current has reversed gives a positive figure. kobnfc/mismatch.py computes it from each run's waveform.

Summary
-------

Sigma is the sample standard deviation over the samples that gave figures. The worst is the lowest vout_ratio and PCE and the highest reverse charge and lateness.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Point, figure
     - nominal
     - mean
     - sigma
     - worst (sample)
     - limit
   * - tt, vout_ratio
     - 0.91269
     - 0.91270
     - 0.00292
     - 0.90674 (16)
     - at least 0.85
   * - tt, pce_pct (%)
     - 75.080
     - 75.034
     - 0.155
     - 74.747 (9)
     - at least 65
   * - tt, reverse_pct (%)
     - 0.266
     - 0.383
     - 0.192
     - 0.905 (8)
     - at most 5
   * - tt, N1 off late (ns)
     - 0.386
     - 0.390
     - 0.091
     - 0.572 (14)
     - none
   * - tt, P1 off late (ns)
     - 0.377
     - 0.375
     - 0.145
     - 0.681 (8)
     - none
   * - ss_cold, vout_ratio
     - 0.90498
     - 0.90355
     - 0.00463
     - 0.88723 (27)
     - at least 0.85
   * - ss_cold, pce_pct (%)
     - 75.989
     - 75.925
     - 0.111
     - 75.688 (6)
     - at least 65
   * - ss_cold, reverse_pct (%)
     - 1.065
     - 1.237
     - 0.881
     - 4.266 (16)
     - at most 5
   * - ss_cold, N1 off late (ns)
     - 0.570
     - 0.611
     - 0.230
     - 1.312 (14)
     - none
   * - ss_cold, P1 off late (ns)
     - 0.713
     - 0.887
     - 0.522
     - 2.512 (16)
     - none

At tt all 30 samples gave figures, and every one meets the specification's limits with room: the worst reverse charge is 0.905 %, and three sigma of the turn-off lateness is 0.27 ns for N1 and 0.44 ns for P1. At ss_cold 25 samples gave figures (below). Their PCE and vout_ratio spread little, but the reverse charge spreads widely, from 0.505 to 4.266 %, with a mean of 1.237 % and three sigma of 2.64 points: P1's turn-off lateness has three sigma of 1.57 ns there, against 0.44 ns at tt, and sample 16, with P1 2.51 ns late, has the worst reverse charge, 4.266 %, under the limit of 5 % by 0.73 point. A straight line through the 25 samples gives about 1.6 % of reverse charge for each nanosecond of P1's lateness. Why P1's lateness spreads more than three times as widely at ss_cold as at tt has not been analysed; the slow comparator's turn-off delay at small overdrive, which a fixed Offset-2 does not follow (doc/design_review.rst, D6), is the likely part. The review's estimate before the matched layout, 1.5 to 3 ns of three sigma near turn-off, is not comparable with these figures, which were not run on the former layout.

Refused samples
---------------

Five samples at ss_cold gave no figures in this sweep, and are listed with their reason in the table below and left out of the statistics above.

Samples 8, 18, 21 and 22
   Their windows drifted by -0.075, +0.128, -0.100 and -0.208 %, so the post step refused them: the warm start is the nominal settled state, and 50 cycles of leveling did not bring these samples to their own. They were run again from the decks that signoff wrote for them, with ngspice alone and the leveling lengthened to 150 cycles (scratch runs, not part of ``make mismatch``). Sample 8 then gave vout_ratio 0.89182, PCE 75.670 % and reverse charge 4.069 % (drift +0.005 %), sample 18 gave 0.88262, 76.100 % and 1.443 % (drift -0.016 %), and sample 21 gave 0.88260, 75.950 % and 1.373 % (drift -0.005 %). Sample 22 still drifted by -0.099 % after 150 cycles, with vout falling by about 0.1 mV a cycle at 2.50 V, and gave no figures. These figures meet the limits, and sample 8's reverse charge is the second highest of the sweep. Samples 18 and 21 settle about 0.02 below the others' vout_ratio, and sample 22 had not settled, so the slow settling of some samples at ss_cold is a finding of its own, whose cause is not found.

Sample 15
   The doubler fell out of active operation: su was high in the window and vout had fallen from 2.53 V to about 0.35 V. From a rerun of its deck with ngspice that saved the whole run (scratch): P1 turned on with vd 0.18 to 0.26 V above vout, later than in the nominal run, so the sample loads the coil less and vin peaked at 1.45 V at the nominal EMF. The leveling loop lowered the EMF; as vout fell, both switches turned on later still (vd 0.94 V above vout and 0.8 V below vss at vout 1.95 V), vin's peak rose to 1.92 V while the EMF fell, the loop lowered the EMF further, and at the freeze after 50 cycles it held 163 mV against 462 mV, so vout fell below the return level and start-up took over. A second rerun with the EMF frozen at its start, 461.8 mV, settled with vout at 2.535 V and vin at 1.465 V peak over 180 cycles, 4.6 % above the bench's 1.4 V. So this sample works at that EMF, but under the bench's leveling no state at 1.4 V peak was reached, and its figures at 1.4 V peak are missing. A doubler whose input peak rises as its field falls can fall out of operation in a weakening field as well; the turn-on delay of the comparators at low vout and small overdrive is the likely cause, which has not been analysed further. The point stays open in signoff/pending (mismatch).

Per-sample figures
------------------

The tables below were written by kobnfc/mismatch.py from the run folder (``python3 -m kobnfc.mismatch build/mismatch/runs``, which ``make mismatch`` runs) and are pasted here unchanged. The mean, sigma and three sigma rows are taken over the samples with figures, and the remark of the mean row names a column taken over fewer samples than the sweep has.

ss_cold, 1.4 V peak, 1 mA, 30 samples
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Sample
     - vout_ratio
     - pce_pct (%)
     - reverse_pct (%)
     - N1 off late (ns)
     - P1 off late (ns)
     - Remark
   * - nominal
     - 0.90498
     - 75.989
     - 1.065
     - 0.570
     - 0.713
     - 
   * - 1
     - 0.90330
     - 76.062
     - 0.994
     - 0.521
     - 0.699
     - 
   * - 2
     - 0.90409
     - 76.032
     - 0.808
     - 0.581
     - 0.674
     - 
   * - 3
     - 0.90659
     - 75.839
     - 0.710
     - 0.619
     - 0.512
     - 
   * - 4
     - 0.90544
     - 75.916
     - 0.854
     - 0.689
     - 0.512
     - 
   * - 5
     - 0.90525
     - 75.925
     - 0.767
     - 0.645
     - 0.663
     - 
   * - 6
     - 0.90401
     - 75.688
     - 2.919
     - 1.122
     - 1.983
     - 
   * - 7
     - 0.90461
     - 75.846
     - 1.137
     - 1.031
     - 0.666
     - 
   * - 8
     - none
     - none
     - none
     - none
     - none
     - no figures, the window is not a steady state: vout drifts -0.075% across the window
   * - 9
     - 0.90450
     - 75.929
     - 0.774
     - 0.364
     - 0.666
     - 
   * - 10
     - 0.90548
     - 75.838
     - 1.262
     - 0.495
     - 0.968
     - 
   * - 11
     - 0.90522
     - 76.015
     - 0.781
     - 0.536
     - 0.670
     - 
   * - 12
     - 0.90325
     - 76.072
     - 0.923
     - 0.606
     - 0.695
     - 
   * - 13
     - 0.90456
     - 76.005
     - 0.953
     - 0.443
     - 0.699
     - 
   * - 14
     - 0.90244
     - 75.980
     - 1.538
     - 1.312
     - 0.768
     - 
   * - 15
     - none
     - none
     - none
     - none
     - none
     - no figures, the window is not a steady state: su is not low over the whole window; vin peak 1.2071 V is -13.78% from 1.4 V; vout drifts -140.001% across the window
   * - 16
     - 0.90679
     - 75.740
     - 4.266
     - 0.445
     - 2.512
     - 
   * - 17
     - 0.90589
     - 76.080
     - 0.647
     - 0.566
     - 0.638
     - 
   * - 18
     - none
     - none
     - none
     - none
     - none
     - no figures, the window is not a steady state: vout drifts -0.208% across the window
   * - 19
     - 0.90688
     - 75.857
     - 2.775
     - 0.456
     - 1.931
     - 
   * - 20
     - 0.90382
     - 75.771
     - 1.014
     - 0.679
     - 0.704
     - 
   * - 21
     - none
     - none
     - none
     - none
     - none
     - no figures, the window is not a steady state: vout drifts +0.128% across the window
   * - 22
     - none
     - none
     - none
     - none
     - none
     - no figures, the window is not a steady state: vout drifts -0.100% across the window
   * - 23
     - 0.90647
     - 75.971
     - 0.568
     - 0.555
     - 0.571
     - 
   * - 24
     - 0.90563
     - 75.975
     - 0.693
     - 0.509
     - 0.650
     - 
   * - 25
     - 0.90433
     - 76.021
     - 0.505
     - 0.348
     - 0.600
     - 
   * - 26
     - 0.89019
     - 75.820
     - 0.964
     - 0.626
     - 0.698
     - 
   * - 27
     - 0.88723
     - 75.795
     - 2.052
     - 0.649
     - 1.570
     - 
   * - 28
     - 0.90414
     - 76.013
     - 1.199
     - 0.406
     - 0.789
     - 
   * - 29
     - 0.90380
     - 76.029
     - 1.045
     - 0.430
     - 0.712
     - 
   * - 30
     - 0.90472
     - 75.908
     - 0.789
     - 0.652
     - 0.623
     - 
   * - mean
     - 0.90355
     - 75.925
     - 1.237
     - 0.611
     - 0.887
     - vout_ratio from 25; pce_pct from 25; reverse_pct from 25; late_n_ns from 25; late_p_ns from 25
   * - sigma
     - 0.00463
     - 0.111
     - 0.881
     - 0.230
     - 0.522
     - 
   * - 3 sigma
     - 0.01389
     - 0.332
     - 2.642
     - 0.691
     - 1.565
     - 
   * - worst
     - 0.88723
     - 75.688
     - 4.266
     - 1.312
     - 2.512
     - samples vout_ratio 27, pce_pct 6, reverse_pct 16, late_n_ns 14, late_p_ns 16

tt, 1.4 V peak, 1 mA, 30 samples
--------------------------------

.. list-table::
   :header-rows: 1

   * - Sample
     - vout_ratio
     - pce_pct (%)
     - reverse_pct (%)
     - N1 off late (ns)
     - P1 off late (ns)
     - Remark
   * - nominal
     - 0.91269
     - 75.080
     - 0.266
     - 0.386
     - 0.377
     - 
   * - 1
     - 0.91308
     - 75.093
     - 0.240
     - 0.358
     - 0.329
     - 
   * - 2
     - 0.91486
     - 75.039
     - 0.289
     - 0.408
     - 0.294
     - 
   * - 3
     - 0.91190
     - 74.818
     - 0.312
     - 0.428
     - 0.195
     - 
   * - 4
     - 0.91379
     - 74.928
     - 0.400
     - 0.487
     - 0.195
     - 
   * - 5
     - 0.91566
     - 74.918
     - 0.350
     - 0.452
     - 0.278
     - 
   * - 6
     - 0.91126
     - 75.355
     - 0.648
     - 0.528
     - 0.625
     - 
   * - 7
     - 0.91589
     - 74.869
     - 0.505
     - 0.544
     - 0.296
     - 
   * - 8
     - 0.90757
     - 75.243
     - 0.905
     - 0.303
     - 0.681
     - 
   * - 9
     - 0.91057
     - 74.747
     - 0.164
     - 0.253
     - 0.282
     - 
   * - 10
     - 0.90976
     - 74.955
     - 0.320
     - 0.329
     - 0.470
     - 
   * - 11
     - 0.91405
     - 75.020
     - 0.246
     - 0.364
     - 0.284
     - 
   * - 12
     - 0.91459
     - 75.087
     - 0.314
     - 0.429
     - 0.331
     - 
   * - 13
     - 0.91107
     - 74.999
     - 0.205
     - 0.291
     - 0.337
     - 
   * - 14
     - 0.91457
     - 75.203
     - 0.587
     - 0.572
     - 0.385
     - 
   * - 15
     - 0.91570
     - 75.048
     - 0.312
     - 0.421
     - 0.283
     - 
   * - 16
     - 0.90674
     - 75.175
     - 0.877
     - 0.271
     - 0.677
     - 
   * - 17
     - 0.91614
     - 74.908
     - 0.246
     - 0.370
     - 0.253
     - 
   * - 18
     - 0.91210
     - 75.220
     - 0.355
     - 0.418
     - 0.491
     - 
   * - 19
     - 0.90722
     - 75.091
     - 0.659
     - 0.290
     - 0.631
     - 
   * - 20
     - 0.91351
     - 75.027
     - 0.351
     - 0.456
     - 0.368
     - 
   * - 21
     - 0.91116
     - 75.201
     - 0.351
     - 0.374
     - 0.489
     - 
   * - 22
     - 0.91555
     - 75.172
     - 0.502
     - 0.534
     - 0.338
     - 
   * - 23
     - 0.91657
     - 74.781
     - 0.262
     - 0.382
     - 0.223
     - 
   * - 24
     - 0.91400
     - 74.885
     - 0.223
     - 0.337
     - 0.270
     - 
   * - 25
     - 0.91276
     - 74.839
     - 0.139
     - 0.245
     - 0.235
     - 
   * - 26
     - 0.91349
     - 75.071
     - 0.308
     - 0.420
     - 0.356
     - 
   * - 27
     - 0.91061
     - 75.290
     - 0.543
     - 0.428
     - 0.590
     - 
   * - 28
     - 0.90856
     - 75.072
     - 0.313
     - 0.273
     - 0.459
     - 
   * - 29
     - 0.91043
     - 75.039
     - 0.223
     - 0.283
     - 0.360
     - 
   * - 30
     - 0.91787
     - 74.929
     - 0.347
     - 0.450
     - 0.236
     - 
   * - mean
     - 0.91270
     - 75.034
     - 0.383
     - 0.390
     - 0.375
     - 
   * - sigma
     - 0.00292
     - 0.155
     - 0.192
     - 0.091
     - 0.145
     - 
   * - 3 sigma
     - 0.00876
     - 0.464
     - 0.575
     - 0.273
     - 0.435
     - 
   * - worst
     - 0.90674
     - 74.747
     - 0.905
     - 0.572
     - 0.681
     - samples vout_ratio 16, pce_pct 9, reverse_pct 8, late_n_ns 14, late_p_ns 8
