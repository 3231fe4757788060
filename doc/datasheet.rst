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

The characteristics below were simulated with a coil of 1 uH, a Q of 20 and 1 pF of self-capacitance, tuned outside the IP by a capacitor of 1/(omega^2 L) less 10 pF (127.8 pF) from vin to vss, and with 1 nF from vout to vss. With the IP's input capacitance at the carrier (18.99 pF at tt) this tuning leaves the tank about 10 pF over resonance at 13.56 MHz. The load is a current sink on vout.

The load must be connected through a switch that pg drives, such as a 100 um wide HV NMOS, and must not draw its current before pg rises. A load of 1 mA on vout from power-up, or kept on through a brown-out, can hold the doubler in its passive phase, from which it cannot carry that load. pg falls to vss as soon as su rises and rises to vout only after su has stayed low for 20 to 100 us, so a field too weak for the load makes the load cycle at that delay rather than within a few microseconds.

Electrical characteristics
--------------------------

The Source column of the table names for each figure whether it comes from the extracted layout, the schematic or the model, and the run below that made it. In an extracted run the core (N1, P1 and both comparators) is simulated from its extracted layout, and bias, startup and power_good from their schematics, since those are not drawn. signoff labels every figure of the doubler configuration "schematic" because three of its four cells are, although the core in them is extracted. The extraction gives the core's devices and wire capacitance only. The top cell adds the series resistance of the three power terminals computed from the drawn straps and vias at 85 C (vd 0.1104, vss 0.1028 and vout 0.0725 ohm, Core layout, section Power path) and the estimated junction of P1's well (0.230 pF); wire resistance beyond these three terminals is not extracted, and the undrawn cells carry estimated wire loads on their internal nodes.

.. list-table::
   :header-rows: 1
   :widths: 14 64 22

   * - Run
     - What was run
     - Netlist
   * - CI
     - ``signoff run`` on both configurations, the CI run of commit 5f9eb86, with the drawn power path and the matched comparators
     - extracted (doubler, startup, iq and core benches), schematic (levels and power_good benches)
   * - mismatch
     - ``make mismatch`` on commit 98c630c, the doubler bench at tt and at ss_cold, 1.4 V peak and 1 mA, with 30 mismatch samples at each (Mismatch)
     - extracted
   * - range
     - ``make range`` on commit dcbf417, the doubler bench at 1.2, 1.4 and 1.6 V peak and 0.1, 1 and 2 mA at every corner (Doubler over its range), on the layout before the power path and the matched comparators; not run since
     - extracted
   * - consumption
     - ``make consumption`` at commit 2748596, tt, 1.4 V peak and 1 mA (Internal consumption), on the cells before the matched comparators, whose unit fingers raised iq by 4.4 uA; not run since
     - schematic
   * - comparators
     - the model bench of the CI run of commit f9082a7, at tt, with the drawn power path and the matched comparators: the block simulations at 1.4 V peak and 27 C with vout held at vrail = 2.6 V (Block parameters of the model), whose parameters the bench prints in its log (Comparators and pass devices). ``signoff sim signoff/kobnfc_doubler.toml model --corner tt`` on the tree of commit 5133493 printed the same figures, every one
     - extracted
   * - blocks
     - the model bench at tt (``signoff sim`` of the tree of commit 458b31f, 1.4 V peak, 27 C, vout held at vrail = 2.6 V): the block simulations, which wrote the tt parameter file of the model (Block parameters of the model), and one doubler run at 1.4 V peak and 1 mA, on the layout before the power path and the matched comparators
     - extracted
   * - model
     - the model of commit f2df57e on the tt parameter file of run blocks (Model)
     - model

