Model
=====

The model (kobnfc/model.py, numpy and scipy) solves the doubler on the circuit of the doubler and start-up benches. The coil, the tuning capacitor, VIN's own capacitance, C_IN, cout and the load are linear. N1 and P1 are resistances that the comparators switch, so the circuit is linear between switching events. Between events the state is propagated exactly by the matrix exponential of the state matrix over a fixed step of 1/512 of the carrier period (1/256 in the start-up runs), and each event is placed within its step and stepped to. The EMF is held in two oscillator states, so the propagation is exact for the sine as well.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - Value
   * - EMF
     - amplitude times sin(omega t), 13.56 MHz
   * - coil
     - 1 uH in series with omega L / Q (Q = 20, 4.26 ohm)
   * - coil capacitance
     - 1 pF from the node between the series resistance and the inductance
   * - tuning capacitor
     - 1/(omega^2 L) less 10 pF, from VIN to vss
   * - VIN's own capacitance
     - cin_pf from VIN to vss
   * - C_IN
     - 1.0 nF from VIN to VD
   * - N1, P1
     - ron_n_ohm from VD to vss and ron_p_ohm from VD to VOUT while on, open while off
   * - output
     - 1 nF, the load current (or 10 kOhm in start-up) and the IP's static current iq_ua

The gate charge is taken from cout as a step of charge at the edge that draws it from VOUT, which is the turn-on of N1 and the turn-off of P1.

Comparators
-----------

Each switch has an on and an off comparator. The on comparator of N1 trips when VD falls through offset_on_n for the selected code, and its off comparator trips when VD rises through offset_off_n. For P1 the levels are VOUT plus offset_on_p (VD rising) and VOUT plus offset_off_p (VD falling). Every code defaults to 01.

The switch changes state one delay after the trip. The delay is interpolated in the logarithm of the overdrive between the values at 5, 20 and 100 mV and held flat outside them. The overdrive is the distance VD has gone past the trip level when the gate switches, so it is found from overdrive = slope x delay(overdrive), with the slope of VD at the trip. During the hold-off after a turn-on the off comparator is blind. If VD is already past the off level when the hold-off ends, the comparator trips at that instant with the excess over the level added to the overdrive.

Parameters
----------

The model reads one JSON file per corner, written by the block simulations. Missing keys, values that are not finite numbers and files that are not JSON stop the model with an error and a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Key
     - Content
   * - corner, vdd, temp
     - corner name, input peak (V), temperature (C)
   * - ron_n_ohm, ron_p_ohm
     - on-resistance of N1 and P1 at their gate drive in operation, at a small drain-source voltage
   * - qgate_n_pc, qgate_p_pc
     - charge drawn from VOUT per cycle to switch each gate on and off once
   * - delay_on_n_ns, delay_off_n_ns, delay_on_p_ns, delay_off_p_ns
     - delay from the trip to the gate crossing half of VOUT, keyed by overdrive in mV ("5", "20", "100")
   * - offset_on_n_mv, offset_off_n_mv, offset_on_p_mv, offset_off_p_mv
     - VD trip level keyed by code ("00" to "11"), N levels relative to vss and P levels relative to VOUT
   * - holdoff_n_ns, holdoff_p_ns
     - time after a turn-on during which the switch cannot be turned off
   * - iq_ua
     - static supply current from VOUT with su low
   * - jitter_ps
     - switching-instant jitter, an estimate from the comparator's .noise (read, not yet used)
   * - cin_pf
     - VIN's own capacitance to vss (optional, 0 when absent)

tests/cases/model_tt.json is a provisional tt file whose numbers are estimates, not simulation results. Its sources are given in the test cases' README.

Periodic state
--------------

The run starts warm, with C_IN charged to the peak, VOUT at 95 % of twice the peak and the tank in its sinusoidal state for an equivalent resistance at VIN. The EMF is leveled once a cycle by a proportional and integral step on the relative error of the VIN peak (gains 2 and 0.5), which holds VIN as the benches' leveling loop does. The state is taken as periodic when the cycle mean of VOUT has moved by less than 1e-6 relative in each of the last 5 cycles and the VIN peak is within 2e-5 of vdd. The last cycle gives the figures.

