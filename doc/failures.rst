Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. Figures are from schematic simulation; the deck and corner are named where they matter.

Comparators
-----------

Sense node slewing rail to rail
   With a plain current-source load the sense node of cmp_n swung between the rails, and the delay was 5.4 ns at turn-on and 19 ns at turn-off. The sense node is now clamped about a threshold inside each rail, the load is cascoded, and the offset-2 currents enter at the cascode source.

Reverse charge of 22 % per switch
   In the first doubler run offset-2 was only 12 mV against about 3 ns of delay, so both switches turned off long after their current had reversed. The offset-2 currents were raised.

cmp_p turning on 54 mV early at code 00
   Its input device ran at a high current density in strong inversion, so its threshold sat well below vout. The reference device was cut to 1 um at 4 uA and the input to 3 um.

cmp_p turn-on codes without effect
   NMOS code switches could not pass the sense node above the trip point at a 2 V rail. The code switches across the foot segments are now PMOS, and their gates take on1 and on0 directly, with no inverter. A bit at vss turns its switch on and shorts its segment, so the codes select the same segments as in cmp_n, whose NMOS switches take the inverted bits.

cmp_n offset-2 range squeezed
   The 4 um rail switch dropped too much voltage at the armed offset-2 current. It is now 10 um wide.

Quiescent current of cmp_p at 32 uA
   The reference and clamp-bias branches were oversized. The reference now runs at 4 uA and the clamp-bias stacks at 1 uA.

cmp_n drawing 40 uA at ff_hot while su is high
   The idle pull-up fed the idle clamp and, backwards through the cascode, the bias rail, and the hold-off node floated half way and let two gates conduct. clamp_high is forced to vout and the hold-off node low during start-up, and the input devices have series switches.

Output-stage shoot-through
   One edge of the predriver was too slow, so both output devices conducted at once. A wider predriver NMOS cut the comparator supply current in the doubler from 109 to 97 uA and raised the tt PCE on a stiff source from 74.0 to 75.1 %.

Comparators too slow on the coil
   The first comparators (cascoded load, stacked-diode clamps on sense, Offset-1 as extra input width) gave vout_ratio 0.80 at tt, 1.4 V and 1 mA on the doubler bench, against 0.94 for near-ideal diodes of the same on-resistance. On the tank vin overshot by about 0.13 V before each turn-on, and N1 turned off with about 7 mA still flowing. Their delay at 20 mV of overdrive was 3.2 to 6.8 ns against a target of 1.5 ns, and three recorded attempts (smaller sense devices, a low clamp with a state-dependent inverter, both clamps with the cascode and Offset-2 at the cascode) reached 4.3 ns at best. The sense chain was rebuilt. Offset-1 is now a coded rppd foot under the reference device, shorted once armed, the cascode and clamps are gone, the pair runs at twice the current, and a three-stage decision chain drives the predrivers. The default codes give 0.93 at tt on the same bench. The delay of the rebuilt comparators at 20 mV was not measured.

Transient stalled with a single decision inverter
   A variant with one inverter between sense and the predrivers stopped at tt with "Timestep too small". It was dropped for the three-stage chain.

Gates fired twice a cycle
   With the hold-off release pulled straight to vout the hold-off ended too soon and each gate fired twice a cycle. The release node recharges from its 2 uA mirror again.

Doubler lost its starting state
   At ss_cold 1.2 V, ff_hot 1.2 V and ff_hot 1.4 V the operating point of the doubler bench failed, ngspice fell back to a transient operating point, which drops every .ic, and the run started with vout at 0 V under the 1 mA sink, so su never released. Which cases failed changed with small edits anywhere in the comparators. The bench now holds its starting state with sources that let go 0.2 ns after the operating point.

P1 firing twice a cycle at light load
   On the startup bench at ff_hot (1.2 V peak into 10 kohm) P1 turned off near the peak of vin after a short pulse, and when the hold-off of about 9 ns ended vd was still within the turn-on offset of vout, which at ff_hot is larger than at tt because it scales with the bias current. P1 fired again on the falling side of vin and pulled about 75 mV back out of vout each cycle. The leveled run never settled and no t90 was printed. The hold-off capacitor of both comparators went from 2 to 8 um2 of gate. It has been 4.8 um2 in cmp_n and 7.2 um2 in cmp_p since the offsets were retuned (Internal current of 257 uA).

Internal current of 257 uA
   At tt, 1.4 V and 1 mA on the doubler bench the IP drew about 257 uA from vout for itself, 21 % of the input power, which held PCE near 75 %. The consumption bench splits it by part (doc/consumption.rst). N1 and P1 went to 0.6 of their width, every comparator node that ramps slowly (ramp, blank, release, arm_off) got long-gate receivers, the output stages and predrivers were resized against crowbar current, and the offset currents were retuned. The total fell to 172 uA and PCE rose to 78.4 % on the same bench (schematic, cells of commit 05fc425). The aim of 140 uA was not reached, because the mirrors and offset currents (44 uA) set the comparators' trip points and were kept.

Reverse charge above 5 % on a stiff source
   The core bench drives the core from a stiff sine, where the switch current reverses faster than on the coil, so the turn-off delay of about 2 to 3 ns shows in full. With Offset-2 at 28 uA the schematic gave 5.2 % at tt, 5.9 % at ss_hot and about 8 % at ss_cold. Four attempts were recorded. Shrinking N1 and P1 alone left 11.3 % at the worst corner. Offset-2 at 44 to 48 uA met the row on the schematic (worst 3.65 % at ss_cold), but on the coil at ff_hot and 1.4 V P1 then turned off about 4 ns early and vout_ratio fell to 0.832. On the extracted core, after the fix of the arming delay below, a wider first stage with Offset-2 at 44 uA gave 1.1 % at tt, 5.3 % at ss_hot, 5.9 % at ss_cold and 0.3 % at ff_hot, and 52 uA gave 4.1 % at ss_cold, but the first again cut vout_ratio on the coil at ff_hot and 1.4 V to 0.824. A fixed Offset-2 cannot serve the stiff source at the slow corners and the coil at the fast one, since the delay it must cover changes by about 2 ns over the corners. An offset that follows the comparator delay, or a faster front end, is needed. Offset-2 stays at 28 uA with the wider first stage, and the row stays open.