The typical figures are those of tt. Min and max are taken over the corners tt (1.4 V peak, 27 C), ss_cold (1.2 V, -20 C), ss_hot (1.2 V, 85 C) and ff_hot (1.6 V, 85 C), and over the six mismatch samples at tt of CI where the row names them. Rows with an input amplitude of their own run at it in every corner, and the typical figure of a row over several inputs is that of tt at 1.4 V. Limits are the specification's, except those marked as the project's, and a stretch limit gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 6 12 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Power conversion efficiency
     - 1.4 V peak, 1 mA, corners and mismatch
     - 73.325
     - 75.078
     - 75.995
     - %
     - at least 65, and 78 at tt (stretch)
     - extracted, CI
   * - Power conversion efficiency
     - 1.2 to 1.6 V peak, 2 mA
     - 72.596
     - 80.323
     - 80.756
     - %
     -
     - extracted, range
   * - Power conversion efficiency
     - 1.2 to 1.6 V peak, 0.1 mA
     - 28.668
     - 32.063
     - 35.829
     - %
     -
     - extracted, range
   * - Output over 2 x Vpeak
     - 1.4 V peak, 1 mA, corners and mismatch
     - 0.88277
     - 0.91269
     - 0.91553
     -
     - at least 0.85
     - extracted, CI
   * - Output over 2 x Vpeak
     - 1.2 V peak, 2 mA
     - 0.72931
     - 0.83304
     - 0.83304
     -
     - at least 0.80 (stretch)
     - extracted, CI
   * - Reverse charge over forward charge, worse switch
     - 1.2, 1.4 and 1.6 V peak, 1 mA, corners and mismatch at 1.4 V
     - 0.115
     - 0.266
     - 1.433
     - %
     - at most 5
     - extracted, CI
   * - Reverse charge over forward charge, worse switch
     - 1.2 to 1.6 V peak, 0.1 mA
     - 4.007
     - 5.397
     - 14.970
     - %
     -
     - extracted, range
   * - Missed switching cycles
     - 1.2 and 1.6 V peak at 1 mA, 1.2 V peak at 2 mA
     - 0
     - 0
     - 0
     -
     - 0
     - extracted, CI
   * - Output ripple, peak to peak
     - 1.4 V peak, 1 mA, corners and mismatch
     - 72.28
     - 73.85
     - 75.52
     - mV
     -
     - extracted, CI
   * - Output ripple, peak to peak
     - 1.2 V peak, 2 mA
     - 123.57
     - 124.07
     - 124.93
     - mV
     -
     - extracted, CI
   * - Lowest vout in the window
     - 1.2 V peak, 2 mA
     - 1.6858
     - 1.9341
     - 1.9341
     - V
     -
     - extracted, CI
   * - Input capacitance at the carrier
     - 1.4 V peak, 1 mA, corners and mismatch
     - 17.72
     - 18.99
     - 20.15
     - pF
     -
     - extracted, CI
   * - Start-up time, 0 V to 90% of the final vout
     - 1.2 V peak, 1 nF and 10 kOhm on vout
     - 9.406
     - 9.478
     - 10.066
     - us
     - at most 10
     - extracted, CI
   * - Quiescent current from vout (comparators, bias, start-up and power good)
     - vout held at 2.6 V, su low, tt only
     -
     - 51.351
     -
     - uA
     - at most 120
     - extracted, CI
   * - Current from vout for the IP itself while switching
     - 1.4 V peak, 1 mA, tt only
     -
     - 174.94
     -
     - uA
     -
     - schematic, consumption
   * - Model PCE less extracted PCE
     - 1.4 V peak, 1 mA, tt only
     -
     - 1.015
     -
     - points
     - within 3
     - model, CI
   * - Series resistance of a power terminal, contacts to pin
     - drawn core, 85 C, no corner
     -
     - 0.1104
     - 0.1104
     - ohm
     - at most 0.5 (project)
     - layout, CI
   * - Release level of su (vout rising)
     - levels bench
     - 1.8040
     - 1.8777
     - 1.9563
     - V
     - at most 2.366 (project)
     - schematic, CI
   * - Return level of su (vout falling)
     - levels bench
     - 1.4497
     - 1.5774
     - 1.6959
     - V
     - 1.35 to 1.710 (project)
     - schematic, CI
   * - pg delay, su falling to pg rising
     - power_good bench
     - 24.331
     - 42.336
     - 71.451
     - us
     - 20 to 100 (project)
     - schematic, CI
   * - pg fall, su rising to pg under 10% of vout
     - 0.5 pF on pg
     - 2.04
     - 2.95
     - 6.58
     - ns
     - at most 20 (project)
     - schematic, CI
   * - pg rise, 10 to 90% of vout
     - 0.5 pF on pg
     - 1.43
     - 1.75
     - 3.29
     - ns
     - at most 20 (project)
     - schematic, CI
   * - Highest pg at power-up
     - vout ramped from 0 V in 10 us with su high
     - 0.0034
     - 0.0042
     - 0.0051
     - V
     - -0.1 to 0.2 (project)
     - schematic, CI
   * - Highest pg during a short low of su
     - su low for 8 us
     - 0
     - 0
     - 0
     - V
     - -0.1 to 0.2 (project)
     - schematic, CI
   * - Static current of the power-good block
     - in start-up and with pg high
     - 0.235
     - 0.325
     - 0.325
     - uA
     - at most 2 (project)
     - schematic, CI

