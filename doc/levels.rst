Start-up levels
===============

The start-up block holds su high, and with it N1 and P1 as replica-biased diodes, until VOUT passes the release level with the bias present (bok high). Its level detector compares the current of a diode stack in series with rppd, fed from VOUT, with the bias sink on isu. Once the detector trips, a switch shorts xreturn, so su rises again only when VOUT falls below the lower return level. The release level is set by the sum of xrelease and xreturn (470 kohm), and the return level by xrelease alone (99 kohm).

Measured levels
---------------

The levels bench (benches/levels.sp, ``make levels``) runs the bias and start-up blocks alone. VOUT is ramped from 0 to 2.6 V at 200 us per volt, held for 20 us and ramped down to 1.2 V. release_v is VOUT where su falls through VOUT/2 on the way up, and return_v is VOUT where su rises through it on the way down. Both blocks are schematics, since neither has a layout. At 400 us per volt release_v fell by 3.4 mV at ss_cold and 2.6 mV at ff_hot and return_v rose by 3.7 and 2.7 mV, so the ramp leaves the levels within 4 mV of their static values.

========  =========  ========  ==========
Corner    release_v  return_v  hysteresis
========  =========  ========  ==========
tt        1.8777 V   1.5774 V  300.3 mV
ss_cold   1.9563 V   1.6959 V  260.4 mV
ss_hot    1.9440 V   1.6028 V  341.2 mV
ff_hot    1.8040 V   1.4497 V  354.3 mV
========  =========  ========  ==========

These are runs of the levels bench at each corner on the cells of commit 99c65d7 (``signoff sim signoff/kobnfc_doubler.toml levels --corner tt,ss_cold,ss_hot,ff_hot --samples 0``, schematic), whose bias and start-up blocks carry estimated wire loads on their internal nodes. The CI run of commit 5f9eb86 gave the same figures. Without those loads the levels were within 0.4 mV of these figures (1.8775, 1.9560, 1.9437 and 1.8038 V for release, 1.5776, 1.6961, 1.6031 and 1.4499 V for return), because the slow ramp leaves the detector nodes time to charge. The return level was lowered by about 180 mV from the first detector (doc/failures.rst, Bias and start-up).

Windows
-------

The architecture sets three windows on these levels at every corner. Each project row in signoff/kobnfc_doubler.toml takes its bound from the worst corner of the figure that sets it, and holds every corner to that bound.

==============  ====================  ======================================================  ==========
Row             Figure                Window                                                  Bound
==============  ====================  ======================================================  ==========
release_window  levels.release_v      at least 0.05 V below the passive output at 1.2 V peak  at most 2.366 V
                                      into 10 kOhm
return_floor    levels.return_v       at least 0.05 V above the lowest VOUT at which both     at least 1.35 V
                                      comparators still switch once a cycle
return_ceiling  levels.return_v       at least 0.05 V below the ripple valley at 1.2 V peak   at most 1.710 V
                                      and 2 mA
==============  ====================  ======================================================  ==========

Passive output
   The startup bench with ``passive=1`` holds su high through a 40 us cold run at the EMF frozen for 1.2 V peak into 10 kOhm (``make passive``, here run with ``--schematic``, since the comparators are idle in that state). passive_v was 2.4902 V at tt and 2.4159 V at ff_hot. At ss_cold and ss_hot VOUT was still rising at the end of the run (2.4901 and 2.5192 V), so the plateau lies above those figures and passive_v was not printed. The lowest, 2.4159 V at ff_hot, gives the bound of 2.366 V.

Lowest switching output
   The core bench with ``held=1`` holds VOUT from a stiff source with su low at 1.2 V peak and 1 mA (``make held``, extracted core). Both comparators switched once a cycle at every level that ran, down to 1.3 V, at all four corners. The runs at 1.7 and 1.6 V at tt and ss_cold and at 1.6 V at ff_hot stopped with "Timestep too small" 2 ns into the run and gave no figure, and 1.2 V was not run. The lowest VOUT at which both switch is therefore at most 1.3 V, which gives the bound of 1.35 V.

Ripple valley
   The doubler bench prints valley_v, the lowest VOUT over the window. At 1.2 V peak and 2 mA on the extracted core it was 1.9480 V at tt, 1.8207 V at ss_cold, 1.7603 V at ss_hot and 1.9271 V at ff_hot (scratch runs of the doubler bench of commit dcbf417, whose leveling loop stays on through the window). The lowest, 1.7603 V at ss_hot, gives the bound of 1.710 V. With the loop frozen before the window the ss_hot figure had been 1.7672 V, which gave a bound of 1.717 V until then. After the power path was drawn and the comparators' matched devices were built from unit fingers, the valley at ss_hot fell to 1.6859 V (doubler bench at ss_hot, 1.2 V peak and 2 mA on the cells of commit 50c0689 with the retyped warm start, extracted core, a scratch run), and to 1.6858 V in the CI run of commit 5f9eb86. The bound of 1.710 V was left as it was. The return level at ss_hot itself (1.6028 V) still lies 83 mV under that corner's valley, but a single bound taken from the lowest valley would now be 1.636 V, which the return level at ss_cold (1.6959 V, under its own valley of 1.8288 V) exceeds. So the row no longer holds the window at every corner by itself, and the case stands in signoff/pending with the reference, whose levels are to be derived again.

The diode-stack detector holds all three windows at every corner of the specification, with 14 mV to spare on the return ceiling at ss_cold, where the valley of that corner itself lies 125 mV above the return level, and 100 mV on the floor at ff_hot. At the crossings of ``make crossings`` it does not: at ss_bcs (slow transistors, cold, fast passives) the return level is 1.741 V, over the ceiling, and at ff_wcs it is 1.393 V, 43 mV over the floor (doc/crossings.rst). The spread of the return level nearly fills the window, so a temperature-compensated reference is needed. It is not built, and the case stands in signoff/pending.
