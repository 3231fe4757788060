Model over the range
====================

The model of the doubler (Model) is set beside the transistor doubler at every corner of the specification. At each corner it runs on block parameters simulated at that corner (Block parameters of the model), over the input and load range of Doubler over its range, and its start-up is set beside the start-up bench.

``make model_sweep`` runs ``make blocks`` at every corner of ``MODEL_CORNERS`` (tt, ss_cold, ss_hot and ff_hot by default, one corner at a time, 4 to 6 minutes each) and then ``python3 -m kobnfc.model_sweep build/blocks MODEL_RANGE MODEL_STARTUP --corners MODEL_CORNERS``, which writes build/model_sweep/model_sweep.rst. ``MODEL_RANGE`` is the folder of a ``make range`` run (build/range by default) and ``MODEL_STARTUP`` the start-up folder of a signoff run (build/signoff/kobnfc_doubler/spec/startup by default). The target runs neither of them, and it is not part of ``make test``.

Comparison
----------

At every corner with a parameter file, the model runs at 1.2, 1.4 and 1.6 V peak and 0.1, 1 and 2 mA, with every offset code at 01 and the EMF leveled to the input peak (Model, Periodic state). The parameters of a corner are used at all three inputs, although the block simulations hold VOUT at the corner's vrail (2.6 V at tt, 2.0 V at ss_cold and ss_hot, 3.2 V at ff_hot). The transistor figures are read by the table script of Doubler over its range, so they come from values.csv where a row of the specification judged the point and from the point's post.log elsewhere. A point at which the range run printed no figures keeps the reason that its post step gave.

Every difference is the model's figure less the transistor run's, in percentage points for pce_pct and reverse_pct. The largest difference is the one of largest size among the points at which both have the figure.

The model's start-up (Model, Start-up) runs at the EMF that puts the running doubler's VIN peak at 1.2 V into 10 kOhm, and is set beside the start-up bench at 1.2 V. Its passive settings are the tt defaults of that section at every corner, the release level of 1.957 V among them. The lossless rectifier (Model, Lossless check) depends on no corner parameter and is run once, with the benches' tuning (the tuning capacitor less 10 pF) and tuned exactly.

The script stops with an error and a non-zero exit before the model runs when a parameter file, the range folder's values.csv, a point's post.log or doubler_setup.txt, or a corner's start-up post.log is missing or cannot be read. The same holds for a corner given in ``--corners`` without a parameter file, a parameter file of another corner, and a point of the sweep that the range folder has no run of. A point at which the model finds no periodic state, or a corner whose model start-up fails, is listed with the model's message, and the script exits non-zero after the report is written. A model state that repeats only every few cycles is named in the remark.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Figures
     - Run
     - Netlist
   * - Block parameters
     - ``make model_sweep`` on commit 2da12b6, whose block simulations are those of commit 458b31f. ngspice took 435 s (tt), 524 s (ss_cold), 530 s (ss_hot) and 453 s (ff_hot) of CPU. ``make blocks`` at commit 7d379ee (ss_cold, ss_hot, ff_hot) and the model bench of the CI run of commit 62fee46 (tt) wrote the same parameter files again, and the tables below were made from those.
     - core extracted, bias, startup and power_good from their schematics
   * - Model
     - ``python3 -m kobnfc.model_sweep`` with the model of commit f2df57e, on those parameter files (30 s for the four corners)
     -
   * - Doubler over its range
     - ``make range`` on commit dcbf417 (Doubler over its range, Results)
     - core extracted, bias, startup and power_good from their schematics
   * - Start-up bench
     - CI run of commit 62fee46, bench startup at 1.2 V peak (the same figures as the CI run of commit eacb119)
     - core extracted, bias, startup and power_good from their schematics

The cells, the layout script and the doubler and start-up decks are the same at every commit named here, so every run simulates the same drawn core.

Block parameters
----------------

The parameter files at each corner, with the trip levels at code 01 and the delays at 5, 20, 100 and 250 mV of overdrive. The turn-on ramps of cmp_p that switched before the fine trip level were left out (Block parameters of the model, Measurements): 0.5 and 2 mV/ns at tt, 0.5 mV/ns at ss_hot, and 0.25 and 0.5 mV/ns at ff_hot. At ss_cold and ss_hot the operating point of the on-resistance deck, and at ss_cold that of the quiescent current deck, came from ngspice's transient fallback.