Efficiency is the output power (load current times mean vout) over the mean power into vin, and the output ratio is the mean vout over twice the vin peak, both over a window of 20 carrier cycles in steady state. Over the six mismatch samples at tt the efficiency spans 74.824 to 75.334 %, the output ratio 0.91142 to 0.91553 and the reverse charge 0.240 to 0.647 %; 30 samples at tt and at ss_cold are in Mismatch, below. The stretch limit on efficiency at tt is missed with 75.078 %, and the stretch limit on the output at 1.2 V peak and 2 mA is missed at ss_hot (0.72931) and ss_cold (0.78909). The series resistance of the power terminals is computed from the drawn shapes, not simulated (Core layout, section Power path). The ripple, the lowest vout and the input capacitance are printed by the doubler bench and judged by no row. In run range ss_cold gave no figure at 2 mA with 1.4 or 1.6 V peak, and only 5 of the 12 points at 0.1 mA gave figures, so the rows at 2 mA and 0.1 mA are taken over the points that did (Efficiency and output over the range, below).

The model_pce row requires the model's PCE to lie within 3 points of the extracted PCE at tt, 1.4 V peak and 1 mA, with the model's parameters taken from block simulations in the same run. The model bench (Model, Model bench) gives 76.093 % against 75.078 % from its own doubler run, 1.015 points apart, and a vout_ratio of 0.90399 against 0.91269 (CI run of commit 5f9eb86).

The current for the IP itself is split by part in Internal consumption, section Results, where the gates of N1 and P1 take 42% of it. The model draws 176.3 uA at the same point, its quiescent current of 46.9 uA and the gate charges of run blocks at the carrier.

Mismatch
--------

``make mismatch`` on commit 98c630c ran the doubler bench with 30 mismatch samples of every device at tt and at ss_cold, 1.4 V peak and 1 mA (extracted core), with the bench's former leveling of 50 cycles, which CI now cuts to 40 at 1.4 V. The full tables, the turn-off timing of each switch and the refused samples are in Mismatch (doc/mismatch.rst).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Samples with figures
     - PCE (%), worst and mean
     - vout_ratio, worst and mean
     - Reverse charge (%), worst and mean
   * - tt, 1.4 V peak, 1 mA
     - 30 of 30
     - 74.747, 75.034
     - 0.90674, 0.91270
     - 0.905, 0.383
   * - ss_cold, 1.4 V peak, 1 mA
     - 25 of 30
     - 75.688, 75.925
     - 0.88723, 0.90355
     - 4.266, 1.237

At ss_cold four samples still drifted after 50 cycles of leveling, and sample 15 fell out of operation under the bench's leveling: its input peak rises as the field falls, the loop lowered the EMF to follow it, and vout fell through the return level (Known limitations).

Comparators and pass devices
----------------------------

Every figure in this section comes from run comparators, the block simulations on the shipped core, whose methods are given in Block parameters of the model. Each is a typical figure at tt, with no mismatch. The block parameters at the other corners are listed in Model over the range, from the layout before the power path and the matched comparators. The offsets are those of the circuit before any per-part trim.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - N1
     - P1
     - Unit
   * - On-resistance, gate fully driven, 10 to 30 mV across the switch
     - 9.24
     - 15.06
     - ohm
   * - Gate charge drawn from vout per cycle, with the drivers' crowbar current
     - 5.15
     - 5.23
     - pC