Reverse charge above 5 % at 0.1 mA
   ``make range`` on commit dcbf417 (extracted core) gave 14.97 % at tt and 1.2 V, 5.40 % at tt and 1.4 V and 10.95 % at ss_hot and 1.6 V, which is 1.0 to 2.5 pC a cycle against a budget of about 0.9 pC. At tt, 1.2 V and 0.1 mA the current in N1 falls toward zero at about 0.8 mA/ns and N1 turns off about 2 ns after it reverses, so the off comparator's delay at small overdrive is the likely cause (doc/range.rst). No fix is made yet. An off offset that grows as the load falls, or a faster off comparator at small overdrive, are the candidates.

Mismatch sample out of operation at ss_cold
   In ``make mismatch`` on commit 98c630c (doc/mismatch.rst), sample 15 of 30 at ss_cold, 1.4 V peak and 1 mA ended its window with su high and vout near 0.35 V. At the nominal EMF the sample settles with vout at 2.535 V and vin at 1.465 V peak, P1 turning on with vd up to 0.26 V over vout. The bench's leveling loop lowered the EMF toward 1.4 V peak, both switches then turned on later as vout fell (vd 0.94 V over vout and 0.8 V under vss at vout 1.95 V), vin's peak rose to 1.92 V while the EMF fell, and the loop drove the EMF down to 163 mV, where vout fell through the return level. So in this sample the input peak rises as the field falls, and no state at 1.4 V peak was reached. The turn-on delay of the comparators at low vout and small overdrive is the likely cause; it has not been analysed or mended, and the point stays open (signoff/pending, mismatch). Four more samples at ss_cold settled too slowly for the window in 50 cycles of leveling, and one of them, sample 22, still drifted after 150.

Mirror currents raised by unit fingers
   With every mirror of a comparator built from fingers as wide as its diode (1 um in cmp_n, 0.5 um in cmp_p) at the finger counts of the written currents, the iq bench at tt gave 51.351 uA against 46.916 uA, and the doubler bench at tt and 1.4 V a PCE of 75.951 % against 76.653 % (extracted core). The former mirrors had fingers of 1 to 7 um, which carry less current per um than the narrow diodes, so their real currents lay under the written ones. A scratch operating point of each mirror alone, at 1.3 V across it and tt, gives 14.96 uA for the former reference source of cmp_n and 14.49 uA for the reference sink of cmp_p, against 16.35 and 17.76 uA with unit fingers. The finger counts closest to the former real currents that keep a common centroid (cmp_n xcut 12, cmp_p xreference_sink 6, xload 12 and xcut 10) were tried. On the doubler bench at tt they gave a PCE of 76.417 %, but 1.155 % of reverse charge against 0.5 %, and 10.023 % on the core bench against 6.032 %. The smaller Offset-2 currents did not cover the turn-off delay that the added wire on sense brings. The written counts are kept, and the PCE cost stands.

Arming delayed by wire on the extracted core
   On the extracted core at ss_cold and 1.2 V the doubler fell into start-up within 0.7 us, on the core bench and on the doubler bench alike, and vout collapsed to 0.5 V under the 1 mA sink. From the turn-on decision to arming took 13 ns against 7 ns on the schematic, so N1 and P1 stayed on after their current had reversed. The 10 to 20 fF of wire on blank and arm_off doubled the load of their 0.5 um wide pull-ups (0.5/2 and 0.5/3 um). Those pull-ups are now 1/1 um, and the blanking resistor of cmp_p went from 96 to 72 um to make up for the wire on blank. The extracted core then ran at ss_cold with 18.7 % reverse charge on the core bench (8.9 % on the schematic). A first stage with its turn-off device as wide as the other (cmp_n nmos 0.5 to 2 um, cmp_p pmos 1 to 3 um) brought that to 12.1 %. On the doubler bench the extracted core with both changes gave vout_ratio 0.901 at ff_hot and 1.4 V, and 0.93 % reverse charge at ss_hot and 1.4 V. These are scratch runs of the cells of commit 05fc425 with the changes applied.

Bias and start-up
-----------------

su stuck near mid-rail
   At a vout just at the trip level su sat at 1.98 V with vout at 2.08 V, because the current comparator of the level detector had too little gain. Two inverter stages were added behind it.

False release at power-up at ff_hot
   On a 100 ns ramp of vout to 1 V the detector node charged before the bias sink ran, while bok was already rising. The NAND pull-down that drives su was lengthened, so that su falls slowly; its dip is now under 8 mV at every corner.

Release 60 mV above its slow-ramp level
   In a doubler the detector node slews on less than 1 uA into about 150 fF, so the release came late (2.319 V at ss_hot). The first gain stage was made smaller, a hold capacitor removed and the resistor trimmed, giving 2.272 V.

No release on the coil
   On the startup bench at tt and ss_cold the passive output at the frozen EMF levelled off near 2.09 V, under the release levels of 2.13 and 2.17 V first set, so su never fell and no corner printed t90. The detector resistors went from 467 and 268 kohm to 335 and 135 kohm, which puts the release at 1.82 to 1.98 V and the return at 1.65 to 1.83 V over the corners (slow vout ramp of the block).

su rising again after release
   Once the comparators start they kick the bias sink on isu (its gate rose 14 mV at tt), and with the hysteresis switch gated by sub su rose again about 30 ns after the first release at tt and ss_cold. The hysteresis switch is now gated by the detector output itself.

Start-up slower than 10 us
   The startup bench gives t90 of 10.1 to 10.9 us at three corners against a limit of 10 us. Three attempts were recorded: the lowered release levels with the first comparators (10.216 us at tt, 10.661 us at ss_cold), the same with 25 kohm gate links (10.586 us at ss_cold), and the rebuilt comparators (10.657 us at tt, 10.880 us at ss_cold, 10.067 us at ss_hot, scratch runs of commit b8961e2). The CI run of commit 3b9a588, with the longer hold-off, gives 10.215 us at tt and 10.657 us at ss_cold. The passive phase is the faster one (about 54 mV/us just before release, 31 mV/us after it), so moving the release does not help. The coil reflects to vout as about 13.6 kohm, which with about 1.3 nF sets the time constant. The row stays open.

