Start-up levels
===============

The start-up block holds su high, and with it N1 and P1 as replica-biased diodes, until VOUT passes the release level with the bias present (bok high). Its level detector compares the current of a diode stack in series with rppd, fed from VOUT, with the bias sink on isu. Once the detector trips, a switch shorts part of the resistor, so su rises again only when VOUT falls below the lower return level.

Measured levels
---------------

The levels bench (benches/levels.sp, ``make levels``) runs the bias and start-up blocks alone. VOUT is ramped from 0 to 2.6 V at 200 us per volt, held for 20 us and ramped down to 1.2 V. release_v is VOUT where su falls through VOUT/2 on the way up, return_v is VOUT where su rises through it on the way down. Both blocks are schematics (neither has a layout). The figures below are scratch runs of the cells of commit 05fc425.

========  =========  ========  ==========
Corner    release_v  return_v  hysteresis
========  =========  ========  ==========
tt        1.8775 V   1.7589 V  118.5 mV
ss_cold   1.9560 V   1.8499 V  106.1 mV
ss_hot    1.9437 V   1.8083 V  135.4 mV
ff_hot    1.8039 V   1.6680 V  135.8 mV
========  =========  ========  ==========

At 400 us per volt release_v fell by 3.4 mV at ss_cold and 2.6 mV at ff_hot, and return_v rose by 3.7 and 2.7 mV, so the ramp of the bench leaves the levels within 4 mV of their static values.

Windows
-------

The architecture sets three windows on these levels, each at every corner:

==========  ====================================================================  =======================
Level       Window                                                                Figure that bounds it
==========  ====================================================================  =======================
release     at least 0.05 V below the passive output at 1.2 V peak into 10 kOhm   startup.passive_v
return      at least 0.05 V above the lowest VOUT at which both comparators       core.missed_cycles with
            still switch once a cycle                                             vout held (``make held``)
return      at least 0.05 V below the ripple valley at 1.2 V peak and 2 mA        doubler.valley_v
==========  ====================================================================  =======================

The bounds of the project rows on levels.release_v and levels.return_v are to be derived from these figures at the worst corner. ``make passive`` and ``make held`` have not been run, and valley_v at 1.2 V and 2 mA has one figure, 1.9148 V at tt (extracted, a scratch run of the doubler deck before its starting state was changed, with the window's drift at -0.047 %). No row is written yet, and the item stands in signoff/pending. With the levels above, the ss_cold return level of 1.850 V already lies within 0.065 V of the tt valley, so the upper return window is the one to watch once the slow-corner valleys are measured.