Trip levels
~~~~~~~~~~~

A trip level is VD at the trip, relative to vss for cmp_n and to vout for cmp_p. The turn-on levels are also given as the time by which the trip comes before VD crosses vss (N1) or vout (P1), which is the level over the slope of VD at the trip. That slope is taken from a sine of the input peak (1.4 V) at 13.56 MHz centred on half of vrail (1.3 V), which VD follows while both switches are off, as the jitter estimate takes it (``kobnfc.blocks.vd_slope``). At code 01 it is 74.9 mV/ns at the turn-on level of cmp_n and 78.8 mV/ns at that of cmp_p. A turn-off level trips while its switch conducts, when VD is the switch current times the on-resistance rather than that sine, so it is given as the forward current at the trip, the level over the on-resistance.

.. list-table::
   :header-rows: 1

   * - Code
     - on_n (mV)
     - on_n advance (ns)
     - on_p (mV)
     - on_p advance (ns)
     - off_n (mV)
     - off_n current (mA)
     - off_p (mV)
     - off_p current (mA)
   * - 00
     - 163.9
     - 2.35
     - -208.7
     - 2.79
     - -69.0
     - 7.47
     - 71.6
     - 4.75
   * - 01
     - 210.6
     - 2.81
     - -248.8
     - 3.16
     - -78.7
     - 8.52
     - 82.2
     - 5.46
   * - 10
     - 260.9
     - 3.26
     - -299.3
     - 3.59
     - -88.1
     - 9.54
     - 92.3
     - 6.13
   * - 11
     - 306.8
     - 3.65
     - -336.6
     - 3.89
     - -97.2
     - 10.52
     - 102.2
     - 6.79

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

The delay runs from VD crossing the trip level to the gate crossing half of vout, at code 01, for both edges of each comparator.

.. list-table::
   :header-rows: 1

   * - Overdrive
     - on_n (ns)
     - off_n (ns)
     - on_p (ns)
     - off_p (ns)
   * - 5 mV
     - 7.90
     - 8.69
     - 5.99
     - 9.93
   * - 20 mV
     - 11.04
     - 7.26
     - 3.56
     - 9.62
   * - 100 mV
     - 6.59
     - 4.28
     - 3.96
     - 5.83
   * - 250 mV
     - 3.94
     - 3.17
     - 3.32
     - 4.16

The turn-on delays at 5 and 20 mV are unreliable, since a delay that falls with overdrive would be longest at 5 mV: the 5 mV delay of on_n is shorter than its delay at 20 mV, and the 20 mV delay of on_p is shorter than its delay at 100 mV. The overdrive is counted from the trip level of a slow ramp in the same run. On three of cmp_p's turn-on ramps (0.5, 1 and 2 mV/ns) the gate switched before VD reached that level, by up to 15 mV at 1 mV/ns, and these ramps were left out (Block parameters of the model, section Accuracy); a level that moves that much is as large as the overdrive itself. No cmp_n ramp was left out, and the cause of its short 5 mV figure is not known. At code 01 the turn-on advance (2.81 ns for cmp_n and 3.16 ns for cmp_p) is shorter than the turn-on delay at 100 mV (6.59 and 3.96 ns). In the doubler VD moves at up to about 100 mV/ns near the turn-on levels, so the overdrive reaches some hundred millivolts within the delay, and the delay at 250 mV (3.94 and 3.32 ns) is the one that sets the turn-on.

Blanking and jitter
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - cmp_n
     - cmp_p
     - Unit
   * - Hold-off, the on time with VD held 100 mV past the turn-off level
     - 7.91
     - 5.82
     - ns
   * - Hold-off less the turn-off delay at 100 mV
     - 3.63
     - 0.00
     - ns
   * - Lockout, from the turn-off to the next turn-on with VD held as above
     - 48.9
     - 46.7
     - ns
   * - Lockout less the turn-on delay at the overdrive of that step
     - 44.2
     - 43.3
     - ns
   * - Switching-instant jitter, estimate from .noise
     -
     - 14.3
     - ps rms

