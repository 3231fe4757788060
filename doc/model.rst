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
     - c_pump_pf from VIN to VD
   * - N1, P1
     - ron_n_ohm from VD to vss and ron_p_ohm from VD to VOUT while on, open while off
   * - output
     - 1 nF, the load current (or 10 kOhm in start-up) and the IP's static current iq_ua

The gate charge is taken from cout as a step of charge at the edge that draws it from VOUT, which is the turn-on of N1 and the turn-off of P1.

Comparators
-----------

Each switch has an on and an off comparator. The on comparator of N1 trips when VD falls through offset_on_n for the selected code, and its off comparator trips when VD rises through offset_off_n. For P1 the levels are VOUT plus offset_on_p (VD rising) and VOUT plus offset_off_p (VD falling). Every code defaults to 01.

The switch changes state one delay after the trip, moved by a normal draw of standard deviation jitter_ps in the jitter run (below). The delay is interpolated in the logarithm of the overdrive between the values at 5, 20 and 100 mV and held flat outside them. The overdrive is the distance VD has gone past the trip level when the gate switches, so it is found from overdrive = slope x delay(overdrive), with the slope of VD at the trip. During the hold-off after a turn-on the off comparator is blind, and during the lockout after a turn-off the on comparator is blind. If VD is already past the level when a blind time ends, the comparator trips at that instant with the excess over the level added to the overdrive.

The block simulations measure the hold-off and the lockout with VD held 100 mV past the turn-off level, so the measured hold-off contains the off delay at 100 mV, and the measured lockout the on delay at the distance from there to the turn-on level (both at code 01). The model takes those delays off to get the blind times. At tt that leaves 3.6 ns (N1) and 0.1 ns (P1) of hold-off and 43.9 and 43.2 ns of lockout.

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
     - on time of the switch with VD held 100 mV past the turn-off level
   * - lockout_n_ns, lockout_p_ns
     - off time of the switch in the same step, from the turn-off to the next turn-on
   * - iq_ua
     - static supply current from VOUT with su low
   * - jitter_ps
     - switching-instant jitter, an estimate from the comparator's .noise
   * - cin_pf
     - VIN's own capacitance to vss, the top cell's wire load at the corner
   * - c_pump_pf
     - the pump capacitance C_IN at the corner

tests/cases/model_tt.json is a provisional tt file whose numbers are estimates, not simulation results. Its sources are given in the test cases' README.

Periodic state
--------------

The run starts warm, with C_IN charged to the peak, VOUT at 95 % of twice the peak and the tank in its sinusoidal state for an equivalent resistance at VIN. The EMF is leveled once a cycle by a proportional and integral step on the relative error of the VIN peak (gains 2 and 0.5), which holds VIN as the benches' leveling loop does. The state is taken as periodic when the cycle mean of VOUT has moved by less than 1e-6 relative in each of the last 5 cycles and the VIN peak is within 2e-5 of vdd. The last cycle gives the figures.

At some light loads P1's turn-off is decided at the end of its short hold-off in some cycles and at the crossing of its turn-off level in others, and the state repeats only every few cycles. If no state is found after 400 cycles, the leveling looks for the shortest period of 2 to 8 cycles over which the cycle means of VOUT repeat within 1e-5, and from then on levels on the mean VIN peak of each pattern, once a pattern. It looks again every 400 cycles. Such a state is taken as periodic when each of the last 5 patterns repeats the one before within 1e-6, and its figures combine the cycles of the last pattern: power and charge are added, and the ripple is taken over all of them (period_cycles gives the period). A state that repeats over no such period within 4000 cycles is an error.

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

VIN's own capacitance is ideal in the model, so it takes no real power and loss_input_capacitance_uw is zero within the integration error. The kit's wire load (cparasitic) is an ideal capacitor as well. Its effect is on the tank's tuning and therefore on the EMF, not on PCE. The balance closes to within about 1e-4 of the input power at 512 steps a cycle.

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

``python3 -m kobnfc.model PARAMS.json --vdd 1.4 --iload 0.001`` prints the figures as ``name = value`` lines. ``--code off_p=10`` selects a code for one pin group, ``--startup`` adds the start-up (startup_emf_mv, final_v, release_us, t90_us) and ``--sweep`` adds t90 over the scaled internal current and forward drops. A sweep point that finds no periodic state is printed as a note with the reason. Without ``--vdd`` the file's vdd is used. The run ends with a non-zero exit on any other error.

