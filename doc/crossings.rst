Crossings
=========

The corners of the specification pair slow transistors with slow passives and cold or hot temperatures in one way. ``make crossings`` runs each block's shortest bench at three more corners, all at 1.2 V peak, besides ss_cold. They are defined in signoff/crossings.corners and appended to a copy of each configuration in build/crossings/.

==========  =======  ====  ========  ================================================
Corner      Process  Temp  Passives  Reason
==========  =======  ====  ========  ================================================
ff_hot_low  ff       85 C  bcs       fast and hot at the low supply
ff_wcs      ff       85 C  wcs       rppd highest, so the RC timers are slowest against fast transistors
ss_bcs      ss       -20 C bcs       rppd lowest, so the RC timers are fastest against slow transistors
ss_cold     ss       -20 C wcs       the slow corner of the specification, for reference
==========  =======  ====  ========  ================================================

The block benches run at the corner's vrail of 2.0 V. Every figure below comes from ``signoff sim`` of the configurations in build/crossings/ at commit 2748596, whose cells are those that CI signs off. bias, startup and power_good are schematics and the core is extracted.

Results
-------

============================  ==========  ========  ========  ========  ==========================
Figure                        ff_hot_low  ff_wcs    ss_bcs    ss_cold   Row
============================  ==========  ========  ========  ========  ==========================
bias.start_ratio              1.00        1.00      1.00      1.00      0.95 to 1.05
bias.islow_ua                 2.4071      1.8972    1.7981    1.4056
iq.iq_ua                      52.078      41.524    none      29.686    at most 120 (tt only)
levels.release_v              1.8038      1.7348    2.0122    1.9560    at most 2.366
levels.return_v               1.4499      1.3927    1.7410    1.6961    1.35 to 1.710
power_good.pg_delay_us        26.63       40.15     45.46     70.65     20 to 100
power_good.pg_fall_ns         3.60        3.78      3.69      3.71      at most 20
power_good.pg_rise_ns         2.96        2.41      3.60      3.04      at most 20
power_good.pg_iq_ua           0.262       0.305     0.204     0.235     at most 2
============================  ==========  ========  ========  ========  ==========================

The bias starts and the power-good block holds its rows at every crossing.

At ss_bcs the iq bench printed no figure, because su stayed high over its window. The bench holds VOUT at the corner's vrail of 2.0 V, and at ss_bcs the release level is 2.012 V, so the detector never releases. At the corners of the specification the passive output at 1.2 V peak is 2.42 V or more, well above that release level, but the passive output at ss_bcs was not measured.

The return level misses its ceiling at ss_bcs: 1.741 V against the bound of 1.710 V, which is 0.05 V under the lowest ripple valley of the specification's corners (doc/levels.rst; the bound was 1.717 V when these runs were made). At ff_wcs it is 1.393 V, 43 mV above its floor. Over the corners and crossings the return level spreads from 1.39 to 1.74 V, nearly the whole window of 1.35 to 1.717 V, so the diode-stack detector cannot hold the return window with margin everywhere. A temperature-compensated reference is the fix. It is not built, and the case stands in signoff/pending. The ripple valley at ss_bcs, 1.2 V and 2 mA was not measured, so whether the doubler falls back into start-up there is not known.

The core bench (the drawn core from a stiff sine at 1.2 V peak and 1 mA, extracted) keeps switching once a cycle at every crossing. Its reverse charge, whose row of at most 5 % is open at the corners of the specification (signoff/pending), is lower at the crossings than at ss_cold.

=======================  ==========  ========  ========  ========
Figure                   ff_hot_low  ff_wcs    ss_bcs    ss_cold
=======================  ==========  ========  ========  ========
core.vout_ratio          0.85708     0.85666   0.85418   0.85066
core.pce_pct             75.070      75.597    76.078    75.791
core.missed_cycles       0           0         0         0
core.reverse_pct         3.083       6.349     8.364     12.070
=======================  ==========  ========  ========  ========