The measured hold-off contains the turn-off decision at 100 mV of overdrive, and the second row takes that delay out; for cmp_p the hold-off equals that delay to within 0.01 ns. The lockout likewise contains a turn-on decision, which the fourth row takes out, and it is two thirds of the 73.7 ns carrier period. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter is an estimate. The input-referred noise of each comparator's input stage from .noise is divided by the slope of VD at its turn-on level, and the larger of the two figures, that of cmp_p, is given (Block parameters of the model, section Jitter estimate).

Loss breakdown
--------------

.. image:: losses.png
   :width: 640

The model splits the power into vin into the load power and the losses of the IP, here at tt and 1.4 V peak (run model, ``python3 -m kobnfc.model`` at each load, and ``make plots`` for the figure). The parts are defined in Model, section Periodic state.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - 0.1
     - 0.5
     - 1
     - 2
   * - Power into vin (uW)
     - 766.53
     - 1886.04
     - 3278.94
     - 6038.07
   * - Load power (uW)
     - 268.10
     - 1309.25
     - 2541.96
     - 4841.09
   * - PCE (%)
     - 34.976
     - 69.418
     - 77.524
     - 80.176
   * - Conduction (uW)
     - 25.24
     - 113.65
     - 286.15
     - 765.03
   * - Gate charge (uW)
     - 347.38
     - 340.07
     - 331.09
     - 317.09
   * - Quiescent (uW)
     - 125.78
     - 122.85
     - 119.26
     - 113.56
   * - Reverse conduction (uW)
     - 0.26
     - 0.12
     - 0.23
     - 0.74
   * - Input capacitance (uW)
     - 0.01
     - 0.00
     - -0.01
     - -0.02

The gate charge and the quiescent current cost about the same power at every load, so they dominate at light load and take 62 % of the input power at 0.1 mA. Conduction grows with the load and is the largest loss at 2 mA (12.7 %). What the parts leave of the input power, at most 0.59 uW in size, is the change of the energy in the pump and output capacitors over the cycle and the integration error. The input capacitance is ideal in the model and takes no power within that error.

Efficiency and output over the range
------------------------------------

.. image:: doubler_range.png
   :width: 640

The points are the extracted doubler bench at every corner from run range, whose figures are tabulated in Doubler over its range, section Results. The lines are the model at tt over 18 loads from 0.1 to 2 mA at each input peak (run model, drawn by ``make plots``). The model found no periodic state at 1.6 V with 0.182 mA (Model, section Periodic state), and its line breaks there. Nine points gave no figures and are not drawn: seven windows at 0.1 mA that still drifted (ss_cold at every input, ss_hot at 1.2 and 1.4 V, ff_hot at 1.4 and 1.6 V), and ss_cold at 2 mA with 1.4 or 1.6 V peak. At 0.1 mA the efficiency falls to between 28.668 and 35.829 %.

At tt, 1.4 V peak and 1 mA the model gives an output ratio of 0.90784 against 0.91162 extracted, and 77.524 % against 76.653 % of PCE. The model against every point of ``make range``, on block parameters of each corner, is in Model over the range. At 1 and 2 mA its PCE is within 3.91 points of the transistor runs at every corner, while at 0.1 mA it does not follow them.

Switching waveforms
-------------------

.. image:: switching.png
   :width: 640

The last two carrier cycles of the 20-cycle window of the doubler bench at tt, 1.4 V peak and 1 mA, from the CI run of commit eacb119 (extracted core, on the layout before the power path and the matched comparators; not drawn again since). gn rises while vin is near its negative peak and N1 pulls vd to vss, and gp falls near the positive peak while P1 passes charge into vout. The current into vin flows mostly while a switch is on. In that run each switch passed 88.70 pC (N1) and 88.95 pC (P1) of forward charge a cycle, and in the CI run of commit 5f9eb86 90.00 pC and 90.37 pC.

Start-up
--------

.. image:: startup.png
   :width: 640

vout and su of the startup bench at tt, 1.2 V peak, with 1 nF and 10 kOhm on vout, from the CI run of commit eacb119 (extracted core, on the layout before the power path and the matched comparators; not drawn again since). Every node starts at 0 V, and the EMF is the one that gives 1.2 V peak at vin in steady state with 10 kOhm and the active IP as the load. su released at 9.262 us with vout at 1.9567 V, and vout reached 90% of its final 2.2708 V at 10.361 us. In the CI run of commit 5f9eb86 su released at 8.612 us with vout at 1.9606 V, and vout reached 90 % of its final 2.2648 V at 9.478 us.