Jitter
------

After the periodic state is found, the model runs 100 more cycles at the leveled EMF with every switching instant moved by a normal draw of standard deviation jitter_ps (fixed seed). jitter_pce_pct is the load power over the input power of those cycles together, and jitter_vout_ratio their mean vout_ratio.

Model bench
-----------

The model bench (bench ``model`` of signoff/kobnfc_doubler.toml, ``python3 -m kobnfc.model_bench``) is a command bench with cell ``core``, so signoff gives it the header of the corner and the netlist with the core extracted. It runs the block simulations (Block parameters of the model), and beside them one run of the doubler bench at 1.4 V peak and 1 mA. The doubler deck is benches/doubler.sp with the netlist and the schematics of the other blocks included in place of its own cell, and the row's vdd and iload set last. The doubler post step gives the transistor figures, and the model runs on the parameters just measured. The bench prints pce_error_pp (the model's PCE less the transistor run's, as a magnitude, for the row model_pce), the PCE, vout_ratio, ripple and reverse charge of both, the model's jitter PCE and loss breakdown, and every block parameter. Any failed simulation, a post step without figures, or a parameter file that the model refuses ends the bench with an error.

Results
-------

The figures below are from the model bench at tt (signoff sim of the tree of commit 458b31f, the core extracted, the same parameters and figures as the CI runs of commits 9d0cdbe and 62fee46). The start-up figures are from the model of commit f2df57e on the same parameters. ngspice took 623 s of CPU for the block simulations and the doubler run together, and the model about 5 s. The block parameters are listed in Block parameters of the model.

.. list-table::
   :header-rows: 1

   * - Figure, 1.4 V peak, 1 mA
     - Model
     - Transistors (extracted core)
   * - pce_pct
     - 77.524
     - 76.653
   * - vout_ratio
     - 0.90784
     - 0.91162
   * - ripple_mv
     - 75.07
     - 73.09
   * - reverse_pct
     - 1.199
     - 0.500
   * - jitter_pce_pct (14.0 ps rms)
     - 77.525
     -

pce_error_pp is 0.871 against the row's 3. The model's losses were 286.15 uW of conduction, 331.09 uW of gate charge, 119.26 uW quiescent, 0.23 uW of reverse conduction and -0.01 uW at VIN's own capacitance. The switching-instant jitter moves PCE by 0.001 point, which is below what the model resolves.

The first model bench runs gave 1.755 points, with N1 turning on far too late (Design failures, Model, Model PCE low by 1.8 points).

Start-up at tt, on the same parameters, against the start-up bench (CI run of commit eacb119, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Start-up bench
   * - EMF (mV)
     - 194.077
     - 191.135
   * - final_v (V)
     - 2.2745
     - 2.2708
   * - release_us
     - 9.768
     - 9.262
   * - t90_us
     - 9.845
     - 10.361

.. list-table::
   :header-rows: 1

   * - Change
     - t90, EMF leveled again (us)
     - t90, EMF held (us)
   * - internal current 88.1 uA (x0.5)
     - 20.684
     - 16.335
   * - internal current 132.2 uA (x0.75)
     - 12.428
     - 14.491
   * - internal current 176.3 uA
     - 9.845
     - 9.845
   * - internal current 220.3 uA (x1.25)
     - 8.223
     - 8.515
   * - internal current 264.4 uA (x1.5)
     - 7.117
     - 6.746
   * - forward drops x0.5
     -
     - 10.361
   * - forward drops x1.5
     -
     - 12.055

With the EMF leveled again, a smaller internal current lowers the EMF and with it the passive output, so t90 grows, as the start-up bench showed after the consumption cut. Halving the forward drops releases su sooner (8.294 us against 9.768 us) but gives a later t90 (10.361 us), which was not examined further. The lossless check gave 12.125 us with the tuning capacitor less 10 pF and 16.336 us tuned exactly, against 12.2 and 16.4 us from the review.

The comparison over the load and input range at every corner is in Model over the range.

Not modeled
-----------

The on-resistances do not follow VOUT, so the active phase of the start-up runs at the resistance of the steady state. VD has no capacitance of its own, so switching at a non-zero VD costs nothing. The comparators do not depend on VOUT, and the model does not return to start-up when VOUT falls below the return level. A state that repeats over no period of up to 8 cycles has no figure.