.. list-table::
   :header-rows: 1

   * - Key
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - temp
     - 27.00
     - -20.00
     - 85.00
     - 85.00
   * - ron_n_ohm
     - 8.93
     - 10.31
     - 15.45
     - 8.88
   * - ron_p_ohm
     - 15.03
     - 19.25
     - 23.95
     - 12.27
   * - qgate_n_pc
     - 4.77
     - 3.33
     - 3.59
     - 6.43
   * - qgate_p_pc
     - 4.77
     - 3.16
     - 3.27
     - 6.69
   * - holdoff_n_ns
     - 7.86
     - 9.99
     - 12.06
     - 7.02
   * - holdoff_p_ns
     - 5.78
     - 7.89
     - 9.37
     - 4.93
   * - lockout_n_ns
     - 49.37
     - 52.60
     - 45.69
     - 47.88
   * - lockout_p_ns
     - 47.06
     - 52.23
     - 43.72
     - 44.00
   * - iq_ua
     - 46.92
     - 29.69
     - 40.72
     - 70.12
   * - jitter_ps
     - 13.99
     - 10.32
     - 13.34
     - 22.39
   * - cin_pf
     - 4.90
     - 5.39
     - 5.39
     - 4.41
   * - c_pump_pf
     - 1005.49
     - 1105.71
     - 1106.13
     - 905.28
   * - offset_on_n_mv (code 01)
     - 192.5
     - 146.0
     - 200.9
     - 248.2
   * - offset_off_n_mv (code 01)
     - -72.7
     - -56.1
     - -88.2
     - -95.1
   * - offset_on_p_mv (code 01)
     - -203.9
     - -132.4
     - -201.1
     - -286.0
   * - offset_off_p_mv (code 01)
     - 77.5
     - 60.2
     - 86.8
     - 101.5
   * - delay_on_n_ns (5, 20, 100, 250 mV)
     - 6.86, 8.54, 5.44, 3.40
     - 8.81, 10.14, 5.98, 3.82
     - 11.43, 14.41, 7.65, 4.91
     - 5.84, 7.66, 5.39, 3.42
   * - delay_off_n_ns (5, 20, 100, 250 mV)
     - 8.69, 7.28, 4.22, 3.11
     - 9.31, 7.91, 4.82, 3.73
     - 9.76, 8.55, 5.46, 4.29
     - 8.47, 7.17, 4.12, 2.94
   * - delay_on_p_ns (5, 20, 100, 250 mV)
     - 5.62, 3.83, 3.83, 3.15
     - 4.56, 5.40, 4.99, 3.94
     - 3.78, 5.79, 5.25, 4.48
     - 4.20, 6.02, 4.53, 3.26
   * - delay_off_p_ns (5, 20, 100, 250 mV)
     - 10.17, 9.62, 5.68, 4.06
     - 11.31, 10.94, 6.75, 5.05
     - 10.88, 10.28, 6.45, 4.88
     - 9.29, 8.76, 5.16, 3.58

Results
-------

Each point's model and transistor figures, their difference and the model's ripple, with the reason where a figure is missing.