The start-up figures in this datasheet hold for the benches' tuning of the coil (Operating conditions). With the coil tuned to resonance with the IP's input capacitance, start-up is slower and misses 10 us.

The start-up time is over its limit of 10 us at ss_cold (10.066 us, CI run of commit 5f9eb86), and it trades against the IP's own current. The startup bench freezes the EMF that gives 1.2 V peak into 10 kOhm with the active IP as part of the load, so a lower internal current lowers that EMF and with it the passive output that the first phase heads for. The model shows the trade at tt with the quiescent current and both gate charges scaled together, the EMF leveled again at each point as the bench does (run model, ``startup`` of kobnfc.model at each scale).

.. list-table::
   :header-rows: 1

   * - Internal current (uA)
     - EMF (mV)
     - Final vout (V)
     - su release (us)
     - t90 (us)
   * - 88.1 (x0.5)
     - 166.88
     - 2.2905
     - 18.324
     - 20.684
   * - 132.2 (x0.75)
     - 180.46
     - 2.2826
     - 12.350
     - 12.428
   * - 176.3
     - 194.08
     - 2.2745
     - 9.768
     - 9.845
   * - 220.3 (x1.25)
     - 207.72
     - 2.2662
     - 8.148
     - 8.223
   * - 264.4 (x1.5)
     - 221.39
     - 2.2581
     - 7.043
     - 7.117

With the EMF held at 194.08 mV instead, t90 runs from 16.335 us at 88.1 uA to 6.746 us at 264.4 uA, since a larger current then lowers the final output and the 90 % target with it. At that EMF, halving both forward drops of the passive phase gives 10.361 us, and 1.5 times the drops gives 12.055 us. The model's passive settings are estimates (Model, section Start-up), and its t90 at the nominal current, 9.845 us, is 0.516 us shorter than the bench's 10.361 us, so the table gives the direction and size of the trade rather than the circuit's t90. The model's t90 at every corner is set beside the start-up bench's in Model over the range. It is 0.52 us shorter at tt and later by 3.53 us at ss_cold and 2.51 us at ss_hot, and at ff_hot it falls in the passive phase, 2.07 us shorter.

The transistors showed the same trade when the internal current was cut from 258.01 to 172.05 uA (Internal consumption, section Results, schematic). Before the cut the startup bench gave 10.215 us at tt, 10.657 us at ss_cold, 9.845 us at ss_hot and 9.771 us at ff_hot. After it, with a fast replica feed that is on only until the bias is present, it gave 11.247, 12.058, 11.469 and 10.73 us (schematic, scratch runs of the cells of commit 05fc425). The attempts are recorded in Design failures, sections Start-up slower than 10 us and Start-up slower after the consumption cut, and the trade is finding A1 of Design review.

Area
----

.. image:: core_layout.png
   :width: 30%

Area is reported only and has no limit. Only the core is drawn, so no area is given for the whole IP. The picture shows the core as ``make layout`` draws it from the cells of commit 5c5de38, with the power path's straps and the matched comparator rows (``make picture``, Core layout).

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Part
     - Area (um2)
     - Source
   * - Core (N1, P1, both comparators and the gate hold), bounding box
     - 65054
     - layout checks of the core configuration in the CI run of commit 5f9eb86, no DRC error and an LVS match
   * - Pump capacitor, 119 cap_cmim of 75 x 75 um
     - 669375
     - MIM plate area from the cell, not drawn
   * - Other MIM: the gate hold (two of 51.6 x 51.6 um, inside the core), the power-good timer (70 x 70 um) and the bias (8 x 8 um)
     - 10289
     - MIM plate area from the cells

The pump capacitor is 91 % of the core and the pump capacitor together (734429 um2). Its MIM alone is 3.83 times the recommended total MIM area per chip of 174800 um2 (rule MIM.gR of the SG13G2 layout rules), and the MIM of the whole IP, 679664 um2, is 3.89 times. The 1 nF is the specification's value, so the capacitor is kept at it and the excess is stated here.