Start-up slower after the consumption cut
   Cutting the internal current lowered the EMF that the startup bench freezes (186.9 mV at tt against about 191 mV before) and with it the passive target, so t90 grew. The passive losses are mostly the forward drop of N1 and P1 with their gates near threshold (0.34 and 0.42 V at tt). The passive plateau at tt, with su held high for 30 us, was about 2.48 V. Against 10.215 us at tt, 10.657 us at ss_cold, 9.845 us at ss_hot and 9.771 us at ff_hot before the cut, the attempts gave these figures (scratch runs, schematic, 30 us cold runs). The first cut of the comparators gave 11.17 us at tt. Replica feeds of two, four and eight times the current gave 10.73, 10.58 and 10.88 us at tt. Hold capacitors of 30 and 40 um gave no gain. The cells of commit 4756e77 gave 11.54, 12.57, 11.91 and 10.88 us at tt, ss_cold, ss_hot and ff_hot. A fast replica feed of 960 um, on only until the bias is present, gave 11.247, 12.058, 11.469 and 10.73 us (cells of commit 05fc425), with the gates within 39 mV of their replicas. The row stays open. A 20 us cold run no longer reaches the final output within the 2 % that the end check allows, so the cold run is 30 us.

Return level above the ripple valley at 2 mA
   With 335 and 135 kohm in the detector the return level was 1.67 to 1.85 V, and at ss_cold, 1.2 V and 2 mA the doubler bench fell into start-up within the first cycles and vout collapsed, since the passive doubler cannot carry 2 mA. The ripple valley at 1.2 V and 2 mA on the extracted core is 1.767 V at ss_hot, the lowest corner. xrelease went to 99 kohm and xreturn to 371 kohm, which keeps the release level and lowers the return level to 1.45 to 1.70 V (levels bench, doc/levels.rst).

Return level over its ceiling at ss_bcs
   At the crossing ss_bcs (slow transistors, -20 C, fast passives) the return level is 1.741 V, over the return_ceiling bound (1.717 V then, 1.710 V now), and at ff_wcs it is 1.393 V, 43 mV over the floor (doc/crossings.rst). Moving 63 kohm from xrelease to xreturn (127 and 777 um) kept the release levels within 0.1 mV and lowered the return level by 18 to 24 mV: 1.723 V at ss_bcs, still over the ceiling, and 1.370 V at ff_wcs, 20 mV over the floor (levels bench at six corners, scratch run, schematic). The return level spreads by 353 mV over the corners and crossings, against a window of 367 mV, since it is mostly the gate-source voltages of the two stacked diodes. The resistors were left as they were, and the case stays open: the fix is a temperature-compensated reference, which is not built.

Gates lagging their replicas
   At ss_cold gn and gp trailed vgnr and vgpr by up to 125 mV while vout rose from 1.0 V, which is the lag of the 100 kohm links against about 6 pF on each gate with the replicas rising at about 0.2 V/us. The links are now 25 kohm, which gave 35 mV in a scratch run.

Power good
----------

Delay under 20 us at ff_hot
   With a timer capacitor of 60 x 60 um (5.4 pF) the power_good bench gave a delay of 17.6 us at ff_hot, 30.7 us at tt, 35.3 us at ss_hot and 52.0 us at ss_cold (scratch runs, schematic), so the shortest delay was not tens of microseconds. The bias current rises with temperature while the trip level of the detector falls, and the two shorten the delay together. The capacitor went to 70 x 70 um (7.35 pF), which gives 23.9 to 70.7 us.

Brown-out deck falling into start-up at ss_cold
   At ss_cold, 1.2 V and 1 mA the brownout deck never reached the dip with pg high. The vin peak stood 26 to 90 mV above the target in the first microsecond, and the leveling loop cut the EMF from 436 to about 100 mV within 1.2 us. vout then fell at the 1 V/us that the load draws from 1 nF, passed the return level, which is highest at ss_cold, and su rose, which shed the load. The loop then leveled the unloaded doubler in start-up, and the EMF froze near 99 mV. This happened with the tank written in the deck (full run on commit 5d5956a), with the shared tank and the doubler bench's starting estimates (smoke run of 10 us on commit 080b1f8), and with the starting vout raised to 2.218 V, the ss_cold level (smoke run with ratio_estimate 0.987). The post-processing withholds every brown-out figure in that case. With the doubler bench's loop (gain 36, 0.25 us) and its recalibrated estimates, and the return level lowered since, the doubler stays active through the leveling at ss_cold (make brownout on commit dcbf417). The loop has still not settled at the freeze after 70 cycles there, with the vin peak at 1.055 V and the EMF 17 % under the doubler bench's figure for that corner, so the run shows a field too weak for 1 mA rather than a brown-out (doc/power_good.rst). In a scratch run of the leveling alone the loop alternated between about 490 and 537 mV from cycle to cycle while its integral stood near 358 mV, so the freeze, which keeps only the integral, dropped a quarter of the EMF (doc/power_good.rst). The cause is not found.

Benches
-------

Leveling loop ringing
   An integrator alone on the EMF amplitude rang against the slow pole of vout, with a period of about 7 us. The loop is proportional and integral.

EMF scatter at the freeze
   The proportional part carries the cycle-to-cycle scatter of the sampled peak, which brought the drift over the window close to 0.044 %. The freeze keeps only the integral, which brought it to 0.016 % or less on the development stand-ins.

Expressions pasted as text
   ngspice pastes a parameter expression into a behavioural source as text, so `{1-cold}*x` evaluated as `1-(cold*x)`. Every such expression is bracketed.

Loop wind-up after a failed operating point
   With the first placeholder cells the operating point failed and the loop wound the EMF up to 23 V at the pin. The EMF is capped at three times its first estimate and the integral has an anti-windup limit.

meas results read as figures
   Each `meas` prints a result line in the form of a figure, which the sign-off tool would judge. The `meas` output of the decks goes to /dev/null.

