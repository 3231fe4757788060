kobnfc-doubler datasheet
========================

kobnfc-doubler is a 13.56 MHz active voltage doubler for a batteryless NFC sensor tag on IHP SG13G2. It takes the tuned receive coil at vin, 1.2 to 1.6 V peak, and delivers up to 3.2 V at vout, with its own bias, start-up and power-good output. A 1 nF pump capacitor couples vin to the switching node vd. The low-side NMOS N1 connects vd to vss and the high-side PMOS P1, whose well is switched, connects vd to vout. Each is driven by a common-gate comparator whose built-in offsets turn the switch on early and off before its current reverses, and which holds the switch off against re-triggering. Until vout can supply the comparators, the start-up block holds su high and runs N1 and P1 as threshold-compensated diodes. Once vout passes the release level with the bias present, su falls and the comparators take over. pg rises after su has stayed low for tens of microseconds and tells the tag that it may connect its load.

Block diagram
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Block
     - Cell
     - Function
   * - Pump capacitor
     - kobnfc_doubler
     - 119 cap_cmim of 75 x 75 um in parallel (1.004 nF) from vin to vd
   * - Core
     - core, cmp_n, cmp_p
     - N1 (vd to vss) and P1 (vd to vout, well on nw), the comparators cmp_n and cmp_p that drive gn and gp, and the gate hold that ties the gates to their replicas while su is high
   * - Bias
     - bias
     - beta multiplier with its own start-up, feeding the comparators (ibn, ibp), the start-up detector (isu) and the power-good timer (ipg), and flagging the bias as present (bok)
   * - Start-up
     - startup
     - level detector on vout with hysteresis, driving su and sub, and the replica voltages vgnr and vgpr of the passive phase
   * - Power good
     - power_good
     - timer, latch and output buffer that drive pg from su

The coil, its tuning capacitor and the output capacitor are outside the IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - vin
     - input
     - coil input, 13.56 MHz, 1.2 to 1.6 V peak
   * - vout
     - output
     - rectified output, up to 3.2 V, which also supplies the bias, the comparators, the start-up block and the power-good block
   * - vss
     - ground
     - source of N1 and substrate
   * - pg
     - output
     - power good, at vout when the tag may draw its load and at vss otherwise, sized for 0.5 pF
   * - on_n1, on_n0, off_n1, off_n0
     - static input
     - turn-on and turn-off offset codes of cmp_n, tied to vout (1) or vss (0)
   * - on_p1, on_p0, off_p1, off_p0
     - static input
     - the same for cmp_p

The default offset code is 01 on every pin group (on_n, off_n, on_p, off_p), and every figure in this datasheet is taken at that code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Input amplitude at vin (peak), 13.56 MHz
     - 1.2
     - 1.6
     - V
   * - Load current from vout (DC)
     - 0.1
     - 2
     - mA
   * - Temperature
     - -20
     - 85
     - C
   * - Load on pg
     -
     - 0.5
     - pF

The characteristics below were simulated with a coil of 1 uH, a Q of 20 and 1 pF of self-capacitance, tuned outside the IP, and with 1 nF from vout to vss. The load is a current sink on vout.

The load must be connected through a switch that pg drives, such as a 100 um wide HV NMOS, and must not draw its current before pg rises. A load of 1 mA on vout from power-up, or kept on through a brown-out, can hold the doubler in its passive phase, from which it cannot carry that load. pg falls to vss as soon as su rises and rises to vout only after su has stayed low for 20 to 100 us, so a field too weak for the load makes the load cycle at that delay rather than within a few microseconds.

Electrical characteristics
--------------------------

Every figure in the table comes from the CI run of commit dcbf417 (``.ci/run`` on a clean clone), and the CI run of commit 2f79de4 gave the same figures, every one. The typical figures are those of tt in the second run. Min and max are taken over the corners tt (1.4 V peak, 27 C), ss_cold (1.2 V, -20 C), ss_hot (1.2 V, 85 C) and ff_hot (1.6 V, 85 C), and over six mismatch samples at tt where the row names them. Rows with an input amplitude of their own run at it in every corner.

In the doubler, startup and iq benches the core is simulated from its extracted layout, with bias, startup and power_good as schematics, since those are not drawn. The levels and power_good benches contain no core and are schematic throughout.

