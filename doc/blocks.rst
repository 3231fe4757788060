Block parameters of the model
=============================

The Python model of the doubler describes N1, P1 and the two comparators by a few figures per corner, and takes them from simulations of the core on its own. ``python3 -m kobnfc.blocks`` runs the decks in benches/model/ at one corner and writes them to ``blocks.json`` in ``$SIGNOFF_DIR``. The model bench (Model, Model bench) runs the same measurement through ``measure_blocks``. Both run as signoff command benches with cell ``core``: every deck includes the header (``$SIGNOFF_HEADER``, with the models, the temperature and the parameters vdd and vrail) and the netlist (``$SIGNOFF_NETLIST``, the cells with the core extracted) that signoff gives the command. Where the netlist lacks bias, startup or power_good, as it does for a bench with cell core, the decks include their schematics from cells/. The runner exits non-zero when a simulation reports an error or a measurement finds nothing, and it runs at most two ngspice processes at a time.

``make blocks CORNER=tt`` runs it by hand. The rule takes the header and the netlist from an iq run of signoff, which has the same content, and leaves everything in build/blocks/CORNER/.

Conditions
----------

Every deck except the quiescent current deck holds VOUT at the corner parameter vrail (2.6 V at tt) from an ideal source, with su at vss and sub at vout, so that both comparators are in the active mode. The comparator and on-resistance decks take their operating point in the start-up state (su at vout, sub at vss) and go active at 12 ns, since the active operating point could not always be found on the drawn core (doc/failures.rst, Block decks losing their operating point). The bias block feeds ibn and ibp, and vd, ibn, ibp, vgnr and vgpr carry the wire loads of kobnfc_doubler, and the core's vd, vss and vout ports its power path resistances and nw its well's junction. VD is driven from an ideal piecewise-linear source that kobnfc/blocks.py writes for each run (``stimulus.inc`` in the run folder). The offset codes are 01 on every pin group, except in the trip level runs.

Two vd levels hold each switch in a known state: 0.5 V and -0.3 V for N1, and vrail - 0.5 V and vrail + 0.3 V for P1. Each lies beyond the trip levels of every code. Every event starts from the idle level after 200 ns, which is longer than the lockout after a turn-off.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Key
     - Deck
     - Method
   * - ``ron_n_ohm``, ``ron_p_ohm``
     - ron.sp
     - gn at vout and gp at vss from ideal sources, vd at 10 mV and then 30 mV beyond vss (N1) or vout (P1). The resistance is the change of vd over the change of the vd source current, averaged over the last 30 ns of each 100 ns step. The difference removes the comparators' input currents.
   * - ``offset_*_mv``
     - comparator.sp
     - One run per code, the same code on every pin group. vd ramps at 0.5 mV/ns through each trip level in turn, and the level is vd at the first gate crossing of vout/2. N levels are relative to vss and P levels to vout. The turn-off levels are taken after the switch has been on for 150 ns, so the comparator is armed.
   * - ``delay_*_ns``
     - comparator.sp
     - vd ramps through the trip level at 0.25 to 200 mV/ns, starting at least 30 mV before it. The trip level is that of a 0.1 mV/ns ramp in the same run. Each ramp gives a delay from vd crossing the trip level to the gate crossing vout/2, and an overdrive (vd beyond the trip level at that moment). The delays at 5, 20, 100 and 250 mV are interpolated in log-log between the ramps, never extrapolated. The 250 mV point is there because the doubler drives vd past the turn-on levels at up to about 100 mV/ns, so the overdrive reaches some hundred millivolts within the delay, where the delay is about 3 ns against 5.4 ns at 100 mV (on_n at tt). A ramp on which the gate switched before vd reached the fine trip level is left out and named in the output, and at least four ramps must remain.
   * - ``holdoff_n_ns``, ``holdoff_p_ns``
     - comparator.sp
     - vd steps to 100 mV past the turn-off level (on the conducting side of the turn-on level). The switch turns on, and off as soon as the blanking allows. The figure is the on time, gate crossing to gate crossing, so it contains the off decision at 100 mV.
   * - ``lockout_n_ns``, ``lockout_p_ns``
     - comparator.sp
     - In the same step, the time from the turn-off to the next turn-on. This is the comparator's own hold-off, set by the release node, during which the switch cannot turn on again.
   * - ``qgate_n_pc``, ``qgate_p_pc``
     - comparator.sp
     - vd moves at 0.1 V/ns from the idle level to 0 V (N1) or to vout (P1), stays 20 ns and returns, so that the comparator turns the switch on and off once. The charge is that of the vout source over 300 ns less that of the 300 ns before, with vd idle. P1 turns on with vd at vout and carries no channel current into vout. The figure contains the drivers' crowbar and the comparator's extra current while armed for the on time of about 6 to 8 ns.
   * - ``iq_ua``
     - iq.sp
     - The whole IP (core, bias, startup, power_good) with vout ramped to vrail in 3 us and vd at vrail/2 through 1 kohm, averaged from 15 to 20 us. The run fails if su is high in that window.
   * - ``jitter_ps``
     - noise.sp
     - An estimate from .noise. See below.
   * - ``cin_pf``, ``c_pump_pf``
     - capacitors.sp
     - The wire loads from vin to vss and the pump capacitors from vd to vin are read from the top cell (cells/kobnfc_doubler.spice). The deck drives one pump capacitor of their size and a 1 pF cparasitic with 1 V of ac at 13.56 MHz at the corner, and the runner scales the two capacitances to the top cell's count and value. The kit's cap_cmim has a 55 mOhm series resistance and no substrate part, and cparasitic scales with the cap corner.