Transient stalled at switch edges
   On the real cells several doubler runs stopped with "Timestep too small" (trouble reported at node coil), always during a switch edge and before the freeze. The corner of ``max()`` in the peak tracker at the top of vin was one cause, and the tracker now charges through a smooth rectifier. The rest went away with the step capped at 0.25 ns instead of 0.5 ns (four tt runs at 0.25 ns completed where all four had failed at 0.5 ns with other options).

Operating point lost at tt and 1.2 V
   With the starting state held by sources, the operating point of the doubler bench at tt and 1.2 V still failed, in gmin stepping, source stepping and ngspice's transient fallback alike, so the CI run of commit d4c1c92 had no figure there at 1 and 2 mA. The benches then set the transient fallback to a 10 ps step for 200 ns (``optran``), with which that operating point was found.

Operating point only found by the transient fallback
   The tank nodes peak_track, peak_hold and integral had no dc path but a capacitor and a behavioural current, and the operating point reported a singular matrix at peak_hold. They now have 10 Gohm to vss. With that alone, operating-point-only runs of the doubler deck (its starting state, no transient) at the four corners, 1.2, 1.4 and 1.6 V at 1 mA, 1.2 V at 2 mA and 1.6 V at 0.1 mA still failed at one to three of the 20 cases on each of the schematic and the extracted core, and a different one after each small change. Three causes were found. The plain Newton iterations that ngspice tries first, from every node at 0 V, ran away to NaN on every node, and the gmin stepping that followed failed from there. Nodes between stacked off devices in the comparators (hold_stack, nor_stack) and the switched ends of the core's hold capacitors have no dc path but leakage. With su held low the comparators are active, their hold-off loops close through the decision chain and the start-up detector's latch is free, and with the 10 Gohm paths a scan of the starting vout at tt, 1.2 V and 2 mA (extracted) failed for every start from 1.91 to 2.03 V and passed below and above that band. The plain iterations are now skipped (``noopiter``), every node has 10 Gohm to vss (``rshunt``), and the detector's node above and the gates gn and gp are held with su and sub, above at vout, gn at vss and gp at vout, until 2 ns. With all of these the 40 cases (both views, also with the coil's starting current of the present deck), the startup deck and the core deck at the four corners, and the doubler deck at tt started 5% low and 5% high converge by dynamic gmin stepping, without the fallback. The operating point stays fragile, though: starting c_in 80 mV below the peak lost it again at tt, 1.2 V and 2 mA, where even the default transient fallback failed. ``optran`` therefore stays in the doubler and startup decks as a net, and their run logs show whether it was used. Two cases outside CI still fail: the doubler deck at ss_cold and 1.4 V started 5% low, and the core deck with vout held at 1.2 V (every corner) or at 1.8 V at ss_hot. Held runs therefore take the operating point in the start-up state (su at vout, sub at vss), which converged in every case tried.

   Taking every bench's operating point in the start-up state converged in all 40 cases as well, but it was dropped for the doubler and startup decks. The comparators then wait one hold-off time after su falls, so P1 fired about 6 ns late in the first cycle at tt and 1.4 V, VIN overshot to 1.59 V, and the leveling loop rang from cycle to cycle for more than 30 cycles (extracted, scratch runs).

iq bench stopped during the supply ramp
   After the hold-off change the iq bench stopped at tt with a time step too small at node vd, 2.5 us into the 3 us ramp of vout, at a 5 ns step cap. At 1 ns it completes.

Figures that depended on the step cap
   With the first comparators at tt, 1.4 V and 1 mA, vout_ratio read 0.8123 at a 0.5 ns cap, 0.8077 at 0.25 ns, 0.8031 at 0.125 ns and 0.8043 at 0.0625 ns, and the gate edges moved by 0.2 to 0.3 ns between caps. The cap is now 0.125 ns, within about 0.001 of the finest run. On the extracted core of commit a7053df a cap of 0.25 ns read vout_ratio within 0.0017, PCE within 0.1 point and reverse charge within 0.02 point of the 0.125 ns runs of CI at tt and ss_cold, 1.4 and 1.6 V (scratch runs), and the doubler bench now runs at 0.25 ns to save CPU time.

Windows refused for drift
   Most doubler runs of the first CI run printed no figures, because vout still drifted by more than 0.05% across the window. The warm start had put vout 12% above its level, at least 2.35 V so that su would fall, and the leveling loop then took more than 100 cycles to pull the vin peak back to the target, with vout creeping behind it. vout now starts near its expected level (2 x vdd x 0.9) with su and sub set to the released state, and the integral time of the loop was cut from 1 us to 0.33 us. With 70 cycles of leveling instead of 110, the tt runs of ``make demo`` and ``make settle`` on the cells of commit b8961e2 (schematic) drift by 0.007 to 0.017% across the window, and the runs started 5% low and 5% high agree with the nominal one within 0.0003 in vout_ratio and 0.02 points in PCE.