.. list-table::
   :header-rows: 1
   :widths: 26 30 9 9 9 7 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Power conversion efficiency
     - 1.4 V peak, 1 mA, corners and mismatch
     - 74.809
     - 76.653
     - 77.512
     - %
     - at least 65
   * - Output over 2 x Vpeak
     - 1.4 V peak, 1 mA, corners and mismatch
     - 0.88654
     - 0.91162
     - 0.91562
     -
     - at least 0.85
   * - Output over 2 x Vpeak
     - 1.2 V peak, 2 mA
     - 0.76038
     - 0.83888
     - 0.83888
     -
     - at least 0.80 (stretch)
   * - Reverse charge over forward charge, worse switch
     - 1.2, 1.4 and 1.6 V peak, 1 mA, corners and mismatch at 1.4 V
     - 0.095
     - 0.500
     - 2.826
     - %
     - at most 5
   * - Missed switching cycles
     - 1.2 and 1.6 V peak at 1 mA, 1.2 V peak at 2 mA
     - 0
     - 0
     - 0
     -
     - 0
   * - Output ripple, peak to peak
     - 1.4 V peak, 1 mA
     -
     - 73.09
     -
     - mV
     -
   * - Input capacitance at the carrier
     - 1.4 V peak, 1 mA
     -
     - 18.66
     -
     - pF
     -
   * - Start-up time, 0 V to 90% of the final vout
     - 1.2 V peak, 1 nF and 10 kOhm on vout
     - 10.066
     - 10.361
     - 11.102
     - us
     - at most 10
   * - Quiescent current from vout (comparators, bias, start-up and power good)
     - vout held at 2.6 V, su low, tt only
     -
     - 46.916
     -
     - uA
     - at most 120
   * - Release level of su (vout rising)
     - levels bench
     - 1.8038
     - 1.8775
     - 1.956
     - V
     - at most 2.366
   * - Return level of su (vout falling)
     - levels bench
     - 1.4499
     - 1.5776
     - 1.6961
     - V
     - 1.35 to 1.710
   * - pg delay, su falling to pg rising
     - power_good bench
     - 23.858
     - 41.713
     - 70.659
     - us
     - 20 to 100
   * - pg fall, su rising to pg under 10% of vout
     - 0.5 pF on pg
     - 1.36
     - 2.19
     - 4.97
     - ns
     - at most 20
   * - pg rise, 10 to 90% of vout
     - 0.5 pF on pg
     - 1.44
     - 1.80
     - 3.25
     - ns
     - at most 20
   * - Highest pg at power-up
     - vout ramped from 0 V in 10 us with su high
     - 0.0031
     - 0.0039
     - 0.0048
     - V
     - -0.1 to 0.2
   * - Highest pg during a short low of su
     - su low for 8 us
     - 0
     - 0
     - 0
     - V
     - -0.1 to 0.2
   * - Static current of the power-good block
     - in start-up and with pg high
     - 0.235
     - 0.325
     - 0.325
     - uA
     - at most 2

Efficiency is the output power (load current times mean vout) over the mean power into vin, and the output ratio is the mean vout over twice the vin peak, both over a window of 20 carrier cycles in steady state. Over the six mismatch samples at tt the efficiency spans 76.266 to 76.628 %, the output ratio 0.90808 to 0.91562 and the reverse charge 0.221 to 1.032 %. The stretch row on efficiency at tt (at least 78 %) is missed with 76.653 %, and the stretch row on the output at 1.2 V peak and 2 mA is missed at ss_hot (0.76038) and ss_cold (0.78624). The ripple and the input capacitance are printed by the doubler bench of that run and judged by no row.

While the doubler switches, the IP draws 174.94 uA from vout for itself at tt, 1.4 V peak and 1 mA (``make consumption`` at commit 2748596, schematic). The gates of N1 and P1 take 42% of it, and the split by part is given in Internal consumption, section Results.

Efficiency and output over the range
------------------------------------

.. image:: doubler_range.png
   :width: 640

The plot shows efficiency and output ratio against load at every corner, from ``make range`` on commit dcbf417 (36 runs, extracted core), whose figures are tabulated in Doubler over its range, section Results. Nine points gave no figures and are not drawn: seven windows at 0.1 mA that still drifted (ss_cold at every input, ss_hot at 1.2 and 1.4 V, ff_hot at 1.4 and 1.6 V), and ss_cold at 2 mA with 1.4 or 1.6 V peak. At 0.1 mA the efficiency falls to between 28.668 and 35.829 %.

Switching waveforms
-------------------

.. image:: switching.png
   :width: 640