At a fixed EMF (the start-up final and the lossless check) the slowest mode takes some hundred cycles, since the coil reflects a high resistance to VOUT. There the state is moved on along that mode once two successive ratios of the changes of mean VOUT agree, by at most a tenth of VOUT at a time, and it is taken as periodic when the last change plus the change that the ratio still predicts is under 1e-6 relative.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - pce_pct
     - iload times mean VOUT over the mean power into VIN, in percent
   * - vout_ratio
     - mean VOUT over 2 x vdd
   * - ripple_mv
     - peak-to-peak VOUT within the cycle
   * - reverse_pct
     - reverse over forward charge of the worse switch, while on
   * - charge_n_pc, charge_p_pc
     - forward charge of N1 and P1 in the cycle
   * - vin_capacitance_pf
     - imaginary part of the fundamental of the pin current over that of VIN, over omega
   * - emf_mv
     - leveled EMF amplitude
   * - loss_conduction_uw
     - dissipation in N1 and P1 while their current flows forward
   * - loss_reverse_uw
     - dissipation in N1 and P1 while their current flows backward
   * - loss_gate_uw
     - gate charge steps times VOUT, per second
   * - loss_quiescent_uw
     - iq times VOUT
   * - loss_input_capacitance_uw
     - mean power into VIN's own capacitance
   * - balance_uw
     - input power less load power, the losses and the change of energy in C_IN and cout

VIN's own capacitance is ideal in the model, so it takes no real power and loss_input_capacitance_uw is zero within the integration error. Its effect is on the tank's tuning and therefore on the EMF, not on PCE. The balance closes to within about 1e-4 of the input power at 512 steps a cycle.

Start-up
--------

The start-up runs from rest at the EMF that puts the VIN peak of the running doubler at 1.2 V into 10 kOhm and 1 nF, as the start-up bench freezes it. The final output is the periodic VOUT of the running doubler at that EMF. Until VOUT reaches the release level, N1 and P1 are diodes with a forward drop, a series resistance and a reverse conductance, and VOUT carries the start-up block's own current. At the release the comparators take over with both switches off and wait one hold-off time before they may fire, as the comparators do after su falls. t90 is the first time at which VOUT reaches 90 % of the final output.

The passive settings are not in the parameter file and are the defaults below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Setting
     - Default
     - Source
   * - forward drop of N1, P1
     - 0.34 V, 0.42 V
     - the drops at tt with the gates near threshold (Design failures, Start-up slower after the consumption cut)
   * - series resistance
     - 20 ohm
     - estimate
   * - reverse conductance
     - 23.5 uS each
     - set so that the passive output is 2.49 V at tt at the bench's EMF of 191.1 mV (Start-up levels, Passive output)
   * - start-up block current
     - 15 uA
     - estimate from the rppd lengths of the replica feeds
   * - release level
     - 1.957 V
     - release_v of the start-up bench at tt

``startup_sweep`` repeats the start-up with the IP's static current and both gate charges scaled together, once with the EMF leveled again for each point as the start-up bench does and once at the EMF of the unscaled circuit, and with both forward drops scaled.

Lossless check
--------------

An ideal-diode rectifier on the bench coil, tuning and load (1 nF and 10 kOhm) was found at the review of the first circuit to reach 90 % of its final output in 12.2 us with the tuning capacitor less 10 pF and in 16.4 us tuned exactly. The model runs the same circuit with two ideal diodes in place of N1 and P1, no capacitance of its own at VIN and no internal current, and the test suite holds it to both figures within 3 %. Since the circuit is linear in the EMF, the figures do not depend on it.

Command line
------------

``python3 -m kobnfc.model PARAMS.json --vdd 1.4 --iload 0.001`` prints the figures as ``name = value`` lines. ``--code off_p=10`` selects a code for one pin group, ``--startup`` adds the start-up (startup_emf_mv, final_v, release_us, t90_us) and ``--sweep`` adds t90 over the scaled internal current and forward drops. Without ``--vdd`` the file's vdd is used. The run ends with a non-zero exit on any error.

Results
-------