Leveling not shortened
   The warm start was recalibrated on extracted runs at tt: the expected vout is 2 x vdd x 0.968 less 169 ohm times iload, and the input power is vout times the load and the IP's own 220 uA plus 132 ohm times the square of that current, which gives the emf trimmed by 0.969 for the detuned tank. At tt, 1.4 V and 1 mA it starts vout within 0.7 % and the emf within 3 % of the settled run (2.5408 V and 457.9 mV), at tt, 1.2 V and 2 mA within 0.4 % and 1 % (1.985 V, 752 mV). The coil also starts with 19.5 mA, the current that both settled runs carried at the rising zero crossing of vin, in place of the 14 to 16 mA of a sine of the same peak, which removed a cycle-to-cycle ringing of the vin peak over the first 30 cycles. Even so, the first cycle lifts vout by 72 mV at 1 mA and 80 mV at 2 mA, and after the freeze vout settles with the pole of the coil against cout, about 25 cycles at 2 mA. With 50 cycles of leveling the window at tt, 1.4 V and 1 mA drifted by -0.034 % and passed, but at tt, 1.2 V and 2 mA it drifted by +0.118 % and was refused (extracted, scratch runs). Starting c_in below the peak by half the charge of a cycle cost the operating point at tt, 1.2 V and 2 mA and did not bring the tt, 1.4 V run under the limit at 60 cycles (-0.051 %). cycles_level stays at 70, the startup bench keeps 80, 12 and 20 cycles, and ``make settle`` has not been rerun. At the extracted core's cost (a 100-cycle doubler run takes about 8 minutes at tt), 22 doubler runs alone come to about 180 CPU-minutes, so the CI budget is not met. The drift that remained after 70 cycles at the slow corners (-0.098 % at ss_cold and -0.067 % at ss_hot, 1.2 V and 1 mA) came from a leveling loop that was still converging at the freeze, with the EMF starting 6 to 10 % off at those corners because the tank's detuning follows the IP's input capacitance (about 20 pF at ss_cold against 10 pF assumed). A probe run of 25 cycles whose final vout and integral started a second run did not help (+0.096 % and +0.284 %), and a gain of 60 made the loop unstable. The doubler bench now runs its loop at a gain of 36 and an integral time of 0.25 us, which gave drifts of +0.0043 % at ss_cold and -0.0019 % at ss_hot (1.2 V, 1 mA) and +0.0052 % at ff_hot (1.2 V, 2 mA) after 70 cycles, extracted. At ss_cold, 1.2 V and 2 mA no setting tried settled the window (-0.29 to -0.51 %).

Window at ss_cold, 1.2 V and 2 mA refused for drift
   At ss_cold, 1.2 V and 2 mA the doubler bench printed no figures in the CI runs of commits a7053df and 601891a: vout drifted by -0.48 to -0.49 % across the window, so the function_2ma and vout_2ma rows had no figure there. A run with the whole transient saved (extracted, scratch) shows the cause. The warm start puts the mean vout near 2.06 V against 1.887 V settled, since the estimates fit tt and the slow corners have a higher output resistance, and the leveling loop then rings with a period of about 50 cycles. At the freeze after 70 cycles the loop was still moving, with the vin peak 0.3 % under its target, and at the frozen emf vout relaxes with a pole of more than 100 cycles, so the window drifts. With 130 cycles of leveling the loop had settled within 0.01 % in vout, but the freeze still shifted the emf by -0.12 % and the window after it drifted by -0.2 %. A warm start with 230 ohm in place of 169 ohm as the output resistance, frozen after 70 cycles, drifted by -0.43 %. With the loop left on through the window the drift was +0.16 % after 80 cycles and -0.028 % after 110 (vout_ratio 0.78624, 0 missed cycles). The doubler bench now keeps the loop on to the end of the run, with 100 cycles of leveling at 2 mA and 70 at lower loads, both followed by 10 before the window. With the loop on, the drift was +0.0006 % at ss_cold, 1.2 V and 1 mA, +0.004 % at ss_hot and -0.0005 % at tt, both at 1.2 V and 2 mA, all after 80 cycles. The brown-out deck keeps its freeze, since its dip scales the frozen emf.

Step cap of 0.4 ns
   A cap of 0.4 ns in place of 0.25 ns cut a doubler run by 22 % (206 against 265 s at tt, 1.4 V, 1 mA) and read the same figures there within 0.0003 in vout_ratio. At ss_cold it did not: 1.2 V and 1 mA read vout_ratio 0.87712 against 0.87315 at 0.25 ns, and the windows at 1.6 V and 1 mA and at 1.2 V and 2 mA were refused for drift (+0.105 and +0.311 %), so the cap stays at 0.25 ns (extracted, scratch runs with the loop on).

CI over its CPU budget
   The CI run of commit a7053df took 239 CPU-minutes against 180. Its 22 doubler runs on the extracted core took 149 minutes in all (6.8 minutes each), the four startup runs 79 minutes and the core configuration about 14. The extracted core costs about twice the schematic, and neither merging the fingers that Magic extracts into multi-finger devices (a scratch run at ss_cold was slower, 301 against 219 s, with the same figures) nor the shorter leveling above brought the doubler runs down. The step cap of 0.25 ns cut a doubler run by about 20 %, and the CI run of commit 601891a took 223 CPU-minutes and 34 minutes of wall time on 8 cores, still over the budget. Three cuts followed. ngspice's KLU solver in place of its default sparse solver took a doubler run at tt, 1.4 V and 1 mA from 332 to 268 s of CPU with the same figures. The startup bench's cold run went from 30 to 24 us, where vout ends within 0.65 to 0.83 % of its final level at every corner, against the 2 % that its end check allows, with the same t90. The core bench's step cap went from 0.125 to 0.25 ns, that of the doubler bench. Together they more than pay for the 30 cycles of leveling that the 2 mA runs gained (Window at ss_cold, 1.2 V and 2 mA refused for drift). The CI run of commit dcbf417 took 175 CPU-minutes and 42 minutes of wall time on 8 cores, which it shared with two brown-out runs, the range sweep, the 600-cycle run and the long startup run. The CI run of commit 2f79de4, with the same benches, took 164 CPU-minutes and 24.2 minutes, sharing the cores with one brown-out run for its first 19 minutes, so CI is now within its budget.

Plain iterations run despite noopiter
   The doubler and startup decks set ``.option noopiter`` and then ran ``optran 1 1 1 10p 200n 0`` in their control sections, whose first field turns the plain Newton iterations on again, so those decks ran them in every CI run. A two-resistor deck in ngspice-45 showed the override: it started dynamic gmin stepping with the option alone and not with the command after it. Every deck now deselects the transient fallback with ``optran 0 1 1 0 10n 0``, which keeps the plain iterations off as well.