.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - iload (mA)
     - vout_ratio, model
     - vout_ratio, transistor
     - vout_ratio, difference
     - pce_pct (%), model
     - pce_pct (%), transistor
     - pce_pct (%), difference
     - reverse_pct (%), model
     - reverse_pct (%), transistor
     - reverse_pct (%), difference
     - ripple_mv, model
     - Remark
   * - tt
     - 1.2
     - 0.1
     - 0.95676
     - 0.95413
     - +0.00263
     - 34.924
     - 35.829
     - -0.905
     - 3.734
     - 14.970
     - -11.236
     - 19.33
     - 
   * - tt
     - 1.2
     - 1
     - 0.89427
     - 0.89490
     - -0.00063
     - 77.061
     - 77.199
     - -0.138
     - 0.557
     - 0.440
     - +0.117
     - 73.53
     - 
   * - tt
     - 1.2
     - 2
     - 0.84579
     - 0.83888
     - +0.00691
     - 79.392
     - 78.474
     - +0.918
     - 0.887
     - 0.558
     - +0.329
     - 128.31
     - 
   * - tt
     - 1.4
     - 0.1
     - 0.95749
     - 0.96338
     - -0.00589
     - 34.976
     - 32.063
     - +2.913
     - 7.380
     - 5.397
     - +1.983
     - 19.35
     - 
   * - tt
     - 1.4
     - 1
     - 0.90784
     - 0.91162
     - -0.00378
     - 77.524
     - 76.653
     - +0.871
     - 1.199
     - 0.500
     - +0.699
     - 75.07
     - 
   * - tt
     - 1.4
     - 2
     - 0.86448
     - 0.86703
     - -0.00255
     - 80.176
     - 80.323
     - -0.147
     - 1.338
     - 0.531
     - +0.807
     - 131.22
     - 
   * - tt
     - 1.6
     - 0.1
     - 0.96164
     - 0.96910
     - -0.00746
     - 34.684
     - 28.668
     - +6.016
     - 15.931
     - 4.007
     - +11.924
     - 23.18
     - 
   * - tt
     - 1.6
     - 1
     - 0.91664
     - 0.92248
     - -0.00584
     - 77.841
     - 75.350
     - +2.491
     - 1.987
     - 0.589
     - +1.398
     - 76.56
     - 
   * - tt
     - 1.6
     - 2
     - 0.87794
     - 0.88478
     - -0.00684
     - 80.758
     - 80.756
     - +0.002
     - 1.819
     - 0.583
     - +1.236
     - 133.81
     - 
   * - ss_cold
     - 1.2
     - 0.1
     - 0.92788
     - none
     - none
     - 42.387
     - none
     - none
     - 29.592
     - none
     - none
     - 19.44
     - vout drifts -0.129% across the window
   * - ss_cold
     - 1.2
     - 1
     - 0.85012
     - 0.87315
     - -0.02303
     - 77.593
     - 77.942
     - -0.349
     - 6.147
     - 2.013
     - +4.134
     - 74.90
     - 
   * - ss_cold
     - 1.2
     - 2
     - 0.79425
     - 0.78624
     - +0.00801
     - 76.710
     - 76.978
     - -0.268
     - 4.765
     - 2.275
     - +2.490
     - 131.41
     - 
   * - ss_cold
     - 1.4
     - 0.1
     - 0.92287
     - none
     - none
     - 41.906
     - none
     - none
     - 35.818
     - none
     - none
     - 21.09
     - vout drifts +0.132% across the window
   * - ss_cold
     - 1.4
     - 1
     - 0.85093
     - 0.90822
     - -0.05729
     - 77.975
     - 77.512
     - +0.463
     - 7.563
     - 2.308
     - +5.255
     - 77.08
     - 
   * - ss_cold
     - 1.4
     - 2
     - 0.79519
     - none
     - none
     - 77.553
     - none
     - none
     - 5.431
     - none
     - none
     - 134.42
     - su is not low over the whole window; vout drifts +0.435% across the window
   * - ss_cold
     - 1.6
     - 0.1
     - 0.91870
     - none
     - none
     - 41.437
     - none
     - none
     - 41.251
     - none
     - none
     - 22.68
     - vout drifts +0.137% across the window
   * - ss_cold
     - 1.6
     - 1
     - 0.85255
     - 0.91448
     - -0.06193
     - 78.269
     - 74.802
     - +3.467
     - 8.920
     - 2.826
     - +6.094
     - 79.11
     - 
   * - ss_cold
     - 1.6
     - 2
     - 0.79747
     - none
     - none
     - 78.234
     - none
     - none
     - 6.063
     - none
     - none
     - 137.13
     - vout drifts +0.663% across the window
   * - ss_hot
     - 1.2
     - 0.1
     - 0.91237
     - none
     - none
     - 38.738
     - none
     - none
     - 34.667
     - none
     - none
     - 18.25
     - vout drifts -0.147% across the window
   * - ss_hot
     - 1.2
     - 1
     - 0.84200
     - 0.85836
     - -0.01636
     - 74.359
     - 74.869
     - -0.510
     - 2.945
     - 0.873
     - +2.072
     - 72.62
     - 
   * - ss_hot
     - 1.2
     - 2
     - 0.77799
     - 0.76038
     - +0.01761
     - 72.504
     - 72.596
     - -0.092
     - 2.604
     - 1.415
     - +1.189
     - 128.03
     - 
   * - ss_hot
     - 1.4
     - 0.1
     - 0.90982
     - none
     - none
     - 38.245
     - none
     - none
     - 41.323
     - none
     - none
     - 18.96
     - vout drifts -0.116% across the window
   * - ss_hot
     - 1.4
     - 1
     - 0.84128
     - 0.88654
     - -0.04526
     - 74.809
     - 75.198
     - -0.389
     - 4.065
     - 0.915
     - +3.150
     - 74.53
     - 
   * - ss_hot
     - 1.4
     - 2
     - 0.77688
     - 0.83301
     - -0.05613
     - 73.499
     - 77.047
     - -3.548
     - 3.119
     - 0.968
     - +2.151
     - 130.80
     - 
   * - ss_hot
     - 1.6
     - 0.1
     - 0.90695
     - 0.95404
     - -0.04709
     - 37.679
     - 29.238
     - +8.441
     - 46.797
     - 10.947
     - +35.850
     - 20.10
     - 
   * - ss_hot
     - 1.6
     - 1
     - 0.83953
     - 0.90139
     - -0.06186
     - 75.107
     - 74.393
     - +0.714
     - 5.169
     - 1.115
     - +4.054
     - 76.28
     - 
   * - ss_hot
     - 1.6
     - 2
     - 0.77781
     - 0.85788
     - -0.08007
     - 74.310
     - 78.217
     - -3.907
     - 3.634
     - 1.030
     - +2.604
     - 133.31
     - 
   * - ff_hot
     - 1.2
     - 0.1
     - 0.91594
     - 0.95782
     - -0.04188
     - 27.447
     - 32.851
     - -5.404
     - 0.000
     - 4.337
     - -4.337
     - 24.79
     - 
   * - ff_hot
     - 1.2
     - 1
     - 0.87344
     - 0.89514
     - -0.02170
     - 72.850
     - 75.343
     - -2.493
     - 0.000
     - 0.095
     - -0.095
     - 79.23
     - 
   * - ff_hot
     - 1.2
     - 2
     - 0.83337
     - 0.83018
     - +0.00319
     - 77.864
     - 77.268
     - +0.596
     - 0.000
     - 0.138
     - -0.138
     - 132.15
     - 
   * - ff_hot
     - 1.4
     - 0.1
     - 0.95344
     - none
     - none
     - 27.677
     - none
     - none
     - 0.013
     - none
     - none
     - 24.75
     - vout drifts -0.088% across the window
   * - ff_hot
     - 1.4
     - 1
     - 0.89722
     - 0.90071
     - -0.00349
     - 73.533
     - 74.809
     - -1.276
     - 0.000
     - 0.100
     - -0.100
     - 79.64
     - 
   * - ff_hot
     - 1.4
     - 2
     - 0.85829
     - 0.85934
     - -0.00105
     - 78.734
     - 79.062
     - -0.328
     - 0.000
     - 0.129
     - -0.129
     - 133.94
     - 
   * - ff_hot
     - 1.6
     - 0.1
     - 0.96905
     - none
     - none
     - 27.801
     - none
     - none
     - 0.607
     - none
     - none
     - 24.71
     - vout drifts +0.082% across the window
   * - ff_hot
     - 1.6
     - 1
     - 0.91228
     - 0.90151
     - +0.01077
     - 73.985
     - 73.705
     - +0.280
     - 0.000
     - 0.107
     - -0.107
     - 80.00
     - 
   * - ff_hot
     - 1.6
     - 2
     - 0.87602
     - 0.87811
     - -0.00209
     - 79.353
     - 79.570
     - -0.217
     - 0.000
     - 0.142
     - -0.142
     - 135.64
     - 