The last two carrier cycles of the 20-cycle window of the doubler bench at tt, 1.4 V peak and 1 mA, from the CI run of commit 2f79de4 (extracted core). gn rises while vin is near its negative peak and N1 pulls vd to vss, and gp falls near the positive peak while P1 passes charge into vout. The current into vin flows mostly while a switch is on. In that run each switch passed 88.70 pC (N1) and 88.95 pC (P1) of forward charge a cycle.

Start-up
--------

.. image:: startup.png
   :width: 640

vout and su of the startup bench at tt, 1.2 V peak, with 1 nF and 10 kOhm on vout, from the CI run of commit 2f79de4 (extracted core). Every node starts at 0 V, and the EMF is the one that gives 1.2 V peak at vin in steady state with 10 kOhm and the active IP as the load. su released at 9.262 us with vout at 1.9567 V, and vout reached 90% of its final 2.2708 V at 10.361 us.

The start-up time is over its limit of 10 us at every corner, and it trades against the IP's own current. The startup bench freezes the EMF that gives 1.2 V peak into 10 kOhm with the active IP as part of the load, so a lower internal current lowers that EMF and with it the passive output that the first phase heads for. Before the internal current was cut from 258.01 to 172.05 uA (Internal consumption, section Results, schematic), the startup bench gave 10.215 us at tt, 10.657 us at ss_cold, 9.845 us at ss_hot and 9.771 us at ff_hot. After the cut, with a fast replica feed that is on only until the bias is present, it gave 11.247, 12.058, 11.469 and 10.73 us (schematic, scratch runs of the cells of commit 05fc425). The attempts are recorded in Design failures, sections Start-up slower than 10 us and Start-up slower after the consumption cut, and the trade is finding A1 of Design review.

Area
----

The drawn core (N1, P1, both comparators and the gate hold) measures 63249 um2 as its bounding box, from the layout checks of the core configuration in the CI run of commit dcbf417, which found no DRC error and an LVS match. The pump capacitor, bias, startup and power_good are not drawn, so no area is given for the whole IP. Area is reported only and has no limit.

Design review
-------------

Every finding of the reviews of the plan is kept with its fix and the run that covers it in Design review. Findings A1, A4, C1 and C3 remain open and appear below as known limitations.

Known limitations
-----------------

Start-up over 10 us
   t90 is 11.102 us at ss_cold, 10.361 us at tt and ss_hot and 10.066 us at ff_hot against 10 us (extracted core, CI run of commit dcbf417). Cutting the internal current lowered the passive target, and the recorded attempts did not close it.

Reverse charge on a stiff source
   Driven from a stiff sine instead of the coil (core bench, 1 mA), the extracted core gives 11.835 % at ss_cold, 10.108 % at ss_hot and 6.032 % at tt against 5 % (CI run of commit dcbf417). A fixed Offset-2 cannot cover the spread of the comparators' turn-off delay over the corners, and the four recorded attempts either missed at the slow corners or cut vout on the coil at ff_hot. On the coil the reverse charge stays under 2.83 % at 1 mA.

Reverse charge at 0.1 mA
   At 0.1 mA the reverse charge is 14.97 % at tt and 1.2 V, 5.40 % at tt and 1.4 V and 10.95 % at ss_hot and 1.6 V (1.0 to 2.5 pC a cycle against a budget of about 0.9 pC), since N1 turns off about 2 ns after its current reverses on the slow ramp of a light load (``make range`` on commit dcbf417, extracted core). At 0.1 mA seven windows were refused for drift, and at ss_cold and 2 mA the 1.6 V window drifted and at 1.4 V the doubler fell back into start-up.

Return level at the crossing ss_bcs
   At ss_bcs (slow transistors, -20 C, fast passives) the return level is 1.741 V against the return_ceiling bound of 1.710 V (``make crossings`` at commit 2748596, schematic). Over the corners and crossings the diode-stack detector spreads from 1.39 to 1.74 V, nearly the whole window, so a temperature-compensated reference is needed and is not built. The ripple valley at ss_bcs, 1.2 V peak and 2 mA was not measured, so whether the doubler falls back into start-up there is not known.

Brown-out at ss_cold
   ``make brownout`` on commit dcbf417 gives a recovery of 35.753 us and one pg edge during the 50 us dip at tt, 1.2 V peak and 1 mA. At ss_cold the deck's leveling loop had not settled at its freeze after 70 cycles (vin peak 1.055 V against 1.2 V, EMF 357.8 mV), so its figures describe a field too weak for 1 mA and not a brown-out from 1.2 V peak. The deck needs a longer leveling.