Startup bench on the transient fallback
   Operating-point-only runs of the startup deck of commit 8566283 (its starting state and a 1 ns transient, through signoff sim with the core extracted) fell back to the transient operating point at tt and ff_hot at 1.2 V, after dynamic gmin, true gmin and source stepping had failed on a singular matrix at an internal node of an hv pmos of the core. The CI startup figures at those corners therefore came from a fallback operating point, which the CI run did not flag. With the plain iterations skipped, tt failed outright and the other corners converged. With the operating point taken in the start-up state (su at vout, sub at vss), as the held core runs take it, all four corners converged with the plain iterations on or off. Holding the gates to 2 ns as well then stopped the ss_cold run with a time step too small at gn at 2.06 ns, so the startup deck lets the gates go with su at 0.2 ns. In the start-up state the first cycle overshoots (1.371 V at vin at tt), since the comparators wait out a hold-off after su falls. The doubler deck of the same commit, and the deck with the warm start below, converged at all 16 CI points with su low, and in the start-up state its first cycle at tt, 1.4 V overshot to 1.80 V, so the doubler deck keeps su low at its operating point. Every doubler, startup and core post step now refuses a run whose log shows "Transient op started" or "The operating point could not be simulated successfully", and a run without a readable ngspice log is an error.

Windows held by the leveling loop
   With the check that the EMF amplitude moves by at most 0.05 % over the window, the doubler deck of commit 8566283, whose loop stayed on to the end, had 4 of its 12 windows at 1 mA refused, at ss_cold and ff_hot at 1.4 and 1.6 V (0.10 to 0.28 %), and its window at ss_cold, 1.2 V and 2 mA moved by 0.37 % (extracted, runs with vd and the coil current saved as well). The proportional part passes the cycle-to-cycle scatter of the sampled peak to the EMF. At ss_cold, 1.2 V and 2 mA a 250-cycle run also showed bursts about every 90 cycles in which the vin peak alternated by about 1.5 mV from cycle to cycle for some 30 cycles. The loop now waits for the first two cycles (three on the startup bench), levels with its full gain, fades its proportional part out over four cycles and freezes, and the window follows 10 cycles later at the frozen EMF, so the settle checks are those of a steady field. Freezing after 70 cycles had drifted at ss_cold, 1.2 V and 2 mA because the freeze dropped the proportional part at once (Window at ss_cold, 1.2 V and 2 mA refused for drift). With the fade, that window drifted by +0.017 % after 60 cycles.

   The loop left on also moved the figures a little. At ss_cold, 1.2 V and 1 mA the frozen window reads PCE 77.796 % against 77.942 % with the loop on (commit 8566283), and a run with 300 cycles at the frozen EMF before its window read 77.797 %, vout_ratio 0.87347 against 0.87332 and reverse_pct 2.035 against 2.026 %, so the short frozen window is at its steady state and the difference comes from the loop.

Warm start out of phase
   The doubler deck started the EMF at the peak of its cosine with vin at its rising zero crossing, but in settled runs vin lags the EMF by 9.5 to 17.2 degrees, and c_in started charged to the full peak, 62 mV (tt, 1.4 V, 1 mA) to 141 mV (ss_cold, 1.2 V, 2 mA) above its settled charge at that instant. At tt, 1.4 V and 1 mA, starting vout and the EMF at their settled values still sent the vin peak to 1.369 V and 1.422 V in the first two cycles. With c_in and the coil current also at their settled values the first peak was 1.414 V, and with the phase as well it was 1.399 V, with the EMF within 0.2 % of its settled value throughout (scratch runs, extracted). The doubler, startup and core decks now start from the settled state of their corner (the core deck from vout and vd only, since its source is stiff), typed from runs on the cells of commit 8566283, and the doubler and startup post steps print that state for every window (start_vout_v, start_vd_v, start_coil_ma, start_phase_deg, with emf_mv), so the tables can be typed again after a change of the cells. At ss_cold, 1.2 V and 2 mA the first two cycles still peaked 3.8 % and 1.3 % low from the settled state, since the comparators start from their dc state, and that is why the loop waits for them.

Tank parameters overridden by their defaults
   A first tank.inc gave the new loop parameters defaults with .param, and since it is included after the deck's own lines its values won, so a probe sweep ran with the loop on from the start and no fade. tank.inc now sets no parameter that a deck sets and lists the ones that each deck must give.

Leveling, cold run and settle cut
   The doubler bench levels for 50 cycles at 1 mA and 60 at 2 mA in place of 70 and 100, so a run has 81 or 91 cycles in place of 101 or 131. With 30 cycles at 1 mA the nominal corners passed, but the six mismatch samples at tt drifted by up to 0.135 % in the window, since their settled state lies up to 0.4 % from the warm start, so the bench levels for 50. On the cells of commit 8566283 (extracted core) the 12 runs at 1 mA of the CI points took 1791 CPU-seconds in all (2.5 minutes a run, with the extraction), the seven runs of the mismatch row 1069, and the 4 runs at 2 mA 690 (2.9 minutes a run, with 60 cycles), against 248 s of CPU for one tt, 1.4 V, 1 mA run and 321 s for ss_cold, 1.2 V, 2 mA before. At the eight of those points where the former bench was rerun on the same cells (the other four had windows refused for a moving EMF), every figure stayed within 0.0005 in vout_ratio and 0.012 point in reverse_pct of the former one, and PCE within 0.07 point except at ss_cold, 1.2 V and 1 mA (-0.17 point, Windows held by the leveling loop). The window at ss_cold, 1.6 V and 1 mA was refused in that run, its vout drifting by -0.074 %, while with 30 cycles it had passed (+0.0002 %). On the merged cells of the power path and the matched comparators the same point drifted by +0.0033 % with its loop settled within 35 cycles (scratch run with the whole transient saved). The startup bench levels its warm run for 60 cycles in place of 80 and settles for 10 in place of 12, and its cold run ends at 14 us in place of 24 us, 2.9 us after the latest t90 (ss_cold) and 2.8 us after the latest release (11.18 us at ss_cold). At tt the cold run of 24 us gave the same release (9.227 us) and t90 (10.141 us) as the run of 14 us, and the four runs took 1763 CPU-seconds, against about 13 minutes a run before. The post step checks the end of the cold run against the final only where the run is long (long_run=1, 40 us, ``make startup_long``). The core bench settles for 5 cycles in place of 30, and reverse_pct moved by at most 0.015 point.

   t90 itself moved at tt and ss_hot (10.141 and 10.289 us against 10.361 us) and not at ss_cold and ff_hot (11.099 and 10.065 us against 11.102 and 10.066 us). It follows the frozen EMF, and at tt the former bench froze 191.135 mV with the vin peak of its window at 1.19973 V, and the present one freezes 191.443 mV with 1.20024 V, since the fade keeps the proportional part that the former freeze dropped. vout crosses 90 % of its final level during a P1 pulse after release, and its cycle peaks rise by only a few mV a cycle there, so 0.16 % of EMF moved t90 by three cycles (0.22 us).