Largest pce_pct difference: +8.441 pp (ss_hot, 1.6 V, 0.1 mA), over 27 points with both figures.

Largest vout_ratio difference: -0.08007 (ss_hot, 1.6 V, 2 mA), over 27 points with both figures.

Points without a transistor figure:

- ss_cold, 1.2 V, 0.1 mA: vout drifts -0.129% across the window
- ss_cold, 1.4 V, 0.1 mA: vout drifts +0.132% across the window
- ss_cold, 1.4 V, 2 mA: su is not low over the whole window; vout drifts +0.435% across the window
- ss_cold, 1.6 V, 0.1 mA: vout drifts +0.137% across the window
- ss_cold, 1.6 V, 2 mA: vout drifts +0.663% across the window
- ss_hot, 1.2 V, 0.1 mA: vout drifts -0.147% across the window
- ss_hot, 1.4 V, 0.1 mA: vout drifts -0.116% across the window
- ff_hot, 1.4 V, 0.1 mA: vout drifts -0.088% across the window
- ff_hot, 1.6 V, 0.1 mA: vout drifts +0.082% across the window

Start-up
--------

The model's start-up against the start-up bench at 1.2 V peak into 10 kOhm.

.. list-table::
   :header-rows: 1

   * - Corner
     - EMF (mV), model
     - EMF (mV), bench
     - final_v (V), model
     - final_v (V), bench
     - release_us, model
     - release_us, bench
     - t90_us, model
     - t90_us, bench
     - t90 difference (us)
     - Remark
   * - tt
     - 194.077
     - 191.135
     - 2.2745
     - 2.2708
     - 9.768
     - 9.262
     - 9.845
     - 10.361
     - -0.516
     - 
   * - ss_cold
     - 173.546
     - 183.960
     - 2.1978
     - 2.2462
     - 14.564
     - 11.225
     - 14.630
     - 11.102
     - +3.528
     - 
   * - ss_hot
     - 178.084
     - 188.139
     - 2.1625
     - 2.2160
     - 13.088
     - 10.641
     - 12.867
     - 10.361
     - +2.506
     - 
   * - ff_hot
     - 206.337
     - 199.315
     - 2.1536
     - 2.2829
     - 8.147
     - 7.816
     - 7.998
     - 10.066
     - -2.068
     - 