Design review
-------------

Every finding of the reviews of the plan is kept with its fix and the run that covers it in Design review. Findings A1, A4, C1 and C3 remain open, and D2, D5, D6 and E1 to E4 wait for the reduced start-up mode and a turn-off offset that follows the comparator's delay, which are not built; their effects appear below as known limitations.

Known limitations
-----------------

Start-up over 10 us
   t90 is 10.066 us at ss_cold against 10 us, and 9.406 to 9.478 us at the other corners (extracted core, CI run of commit 5f9eb86). Cutting the internal current lowered the passive target, and the recorded attempts did not close it. A reduced start-up mode is planned and not built.

Reverse charge on a stiff source
   Driven from a stiff sine instead of the coil (core bench, 1 mA), the extracted core gives 14.589 % at ss_cold, 12.521 % at ss_hot, 7.409 % at tt and 3.178 % at ff_hot against 5 % (CI run of commit 5f9eb86). A fixed Offset-2 cannot cover the spread of the comparators' turn-off delay over the corners, and the four recorded attempts either missed at the slow corners or cut vout on the coil at ff_hot. On the coil the reverse charge stays under 1.44 % at 1 mA at every corner in CI, and under 4.27 % over 30 mismatch samples at ss_cold and 1.4 V.

Reverse charge at 0.1 mA
   At 0.1 mA the reverse charge is 14.97 % at tt and 1.2 V, 5.40 % at tt and 1.4 V and 10.95 % at ss_hot and 1.6 V (1.0 to 2.5 pC a cycle against a budget of about 0.9 pC), since N1 turns off about 2 ns after its current reverses on the slow ramp of a light load (``make range`` on commit dcbf417, extracted core). At 0.1 mA seven windows were refused for drift, and at ss_cold and 2 mA the 1.6 V window drifted and at 1.4 V the doubler fell back into start-up.

Return level at the crossing ss_bcs
   At ss_bcs (slow transistors, -20 C, fast passives) the return level is 1.741 V against the return_ceiling bound of 1.710 V (``make crossings`` at commit 2748596, schematic). Over the corners and crossings the diode-stack detector spreads from 1.39 to 1.74 V, nearly the whole window, so a temperature-compensated reference is needed and is not built. The ripple valley at ss_bcs, 1.2 V peak and 2 mA was not measured, so whether the doubler falls back into start-up there is not known.

Mismatch at ss_cold
   Of 30 mismatch samples at ss_cold, 1.4 V peak and 1 mA, one fell out of operation under the bench's leveling: P1 turned on late, the input peak rose as the EMF fell, and vout fell through the return level. At the nominal EMF the same sample settled with vout at 2.535 V and vin at 1.465 V peak. Four more samples settled too slowly for the window after 50 cycles of leveling. The cause is not found (Mismatch).

Return ceiling under the ripple valley
   The return_ceiling bound of 1.710 V was derived from a ripple valley of 1.7603 V at ss_hot, 1.2 V peak and 2 mA on an earlier layout. On the present layout that valley is 1.6858 V (CI run of commit 5f9eb86). The return level at ss_hot, 1.6028 V, lies 83 mV under it, but the single bound no longer keeps every corner's return level 0.05 V under every corner's valley, and the level windows are to be derived again with a temperature-compensated reference.

Brown-out at ss_cold
   ``make brownout`` on commit dcbf417 gives a recovery of 35.753 us and one pg edge during the 50 us dip at tt, 1.2 V peak and 1 mA. At ss_cold the deck's leveling loop had not settled at its freeze after 70 cycles (vin peak 1.055 V against 1.2 V, EMF 357.8 mV), so its figures describe a field too weak for 1 mA and not a brown-out from 1.2 V peak. The deck needs a longer leveling.

Model at light load
   The model agrees with the transistors within 3.91 points of PCE at 1 and 2 mA at every corner, but at 0.1 mA its PCE differs from the transistor runs by -5.40 to +8.44 points and its reverse charge does not follow theirs, and at some light loads it finds no state that repeats within 8 cycles (Model over the range, Differences, and Model, Periodic state).