Warm start typed on the former cells
   The first CI run of the merged power path and matched comparators (commit 50c0689) refused the doubler windows at ss_cold, 1.2 V and 1 mA (vout drifting by +0.083 %) and at ss_hot, 1.2 V and 2 mA (+0.139 %), and the core bench's windows at ss_cold and ss_hot (-0.095 and -0.208 %), so the rows reverse_charge, function and function_2ma had no figure there and CI failed. The warm starts had been typed on the cells of commit 8566283, and the new cells settle at an EMF about 1.5 % higher and, at ss_cold and 1.2 V, a vout 1 % higher, which 50 cycles of leveling did not absorb. The tables of the three decks were typed again from that run's start figures, and from runs with 150 cycles of leveling at the two refused points, and the core bench settles for 10 cycles in place of 5. The four refused points then gave their figures with drifts of +0.008 % (doubler, ss_hot, 2 mA), -0.010 % and -0.011 % (core, ss_cold and ss_hot). The startup bench's final window was cut to 10 cycles and its cold run to 12.5 us. Its leveling was cut to 45 cycles as well, but the window at ss_hot then drifted by -0.064 % and gave no t90, so it keeps 60 (scratch runs on commit 50c0689 with the edits).

   The CI run of commit 83598ce still refused the doubler window at ss_cold, 1.2 V and 1 mA, with vout drifting by +0.053 % and still rising by about 0.3 mV in 5 cycles at the window. That point's entries were typed again from the start figures of that run (vout 2.0920 to 2.0933 V, emf 439.62 to 439.96 mV), and a scratch run of the point then drifted by +0.020 % (extracted core, PCE 76.431 %).

Leveling cut on the typed warm starts
   The CI run of commit 8e7bba3, the first in which every point of the merged cells gave its figure, took 150.2 CPU-minutes (user time of ``time .ci/run``) against the budget of 150, in 21.9 minutes of wall time. Its 22 doubler runs took about 87 minutes and its four startup runs about 41 (the age of each run folder, with 8 runs at a time). From the warm starts typed on the present cells the loop settles much faster than when 50 cycles were chosen: at tt, 1.4 V and 1 mA vout stayed within 0.5 mV of its window value from cycle 15 on, in the nominal run and in the six mismatch samples of CI (scratch runs with the whole transient saved). In those runs, and at ss_cold, 1.2 V and 2 mA and ff_hot, 1.6 V and 1 mA, a window placed 0 to 10 cycles after the freeze gave the same drift within 0.003 %, so the doubler's window now follows the freeze by 3 cycles. With 40 cycles of leveling at 1 mA the 12 points at 1 mA and the six samples drifted by at most 0.021 %, except ss_cold at 1.2 V, whose window drifted by +0.081 % and was refused, so 1 mA keeps 50 cycles at 1.2 V and 2 mA keeps 60. Against the CI run of commit 8e7bba3 the figures of those runs moved by at most 0.039 point of PCE, 0.00019 of vout_ratio and 0.009 point of reverse charge. The startup bench's warm run also takes its window 3 cycles after the freeze, and its cold run ends at 11.5 us in place of 12.5, 1.2 us after the latest release and 1.4 us after the latest t90 of that CI run (both at ss_cold, 10.295 and 10.066 us). Its final level moved by at most 0.4 mV, release and t90 stayed the same at ss_cold, ss_hot and ff_hot, and t90 at tt moved from 9.550 to 9.478 us, since vout crosses 90 % of the final on a slow part of its rise there (scratch runs of commit 8e7bba3 with the edits).

   The cut brought the CI run of commit 5f9eb86 to 124.0 CPU-minutes, but the CI run of commit f3959f5 did the same simulations, with the same figures, in 161.6 CPU-minutes, and its run of the doubler configuration took 21.4 minutes of wall time. The cut is not enough on a machine that slow, and a further cut of about a fifth is not made yet. The CI run of commit f9082a7, the same simulations again, took 305.3 CPU-minutes, and its four startup runs did not finish within their 20-minute time-out (README, CI time).

Layout
------

Figures in this section are from the extracted core, with bias and startup as schematics, unless an entry says otherwise.

ThickGateOx notches between rows of devices
   The first drawing had three TGO.e errors. The PCell draws ThickGateOx 0.62 um around each HV PMOS, which stood 0.12 um proud of the row's own ThickGateOx over the tallest devices and left notches under the 0.86 um of the rule. The row's ThickGateOx now extends 1 um past the row.