Every figure here is from the model of commit 699bdf9 on the provisional file tests/cases/model_tt.json, so none is a prediction of the circuit yet. One leveled periodic state takes 0.4 to 1.3 s (118 to 413 cycles), 0.6 s at 1.4 V and 1 mA. At 1024 steps a cycle PCE moved by 0.007 point and vout_ratio by under 1e-5 against 512.

The transistor figures are those of the doubler bench at tt on the extracted core (CI run of commit dcbf417, as in Doubler over its range, Results). Since the parameters are estimates, the differences measure the estimates as much as the model, and the specification's row on model PCE is not judged here.

.. list-table::
   :header-rows: 1

   * - vdd (V)
     - iload (mA)
     - vout_ratio, model
     - vout_ratio, extracted
     - pce_pct, model
     - pce_pct, extracted
     - reverse_pct, model
     - reverse_pct, extracted
   * - 1.2
     - 0.1
     - 0.93257
     - 0.95413
     - 33.516
     - 35.829
     - 37.236
     - 14.970
   * - 1.2
     - 1
     - 0.89391
     - 0.89490
     - 77.938
     - 77.199
     - 0.724
     - 0.440
   * - 1.2
     - 2
     - 0.84028
     - 0.83888
     - 80.398
     - 78.474
     - 0.159
     - 0.558
   * - 1.4
     - 0.1
     - 0.93271
     - 0.96338
     - 33.066
     - 32.063
     - 43.531
     - 5.397
   * - 1.4
     - 1
     - 0.90080
     - 0.91162
     - 78.343
     - 76.653
     - 2.458
     - 0.500
   * - 1.4
     - 2
     - 0.85788
     - 0.86703
     - 81.342
     - 80.323
     - 0.261
     - 0.531
   * - 1.6
     - 0.1
     - 0.93194
     - 0.96910
     - 32.515
     - 28.668
     - 49.760
     - 4.007
   * - 1.6
     - 1
     - 0.90539
     - 0.92248
     - 78.542
     - 75.350
     - 4.785
     - 0.589
   * - 1.6
     - 2
     - 0.87090
     - 0.88478
     - 82.057
     - 80.756
     - 0.376
     - 0.583

At 1.4 V and 1 mA the model gave a ripple of 73.82 mV (extracted 73.09 mV), forward charges of 88.81 pC for N1 and 87.39 pC for P1 (88.69 and 88.95 pC), an EMF of 455.76 mV (459.88 mV) and a VIN capacitance of 20.30 pF (18.66 pF). Its losses were 253.24 uW of conduction, 325.47 uW of gate charge, 118.30 uW quiescent, 0.61 uW of reverse conduction and 0.03 uW at VIN's own capacitance, with 3219.58 uW in and 2522.31 uW out. At 0.1 mA the provisional hold-off of 12 ns outlasts the conduction of each switch, which the large reverse charge shows.

.. list-table::
   :header-rows: 1

   * - Start-up at tt
     - Model
     - Start-up bench
   * - EMF (mV)
     - 197.625
     - 191.135
   * - final_v (V)
     - 2.2258
     - 2.2708
   * - release_us
     - 9.254
     - 9.262
   * - t90_us
     - 9.403
     - 10.361

.. list-table::
   :header-rows: 1

   * - Change
     - t90, EMF leveled again (us)
     - t90, EMF held (us)
   * - internal current 87.5 uA (x0.5)
     - 15.156
     - 14.053
   * - internal current 174.9 uA
     - 9.403
     - 9.403
   * - internal current 262.4 uA (x1.5)
     - 7.042
     - 6.453
   * - forward drops x0.5
     -
     - 8.374
   * - forward drops x1.5
     -
     - 10.950

With the EMF leveled again, a smaller internal current lowers the EMF and with it the passive output, so t90 grows, as the start-up bench showed after the consumption cut. The lossless check gave 12.125 us with the tuning capacitor less 10 pF and 16.336 us tuned exactly.

Not modeled
-----------

The on-resistances do not follow VOUT, so the active phase of the start-up runs at the resistance of the steady state. VD has no capacitance of its own, so switching at a non-zero VD costs nothing. The comparators do not depend on VOUT, and the model does not return to start-up when VOUT falls below the return level. The jitter estimate is read but not applied. The model bench that writes the parameter files through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and any comparison on parameters from block simulations, are not done yet.