Lossless rectifier t90: 12.125 us with the tuning capacitor less 10 pF, 16.336 us tuned exactly.

Differences
-----------

At tt, 1.4 V and 1 mA the model's figures are those of the model bench in Model, Results, whose block simulations are the same. At 1 and 2 mA the model's PCE is within 3.91 points of the transistor run's at every corner (the largest at ss_hot, 1.6 V and 2 mA), and within 2.5 points at tt and ff_hot. At 1.4 V and 1 mA, the point of the specification's model row, it is 0.87 points above at tt, 0.46 above at ss_cold, 0.39 below at ss_hot and 1.28 below at ff_hot. Its vout_ratio at 1 and 2 mA is within 0.007 of the transistor run's at tt and within 0.022 at ff_hot. At ss_cold and ss_hot it is up to 0.062 and 0.080 low, the largest at 1.4 and 1.6 V. The slow corners' parameters were measured with VOUT held at 2.0 V, near the output at 1.2 V peak, and the model's on-resistances and comparators do not follow VOUT (Model, Not modeled). Whether that accounts for the difference at the higher inputs was not checked.

The model's reverse charge is above the transistor run's at tt, ss_cold and ss_hot at 1 and 2 mA, and it is zero at ff_hot against 0.095 to 0.142 %. At 0.1 mA the model's PCE and reverse charge do not follow the transistor runs. At the five points with transistor figures the PCE difference runs from -5.40 points (ff_hot, 1.2 V) to +8.44 points (ss_hot, 1.6 V), the largest of the sweep, and the reverse charge difference from -11.2 points (tt, 1.2 V) to +35.9 points (ss_hot, 1.6 V). The model therefore does not reproduce the light-load reverse charge of Doubler over its range, Results.

An earlier run of this sweep, with the model of commit 30bf56e, gave a vout_ratio of 0.767 at ff_hot, 1.2 V and 0.1 mA against 0.958. There P1's hold-off less its off delay at 100 mV is zero, and at the end of that blind time P1's drive lay under its turn-off level while still rising. The model counted the rising drive as further overdrive, turned P1 off 3.6 ns after its turn-on, and the lockout then held it off while VD went on rising to 0.49 V above VOUT. The model now counts the slope at the end of a blind time only where VD moves further past the level, which gives 0.91594 there.

The model's t90 is 0.52 us shorter than the start-up bench's at tt and later by 3.53 us at ss_cold and 2.51 us at ss_hot. At ss_cold and ss_hot its final output is 0.05 V lower and its EMF about 10 mV lower. At ss_hot and ff_hot, 90 % of the model's final output lies under its release level of 1.957 V, so the model's t90 falls in the passive phase, and at ff_hot it is 2.07 us shorter than the bench's. The bench released at 2.016 V at ss_cold, 2.004 V at ss_hot and 1.874 V at ff_hot, against the 1.957 V of tt that the model takes at every corner.

The lossless rectifier's t90 is within 0.7 % of the 12.2 and 16.4 us found at the review of the first circuit (Model, Lossless check). The start-up bench's t90 at every corner (10.066 to 11.102 us) is shorter than the lossless rectifier's with the same tuning.