Well load refused by LVS
   LVS refuses ideal elements, and cells/core.spice held the cparasitic xwnw (0.6 pF from nw to vss, the estimated junction of P1's well) besides the two gate wire loads. It was removed with them. Magic extracts only about 5 fF from nw to vss, so the well's junction capacitance is no longer simulated.

Extracted core falling back into start-up
   In the first drawing every net ran to one column of trunks beside the widest row, and the rppd stood upright in rows up to 96 um tall, so the comparators' own nets carried 90 to 160 fF of wire (sense 134 fF and common 138 fF in cmp_n). On the core bench at tt the doubler fell back into start-up and printed no figure, and the doubler bench printed none either. The resistors now lie along their rows, each comparator's trunks run among its own devices, its rows are grouped by function, and the tracks of each channel are ordered by the side their stubs come from. Those nets now carry 2 to 29 fF, and the core bench at tt gives vout_ratio 0.8867, pce_pct 72.736 and reverse_pct 24.613, against 0.90139, 74.13 and 14.682 for the schematic, without its wire loads, on the same bench.

Armed sense node loaded by interleaved mirrors
   The first matched drawing spread single fingers of the reference, load and Offset-2 mirrors evenly along a row about 136 um long. Each mirror's drain track then ran the whole row, and the armed sense node of cmp_n (sense with cut and cut0) carried 104 fF of wire against 34 fF before. The core bench at tt gave 12.735 % of reverse charge against 6.032 %. Each mirror's fingers now lie in two blocks mirrored about the diode, with the mirrors that join sense innermost, and the armed sense node carries 55 fF. The core bench at tt gives 6.982 %. The wire figures are the sums of the extracted capacitors on each net (``signoff extract signoff/core.toml core``).

Power path through signal wires
   Each switch terminal left its comb through one 0.3 um stub, one via and a 0.3 um Metal2 track to a 1 um Metal3 trunk, and its pin was a label at the top of that trunk. kobnfc.power_path gives 78 to 104 ohm from a terminal's contacts to its pin at 85 C (layout of commit 8566283), against switch on-resistances of 9.5 and 16 ohm, and 100 to 143 times the current limit at 40 mA, and capacitance-only extraction hid both. Each bus now carries straps on Metal5 and TopMetal1 with via arrays over its whole area, and the pins sit on the straps (doc/layout.rst, Power path).

Stripes over their limit where Metal1 ends
   With the first straps the ends of N1's stripes reached 1.62 times the Metal2 limit at 40 mA. Metal1 stops at the diffusion, so between the diffusion and the bus the stripe's current ran on Metal2 and Metal3 alone, mostly on Metal2, and crowded where it turned into the bus. The stripes now carry Metal4 too, are 1.7 times as wide as their share needs, and have Via2 and Via3 in the gap under the drain bus, which gives 0.95.

Gate current on a signal stub
   With the gates fed from Metal5, the comb's gate stub to its signal track stayed in parallel and carried about 0.3 mA, 1.04 times the limit of its 0.28 um Metal1. The stub is kept (Block decks losing their operating point) and drawn 0.6 um wide.

Block decks losing their operating point
   With the power path drawn, the comparator deck of the block simulations (make blocks, tt) lost its operating point, at offset code 10 without the combs' gate stubs and at offset code 00 with them, and the on-resistance deck did too. Gmin stepping, source stepping and ngspice's transient fallback all failed, with the active comparators' hold-off and Offset-2 nodes named (extracted, scratch runs). On the layout of commit 8566283 the same operating point was found only by source stepping, so it moves with any change of the drawn core. Both decks now take their operating point in the start-up state and go active at 12 ns, before the first ramp at 200 ns and the first plateau at 70 ns. make blocks at tt then runs through, and on the layout of commit 8566283 every block parameter stays within 0.6 % of the figure with the active operating point (delay of on_n at 5 mV, 6.859 against 6.898 ns, and ron_n, 8.928 against 8.973 ohm).

Short driver fingers
   The output stage xout_n of cmp_n has 4.5 um fingers, too short to hold the Via4 of both its Metal5 bars. With the bars split at the middle of the fingers its source path reached 1.91 times the Via4 limit at 5 mA. The drains now take 60 % of the fingers, and each stripe's Metal4 runs on into the channel with more Via4, which gives 0.98.

Gate wire capacitance
   The first gate wiring (3.4 um columns 1.64 um apart, links as tall as the drivers' bars) added 129 fF to gn and 166 fF to gp in Magic's extraction, and PCE at tt, 1.4 V and 1 mA fell from 76.539 % with the straps alone to 75.812 % (extracted, scratch runs). With the gate links 3.4 um wide and the columns 2.5 um wide and 4 um apart, PCE was 75.969 %. With the combs' gate stubs kept (Gate current on a signal stub), gn and gp carry 117 fF and 148 fF more than on the layout of commit 8566283, and PCE is 75.879 % against 76.653 % before (doc/layout.rst, Figures). A gate drive that needs less wire, such as output stages placed beside the switches, is not tried.

Output stage under a trunk
   When the matched comparator rows and the power path were merged, the rows of the comparators moved, and a comparator trunk on Metal3 came to lie over one stripe of each output stage xout_n. The power path drawing leaves such a stripe with its Metal1 stub alone, and kobnfc.power_path gave 9.2 times the current limit on it for cmp_n's vss supply and 9.0 times for cmp_p's gate path. Trunks now keep clear of the output stages' stripes, as they do of the gate stacks, and the worst gate or supply path is 0.98 of its limit again.

Model
-----

Model PCE low by 1.8 points
   The first model bench runs at tt (signoff sim of commits 5508af7 and 32907b3, extracted core) gave 74.898 % against 76.653 % from the transistors, and vout_ratio 0.88136 against 0.91162. A scratch run before them, with the hold-off taken as the measured on time, had given 74.496 % and a reverse charge of 4.3 %, since the off comparator was blind for the whole 7.9 ns and the off delay came on top. The model now takes the measured delays off the hold-off and the lockout. The remaining loss was at the turn-on of N1. The delay table stopped at 100 mV of overdrive and the model held it flat beyond, so N1 turned on 5.4 ns after its trip, by which time VD had fallen to -0.41 V. In the transistor run the gate of N1 rises 3.9 ns before the minimum of VIN and VIN keeps falling, so N1 turns on near VD = 0. The doubler drives VD past the turn-on levels at up to about 100 mV/ns, and the ramps of the block simulations showed the on_n delay falling from 5.3 ns at 106 mV to 3.1 ns at 307 mV. The delay table now has a 250 mV point from ramps up to 200 mV/ns (3.4 ns for on_n at tt), and the model bench of commit 458b31f gives 77.524 % and 0.90784, 0.871 point from the transistors.

Model output too low at ff_hot and 0.1 mA
   With the model of commit 30bf56e, make model_sweep gave a vout_ratio of 0.767 at ff_hot, 1.2 V and 0.1 mA against 0.958 from the transistors. P1's hold-off less its off delay at 100 mV is zero at ff_hot, and at the end of that blind time P1's drive lay under its turn-off level of 101.5 mV while still rising. The model took the rising drive as growing overdrive, turned P1 off 3.6 ns after its turn-on, and the lockout then held P1 off while VD rose to 0.49 V above VOUT. The model now counts the slope at the end of a blind time only where VD moves further past the level, and gives 0.916 there (commit f2df57e, Model over the range).
