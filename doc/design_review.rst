Design review
=============

The plan of the doubler was reviewed before any circuit was drawn. The table below restates each finding of that review for the circuits and benches as built, with the fix that was taken and the run that covers it. Findings F1 to F3 came from a second reading of the plan against the first transistor-level runs, C1 to C5 from a third reading of the plan alone, A1 to A5 from a reading of the revised plan after the first working schematic, D1 to D7 from a review of the drawn core, the model and the datasheet, and E1 to E5 from a reading of the plan as revised after that review. D2, D5, D6 and E1 to E4 concern the start-up mode and the turn-off timing, which are not built yet, and their rows say so. Figures of R and F rows are from schematic simulation, and the others say where they come from. The covering run is named by its bench and corner; runs marked CI are part of ``signoff run`` on signoff/kobnfc_doubler.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - With the coil as the source and a current sink as the load, the output settles with a time constant of about 10 us, so a short run from 0 V ends far from its steady state and a one-cycle drift test passes a wrong figure.
     - blocks pce, vout, reverse_charge, function
     - The doubler bench starts warm, with vout near its expected level and su low, and a leveling loop outside the IP holds the vin peak at the target through the window (70 cycles before it at 1 mA and less, 100 at 2 mA, and 10 more before the window). No figure is printed unless su is low, the vin peak is within 0.5% and vout drifts less than 0.05% across the 20-cycle window.
     - On commit dcbf417 (extracted core, tt, 1.4 V, 1 mA) the 100-cycle run of CI gave vout_ratio 0.91162 and PCE 76.653 %. ``make settle`` gave 0.91162 and 76.648 % started 5 % low and 0.91162 and 76.654 % started 5 % high, and ``make long`` (600 cycles, 580 before the window) gave 0.91162 and 76.653 %. The window drifted by 0.0001 % in the long run. At the slow corner the bench is less robust: ``make range`` refused several ss_cold windows for drift (doc/range.rst).
   * - R2
     - From 0 V a 1 mA sink holds the passive output under the release level at 1.2 V peak, so every cycle would count as missed.
     - blocks function and reverse_charge at 1.2 V
     - Warm start as in R1, and the sink fades out near 0 V so that it cannot pull vout below vss. Start-up under a 1 mA sink is a limit stated for the tag.
     - doubler bench at ss_cold, 1.2 V, 1 mA in the CI run of commit 3b9a588: su low over the window, missed_cycles 0, vout_ratio 0.924 (schematic)
   * - R3
     - Runs long enough to settle from 0 V would take most of an hour of CI.
     - blocks, because time-outs fail checks
     - One transient of at most 150 carrier cycles a doubler run, with the warm start of R1 (100 cycles as built).
     - the spec check of the CI run of commit 3b9a588 took 2590 s, with one more ngspice run sharing the cores; the aim is not met and the doubler runs are the first place to cut on 8 cores, against an aim of 30 minutes
   * - R4
     - The coil reflects to vout as about 13.6 kOhm, so start-up time is set by the coil and the load more than by the circuit.
     - risks startup
     - Only the bias core and the replicas run in the passive phase. The release level is set below the passive output at the frozen EMF (see F4).
     - startup bench at every corner (CI)
   * - R5
     - Threshold compensation could not reach the gates until vout was about 1.75 V at ss_cold.
     - blocks startup at ss_cold
     - Replicas fed from vout through rppd, switches at the rails, comparator drivers high impedance in start-up.
     - startup bench at ss_cold in the CI run of commit 3b9a588: gn_track_mv -36.5 and gp_track_mv 35.4 from vout of 1.0 V to release (schematic)
   * - R6
     - A start-up run cut short, or run at the EMF of another load, reports a wrong t90.
     - measures startup wrongly
     - The EMF is found and frozen for 1.2 V at vin with 10 kOhm in steady state, and the final output is taken from that steady state. t90 is printed only if su released and vout crossed 90% of the final.
     - on the design before the comparators were rebuilt, the startup bench at tt gave t90 of 10.216 us with both a 20 us and a 40 us cold run (signoff sim, schematic). ``make startup_long`` on commit dcbf417 (tt, extracted core, 48 us cold run) gave t90 of 10.361 us, the same as the 24 us run of CI, with vout 0.03 % under its final level at the end.
   * - R7
     - A dead bias could pass the start check, since both copies then carry the same leakage, and su could hand the gates to unbiased comparators.
     - measures bias_start wrongly, risks startup
     - No start_ratio unless each copy carries half its typical current. The release of su is gated by the bias-present flag.
     - planted fault bias_no_start (CI faults check)
   * - R8
     - A comparator delay of about 3 ns leaves no single turn-off code that holds at every corner.
     - risks reverse_charge, function
     - Offset-2 is armed after blanking, and the default code is an interior one. The delay target of 1.5 ns at 20 mV was not met (see doc/failures.rst).
     - code sweep at tt 1.4 V, ss_hot 1.2 V and ff_hot 1.6 V (Code sweep, below): every neighbour switches once a cycle with at most 1.72 % reverse charge
   * - R9
     - The switch-charge budget left out the IP's own supply current and gate charge.
     - wastes sizing effort
     - The budget counts load, quiescent current and gate charge. The model, which is not built yet, is to do the same.
     - doubler bench prints qn_pc and qp_pc (CI). The model bench is pending.
   * - F1
     - Lowering the release level far below 90% of the final would start the comparators and the gate drive during the passive phase and slow the start-up.
     - risks startup
     - Superseded by F4. The release level stays as high as the passive output allows.
     - startup bench at every corner (CI)
   * - F2
     - On the coil the turn-on window of N1 is only 1.1 to 1.5 ns wide, so a delay spread of several nanoseconds over corners leaves no code that suits all of them.
     - risks vout, pce
     - Faster comparators, and one code checked at every corner.
     - doubler bench at every corner (CI)
   * - F3
     - The best turn-on code of the first comparators sat at the end of the code range, with no neighbour beyond it.
     - risks mismatch rows
     - The code ranges were shifted so that the default has neighbours on both sides.
     - doubler bench at tt with each neighbouring code
   * - F4
     - On the coil at the frozen EMF of 1.2 V peak into 10 kOhm the passive output levels off near 2.09 V, under the release level of 2.1 to 2.23 V first set, so su never released.
     - blocks startup
     - The release level was moved below the passive plateau at every corner, and the return level down with it, with the comparators made to work from the lower supply.
     - startup bench at every corner (CI)
   * - C1
     - The tag cannot see the end of start-up, so a 1 mA load connected early, or kept through a brown-out, can hold the doubler in the passive phase.
     - risks function in the tag
     - The output pg rises to vout only after su has stayed low for 24 to 71 us over the corners and falls at once when su rises. It drives a 100 um HV NMOS load switch (doc/power_good.rst).
     - power_good bench at every corner (CI rows pg_delay, pg_fall, pg_rise, pg_powerup, pg_short, pg_iq) and the planted fault pg_timer_missing; ``make brownout`` (open item at ss_cold)
   * - C2
     - The start-up row could pass a doubler that collapses when the comparators take over.
     - measures startup wrongly
     - t90 is printed only if su has stayed low since its first release, vout ends within 2% of the final and both gates switch once a cycle at the end of the run.
     - startup bench at every corner (CI)
   * - C3
     - No block has a reference accurate enough to hold the release and return levels over corners.
     - risks startup and function
     - The detector balances a falling diode stack against a rising bias current times rppd. The levels bench measures both levels, and three project rows hold them inside the windows of the plan (doc/levels.rst). The windows hold at every corner of the specification, but at the crossing ss_bcs the return level is 24 mV over its ceiling, so a temperature-compensated reference is needed. It is not built.
     - levels bench at every corner (CI rows release_window, return_floor, return_ceiling); ``make crossings`` (doc/crossings.rst); signoff/pending
   * - C4
     - Reverse charge is counted only while a gate is beyond mid-rail, though the switch conducts down to about its threshold.
     - measures reverse_charge wrongly
     - A switch now counts as conducting once its gate is 0.4 V from its off rail, every such interval is integrated, and missed_cycles counts window edges at the same level, so a re-trigger under mid-rail is seen.
     - tests in tests/test_measure.py, and reverse_charge and function in CI
   * - C5
     - A return level above the ripple valley at 1.2 V and 2 mA sends the doubler back into start-up, and under 2 mA the passive doubler never comes back.
     - risks vout_2ma
     - The return level was lowered to 1.45 to 1.70 V, under the lowest valley of 1.760 V (ss_hot, extracted). The doubler bench keeps su low at every corner at 1.2 V and 2 mA, and with its leveling loop on through the window it gives a figure at ss_cold as well (valley 1.8207 V, 0 missed cycles, scratch run of commit dcbf417).
     - doubler bench at 1.2 V and 2 mA at every corner (CI rows vout_2ma and function_2ma), return_ceiling, signoff/pending
   * - A1
     - The t90 of a lossless rectifier is no bound on the circuit's. The passive phase heads for a target above the active final, because the EMF is frozen with the active internal current as part of the load, so cutting that current lengthens t90.
     - blocks startup
     - The start-up row is not marked out of reach. t90 was rerun at every corner after each consumption change, and the replica feed was made stronger until the bias is present (doc/failures.rst, Start-up slower after the consumption cut).
     - startup bench at every corner (CI); the model of the start-up envelope is not built
   * - A2
     - A field too weak for the load makes pg and the load a relaxation oscillator, with pg toggling about every 0.6 us.
     - risks brown-out recovery
     - pg rises only after su has stayed low for tens of microseconds, from a bias current into a 7.35 pF timer, and falls at once.
     - ``make brownout``: at tt one pg rising edge during the 50 us dip and recovery 35.6 us after the EMF was restored (doc/power_good.rst); ss_cold is an open item
   * - A3
     - The internal-current budget was wrong and aimed at the wrong part.
     - wastes effort, risks 2 mA
     - The current that the IP draws from vout is split by part on the consumption bench, and the cut was taken mostly in the comparators (doc/consumption.rst). Every shrink of N1 and P1 was checked against the ripple valley at 1.2 V and 2 mA.
     - ``make consumption`` before and after at tt, 1.4 V, 1 mA; valley_v of the doubler bench at 1.2 V and 2 mA
   * - A4
     - Light-load reverse charge grows as a share of the forward charge when the internal current falls.
     - risks the 0.1 mA range
     - Light-load reverse charge is budgeted in pC (at most 0.9 pC at 0.1 mA).
     - the doubler bench prints reverse_pc, the worse device's reverse charge in pC a cycle; ``make range`` at 0.1 mA has not been run on the present design (signoff/pending)
   * - A5
     - The CPU budget of CI was far above its aim on 2 cores, and the extracted core and new benches add to it.
     - wastes CI time
     - The brown-out run stays a make target, and the cost of the extracted core was measured before it entered CI (about 5 to 8 minutes a doubler run and 18 minutes a startup run).
     - CPU and wall time of the final CI run in the README
   * - D1
     - Each terminal of N1 and P1 left its comb through one 0.3 um stub, one via and a 0.3 um Metal2 track to a Metal3 trunk: 78 to 104 ohm from the contacts to the pin at 85 C, against on-resistances of 9.5 and 16 ohm, with up to 143 times the current limit at 40 mA, and capacitance-only extraction saw none of it.
     - stops the IP in silicon
     - Straps on Metal5 and TopMetal1 with via arrays over every bus, pins on the straps at the combs, the comparators sensing vd and their rails through the combs' own stubs, and the gates and the drivers' supplies on Metal5 and TopMetal1 columns. kobnfc/power_path.py computes each path's resistance and current density from the GDS at 85 C, and the top cell carries the three terminal resistances (0.1104, 0.1028 and 0.0725 ohm) in series with the core's ports. Wire resistance beyond these terminals is not extracted (doc/layout.rst, Power path).
     - project row power_path, at most 0.5 ohm (CI run of commit 5f9eb86: 0.1104 ohm, met); pce, vout and reverse_charge at every corner with the resistances in the top cell (CI)
   * - D2
     - In start-up cmp_n's sense is parked low, so its trip is high, and if sub rises before su has fallen below the parking device's threshold, pull_up = nand(trip, sub) can drive gn to vout whatever vd does (read from the netlist, not simulated).
     - risks start-up
     - Not yet mended. The comparators are to be parked in their off state in start-up, or their pull-up held off for one hold-off after release, and the startup bench is to print whether either switch conducted against its current around release.
     - startup bench at every corner, once the release figure is built (signoff/pending, startup)
   * - D3
     - The doubler bench kept its leveling loop on through the window, so the settle checks were held true by the loop itself, and no post step refused a run whose operating point came from ngspice's transient fallback.
     - weakens every doubler figure
     - The doubler and startup benches start from the settled state of their corner, level for 40 cycles at 1 mA (50 at 1.2 V and 1 mA, 60 at 2 mA and in the warm start-up run), fade the loop's proportional part out and freeze the EMF, and take the window 3 cycles later at the frozen EMF. The post steps refuse a window in which the EMF moved by more than 0.05 % and any run whose ngspice log shows the transient fallback, and the decks no longer run that fallback (doc/failures.rst, Windows held by the leveling loop, Startup bench on the transient fallback).
     - tests in tests/test_measure.py (a moving EMF, a fallback log, a missing log, each refused); every doubler, startup and core point of CI with the refusals on (CI run of commit 5f9eb86: every point gave its figure)
   * - D4
     - Only input and reference were interleaved, cmp_p's input fingers were twice as wide as its reference fingers, no pair had dummies, and the mirrors that set the offsets sat side by side.
     - risks reverse_charge over mismatch
     - Input and reference, and every mirror of each comparator's bias diode, are unit fingers of one width in common-centroid groups with a tied-off dummy at each end (doc/layout.rst, Matching).
     - ``make mismatch``: 30 samples at tt and at ss_cold, 1.4 V and 1 mA (doc/mismatch.rst, commit 98c630c: worst reverse charge 0.905 % at tt and 4.266 % over the 25 samples with figures at ss_cold, where one sample fell out of operation under the bench's leveling, listed in signoff/pending); the 6-sample mismatch rows in CI
   * - D5
     - The start-up row is out of reach without a start-up mode, because a phase that draws the full internal current heads only for the final output.
     - blocks startup
     - Not yet built: the reduced mode from release until power good.
     - startup bench at every corner (CI, signoff/pending)
   * - D6
     - A fixed Offset-2 cannot cover the comparators' turn-off delay over corners and load (core bench at ss_cold and ss_hot, make range at 0.1 mA).
     - blocks core_reverse, fails the light-load range
     - Not yet mended: an Offset-2 that follows the comparator's own delay, or a turn-off path whose delay does not grow at small overdrive.
     - core bench at every corner (core configuration, signoff/pending); ``make range`` at 0.1 mA
   * - D7
     - CI took 217.8 CPU-minutes for work that measured 163 to 178 on other runs, against a budget now of 150.
     - risks landing on a slower or smaller CI machine
     - The doubler runs level for 40 to 60 cycles in place of 70 or 100 and take their window 3 cycles after the freeze in place of 10, the startup bench takes its final from a 10-cycle window of the warm run and ends its cold run at 11.5 us in place of 24 us (``make startup_long`` runs 40 us), and the core bench settles for 10 cycles in place of 30 (doc/failures.rst, Leveling, cold run and settle cut, Warm start typed on the former cells, and Leveling cut on the typed warm starts).
     - CPU and wall time of the CI run in the README (CI run of commit 5f9eb86: 124.0 CPU-minutes and 18.9 minutes of wall time; the same work in the CI run of commit f3959f5: 161.6 CPU-minutes and 24.5 minutes, over the budget, so a further cut is still needed)
   * - E1
     - Reduced bias alone cuts too little of the internal current for the start-up row, since gate charge and drivers scale with vout, capacitance and frequency.
     - blocks startup
     - Not yet built: the reduced mode cuts the whole internal current, with a fraction of N1's and P1's fingers driven.
     - startup bench and consumption bench in both modes, once built (signoff/pending)
   * - E2
     - At a quarter of its current the hold-off would pass a carrier period, and Offset-1 would fall from about 210 to 52 mV.
     - breaks the reduced mode
     - Not yet built: hold-off and blanking stay at full current and Offset-1 is compensated in the reduced mode.
     - ``make held`` on reduced bias at every corner, once built
   * - E3
     - Benches shorter than the power-good delay would measure the reduced mode.
     - eases the iq row
     - Not yet built, since there is no reduced mode yet: no full-mode figure unless the mode node is full through the window.
     - iq bench in both modes, once built
   * - E4
     - Going to full bias is a load step that can pulse PG in a weak field.
     - invites the tag to connect into a weak field
     - Not yet built: PG rises only after a further interval in the full mode.
     - mode bench at every corner, once built
   * - E5
     - Stricter windows could drop a figure at ss_cold or 2 mA and send a met row to pending.
     - contradicts the specification
     - A met row that loses its figure is a CI failure to mend. The warm start from the settled state of each corner and the faded freeze give every CI point its figure with the refusals on, and the decks take their operating point without the transient fallback.
     - CI (every point of every met row, CI run of commit 5f9eb86: every point gave its figure)
   * - minor
     - The internal nodes of bias, startup and power_good carried no wire loads, P1's well junction was no longer simulated, and several comments stated sizes the devices no longer have.
     - weakens figures, misleads
     - Estimated wire loads on every internal node of bias, startup and power_good (4 to 30 fF each, from the extraction of the drawn comparators), nw made a port of core with 0.230 pF of estimated junction in the top cell (computed from the drawn well), and the comments on the replica feed's squares, the armed Offset-2 current, the hold-off capacitors and cmp_p's code switches corrected. The release and return levels moved by at most 0.4 mV (doc/levels.rst).
     - levels bench at every corner (CI rows release_window, return_floor, return_ceiling); the power_good and bias benches at every corner (CI)
   * - minor
     - The datasheet's trip levels came from the layout before the matched comparators, up to a fifth smaller in size than the shipped core's.
     - misleads
     - Comparators and pass devices taken again from the shipped core.
     - model bench at tt (CI)

Code sweep
----------

Each neighbour of the default offset code 01 was run on the doubler bench at 1 mA, one pin group at a time on both comparators (``make codes``, extracted core, commit 3e92649, each point run as its own ``signoff sim``). The default code gives the CI figures in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Pins
     - Code
     - vout_ratio
     - pce_pct (%)
     - reverse_pct (%)
     - missed_cycles
     - Remark
   * - tt
     - 1.4
     - on_n, on_p
     - 00
     - 0.91214
     - 76.404
     - 0.480
     - 0
     - 
   * - tt
     - 1.4
     - on_n, on_p
     - 10
     - 0.91089
     - 76.936
     - 0.524
     - 0
     - 
   * - tt
     - 1.4
     - off_n, off_p
     - 00
     - 0.91367
     - 76.672
     - 1.074
     - 0
     - 
   * - tt
     - 1.4
     - off_n, off_p
     - 10
     - 0.91296
     - 76.547
     - 0.182
     - 0
     - 
   * - ss_hot
     - 1.2
     - on_n, on_p
     - 00
     - 0.84969
     - 74.383
     - 0.976
     - 0
     - 
   * - ss_hot
     - 1.2
     - on_n, on_p
     - 10
     - 0.86313
     - 75.372
     - 0.893
     - 0
     - 
   * - ss_hot
     - 1.2
     - off_n, off_p
     - 00
     - 0.85775
     - 74.731
     - 1.716
     - 0
     - 
   * - ss_hot
     - 1.2
     - off_n, off_p
     - 10
     - 0.85955
     - 74.941
     - 0.586
     - 0
     - 
   * - ff_hot
     - 1.6
     - on_n, on_p
     - 00
     - 0.90226
     - 73.490
     - 0.122
     - 0
     - 
   * - ff_hot
     - 1.6
     - on_n, on_p
     - 10
     - 0.90125
     - 73.885
     - 0.100
     - 0
     - 
   * - ff_hot
     - 1.6
     - off_n, off_p
     - 00
     - 0.92339
     - 73.658
     - 0.306
     - 0
     - 
   * - ff_hot
     - 1.6
     - off_n, off_p
     - 10
     - 0.87184
     - 73.818
     - 0.076
     - 0
     - 