Jitter estimate
---------------

noise.sp biases each comparator with vd at the turn-on level of the delay run and takes the output noise of the input stage (node ``sense``) from 100 kHz to 100 GHz. The integrated output noise is divided by the gain from vd to sense at 100 kHz, which gives the input-referred noise over the stage's own bandwidth. The jitter is that noise over the slope of vd at the trip level, with vd taken as a sine of peak vdd at 13.56 MHz centred on vrail/2. The larger of the N and P figures is written.

The operating point with vd at the trip level failed while the arming loop was free, since the loop switches the foot resistor and the extra load around the input pair. The deck therefore holds ``hold``, ``arm_on`` and ``short`` of both comparators at their idle levels from ideal sources. KLU is turned off in this deck because it breaks .noise. The same run checks that the kit's rppd makes thermal noise: a 2.6 kohm rppd must show between half and twice sqrt(4kTR), or the runner fails.

Accuracy
--------

A trip level from a 0.5 mV/ns ramp lies beyond the static level by the slope times the delay, about 4 to 5 mV at tt. The fine levels of the delay run, at 0.1 mV/ns, differ from those of the code 01 run by at most 5.1 mV (off_p). The turn-on level of cmp_p was not the same from one ramp to the next: at tt the gate switched up to 8.5 ns before vd reached the fine level at 0.5 mV/ns, which is about 4 mV. The delays at 5 mV of overdrive carry that uncertainty.

Results
-------

The figures below come from the model bench at tt (signoff sim of the tree of commit 458b31f, cell core, the core extracted): 1.4 V peak, 27 C, vout held at vrail = 2.6 V. ngspice took 623 s of CPU for the block simulations and the bench's doubler run together (411 s for the block simulations alone at commit 74f33fb, before the 200 mV/ns ramp and the capacitance deck). Two cmp_p turn-on ramps (0.5 and 2 mV/ns) were left out as described above. The other corners are in Model over the range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Key
     - Value
     - Unit
   * - ``ron_n_ohm``, ``ron_p_ohm``
     - 8.93, 15.03
     - ohm
   * - ``qgate_n_pc``, ``qgate_p_pc``
     - 4.77, 4.77
     - pC
   * - ``holdoff_n_ns``, ``holdoff_p_ns``
     - 7.86, 5.78
     - ns
   * - ``lockout_n_ns``, ``lockout_p_ns``
     - 49.4, 47.1
     - ns
   * - ``cin_pf``, ``c_pump_pf``
     - 4.90, 1005.5
     - pF
   * - ``iq_ua``
     - 46.9
     - uA
   * - ``jitter_ps`` (estimate from .noise)
     - 14.0
     - ps rms

The input-referred noise was 0.55 mV rms for cmp_n and 1.04 mV rms for cmp_p, with a gain from vd to sense of 45.8 and 43.0. The rppd check read 6.63 nV/rtHz on 2639 ohm, against 6.61 nV/rtHz of thermal noise.

Trip levels in mV, N relative to vss and P relative to vout:

.. list-table::
   :header-rows: 1

   * - Code
     - on_n
     - off_n
     - on_p
     - off_p
   * - 00
     - 149.8
     - -63.1
     - -169.6
     - 64.7
   * - 01
     - 192.5
     - -72.7
     - -203.9
     - 77.5
   * - 10
     - 238.7
     - -81.2
     - -247.2
     - 90.8
   * - 11
     - 280.9
     - -90.1
     - -279.3
     - 102.3

Delays in ns from vd crossing the trip level to the gate crossing vout/2, at code 01:

.. list-table::
   :header-rows: 1

   * - Overdrive
     - on_n
     - off_n
     - on_p
     - off_p
   * - 5 mV
     - 6.86
     - 8.69
     - 5.62
     - 10.17
   * - 20 mV
     - 8.54
     - 7.28
     - 3.83
     - 9.62
   * - 100 mV
     - 5.44
     - 4.22
     - 3.83
     - 5.68
   * - 250 mV
     - 3.40
     - 3.11
     - 3.15
     - 4.06

The delays at 5 mV are not larger than those at 20 mV for on_n and on_p. That is the trip level scatter described under Accuracy, and those two figures should be read as about 6 to 9 ns.
