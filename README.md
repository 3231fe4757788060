# kobnfc-doubler

kobnfc-doubler is a 13.56 MHz active voltage doubler for a batteryless NFC sensor tag on IHP SG13G2. It takes the tuned receive coil at its input pin, 1.2 to 1.6 V peak, and delivers up to 3.2 V on its output, with its own bias and self-start-up. A 1 nF pump capacitor couples the input to the switching node. The low-side NMOS N1 and the high-side PMOS P1, with a switched well, are driven by offset-controlled common-gate comparators that turn each switch on early and off early and hold it off against re-triggering, so that no charge flows back. Until the output can supply the comparators, a start-up block runs N1 and P1 as threshold-compensated diodes.

## Block diagram

```
            +------------------------------ kobnfc_doubler ------------------------------+
 vin ---+---| C_IN 1 nF --+-- vd                                                         |
        |   | 119 cap_cmim|                                                              |
 coil   |   |        +----+------------- core -----------------------+                   |
 and    |   |        | N1 (vd to vss)        P1 (vd to vout), well nw |----------+-- vout |
 tuning |   |        | cmp_n -> gn           cmp_p -> gp              |          |        |
 (bench)|   |        | gate hold (links, hold capacitors)             |          |        |
        |   |        +----^-------------^-------------^---------------+          |        |
        |   |             | ibn, ibp    | su, sub     | vgnr, vgpr               |        |
        |   |        +----+----+   +----+------------+-+                         |        |
        |   |        |  bias   |-->|     startup       |<------------ vout ------+        |
        |   |        +----+----+   +---------+---------+  isu, bok                        |
        |   |             | ipg              | su                                         |
        |   |        +----+------------------+-+                                          |
        |   |        |  power_good (timer,     |------------------------------------------+-- pg
        |   |        |  latch, buffer)         |                                          |
        |   |        +-------------------------+                                          |
        |   +-----------------------------------------------------------------------------+
       vss                   on_n[1:0] off_n[1:0] on_p[1:0] off_p[1:0] (static)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | input | coil input, 13.56 MHz, 1.2 to 1.6 V peak |
| vout | output | rectified output, up to 3.2 V; supplies the bias, comparators and start-up |
| vss | ground | N1 source, substrate |
| pg | output | power good: falls to vss as soon as su rises, rises to vout once su has stayed low for 20 to 100 us, and sits at vss at power-up. The buffer is sized for 0.5 pF (the gate of a 100 um hv nmos load switch and its wire) |
| on_n1, on_n0, off_n1, off_n0 | static input | turn-on and turn-off offset codes of cmp_n, tied to vout (1) or vss (0) |
| on_p1, on_p0, off_p1, off_p0 | static input | the same for cmp_p |

## Results

The table gives the worst figure of each row over the corners and mismatch samples that the row names, with the range of the figures. Every figure comes from the CI run of commit 5f9eb86: `.ci/run` on a clean clone, which ended in SIGNOFF OPEN for both configurations. The CI run of commit f3959f5, which changed only documents and the reasons of open items, gave the same figures, every one, and ended the same way. The core (N1, P1 and both comparators) is simulated from its extracted layout in every doubler, startup, core and model row, with the series resistance of its three power terminals, computed from the drawn straps and vias at 85 C, in the top cell; wire resistance beyond these three terminals is not extracted. bias, startup and power_good are simulated from their schematics, with estimated wire loads on their internal nodes, since they are not drawn. signoff labels the doubler configuration's figures "schematic" because three of its four cells are, although the core in them is extracted. Corners are tt (1.4 V peak, 27 C), ss_cold (1.2 V, -20 C), ss_hot (1.2 V, 85 C) and ff_hot (1.6 V, 85 C); rows with a supply of their own run at it in every corner. Project rows are the project's own, beside the specification's.

| Row | Condition | Limit | Worst figure, where, and range | Status |
|---|---|---|---|---|
| pce | 1.4 V peak, 1 mA, every corner | at least 65 % | 73.325 % at ff_hot; 4 values from 73.325 to 75.995 | met |
| vout | 1.4 V peak, 1 mA, every corner | at least 0.85 | 0.88277 at ss_hot; 4 values from 0.88277 to 0.91269 | met |
| reverse_charge | 1.2, 1.4 and 1.6 V peak, 1 mA, every corner | at most 5 % | 1.433 % at ss_hot, 1.2 V; 12 values from 0.115 to 1.433 | met |
| startup | 1.2 V peak, 1 nF and 10 kOhm, every corner | at most 10 us | 10.066 us at ss_cold; 4 values from 9.406 to 10.066, 1 outside | open |
| iq | tt | at most 120 uA | 51.351 uA at tt | met |
| model_pce | tt, 1.4 V peak, 1 mA | within 3 points | 1.015 points (model 76.093 %, its own transistor run 75.078 %) | met |
| function_tt | tt, 1.4 V peak, 1 mA | vout_ratio at least 0.85 | 0.91269 at tt | met |
| function | 1.2 and 1.6 V peak, 1 mA, every corner | 0 missed cycles | 0 at all 8 points | met |
| bias_start | every corner | 0.95 to 1.05 | 1 at all 4 corners | met |
| pce_mismatch | tt, 1.4 V, 6 samples | at least 65 % | 74.824 % at sample 3; 6 values from 74.824 to 75.334 | met |
| vout_mismatch | tt, 1.4 V, 6 samples | at least 0.85 | 0.91142 at sample 6; 6 values from 0.91142 to 0.91553 | met |
| reverse_mismatch | tt, 1.4 V, 6 samples | at most 5 % | 0.647 % at sample 6; 6 values from 0.240 to 0.647 | met |
| power_path | drawn core at 85 C, no corner (project row) | at most 0.5 ohm | 0.1104 ohm at N1's vd; vss 0.1028 and vout 0.0725 ohm | met |
| pg_delay | power_good bench, every corner (project row) | 20 to 100 us | 24.331 us at ff_hot; 8 values from 24.331 to 71.451 | met |
| pg_fall | power_good bench, every corner (project row) | at most 20 ns | 6.58 ns at ss_hot; 4 values from 2.04 to 6.58 | met |
| pg_rise | power_good bench, every corner (project row) | at most 20 ns | 3.29 ns at ss_hot; 8 values from 1.43 to 3.29 | met |
| pg_powerup | power_good bench, every corner (project row) | -0.1 to 0.2 V | 0.0051 V at ss_cold; 4 values from 0.0034 to 0.0051 | met |
| pg_short | power_good bench, every corner (project row) | -0.1 to 0.2 V | 0 V at all 4 corners | met |
| pg_iq | power_good bench, every corner (project row) | at most 2 uA | 0.325 uA at tt; 4 values from 0.235 to 0.325 | met |
| function_2ma | 1.2 V peak, 2 mA, every corner (project row) | 0 missed cycles | 0 at all 4 corners | met |
| release_window | levels bench, every corner (project row) | at most 2.366 V | 1.9563 V at ss_cold; 4 values from 1.8040 to 1.9563 | met |
| return_floor | levels bench, every corner (project row) | at least 1.35 V | 1.4497 V at ff_hot; 4 values from 1.4497 to 1.6959 | met |
| return_ceiling | levels bench, every corner (project row) | at most 1.710 V | 1.6959 V at ss_cold; 4 values from 1.4497 to 1.6959 | met |
| core_reverse (core configuration) | core bench (stiff sine), 1 mA, every corner | at most 5 % | 14.589 % at ss_cold; 4 values from 3.178 to 14.589, 3 outside | open |
| pce_stretch (stretch) | tt, 1.4 V peak, 1 mA | at least 78 % | 75.078 % at tt | missed |
| vout_2ma (stretch) | 1.2 V peak, 2 mA, every corner | at least 0.80 | 0.72931 at ss_hot, 0.78909 at ss_cold, 0.82597 at ff_hot, 0.83304 at tt | missed at ss_hot and ss_cold |

No doubler, startup or core figure in this run comes from a window in which the EMF moved, or from an operating point that ngspice found by its transient fallback: the post steps refuse both, and every point of every row gave its figure. PCE at tt, 1.4 V peak and 1 mA is 75.078 % against 76.653 % in the CI run of commit 9d0cdbe, before the power path and the matched comparators. In scratch runs at that point the power path alone, most of it the wire of the gate columns, cost 0.77 point, and the unit-finger mirrors alone, which raised iq from 46.916 to 51.351 uA, cost 0.70 point (doc/layout.rst; doc/failures.rst, Gate wire capacitance and Mirror currents raised by unit fingers).

The return_ceiling bound of 1.710 V was taken from the ripple valley at ss_hot, 1.2 V peak and 2 mA on the layout of commit dcbf417 (1.7603 V). In this run that valley is 1.6858 V, under the bound itself, so the row no longer holds the return level 0.05 V under the valley at every corner by itself; the case is listed in signoff/pending with the reference (doc/levels.rst, Ripple valley).

`make mismatch` (outside CI) ran 30 mismatch samples at tt and at ss_cold, 1.4 V peak and 1 mA, on commit 98c630c (doc/mismatch.rst). At tt all 30 meet every limit (worst reverse charge 0.905 %). At ss_cold 25 gave figures, with reverse charge up to 4.266 %; four windows drifted, and one sample fell out of operation under the bench's leveling, which stands in signoff/pending.

### CI time

| Run | Wall time | CPU time (user time of `time .ci/run`) | Machine |
|---|---|---|---|
| commit dcbf417 | 42.2 minutes | 175.0 minutes | 8 cores, shared with the runs of `make brownout`, `make range`, `make long` and `make startup_long` |
| commit 2f79de4 | 24.2 minutes | 164.0 minutes | 8 cores, shared for its first 19 minutes with the ss_cold run of `make brownout` |
| commit aeb8fa1 | 23.8 minutes | 163.9 minutes | 8 cores, not shared |
| commit eacb119 | 23.7 minutes | 164.4 minutes | 8 cores, not shared |
| commit 9d0cdbe | 25.8 minutes | 175.2 minutes | 8 cores, shared with the block simulations of `make model_sweep` (2 ngspice runs) |
| commit 62fee46 | 24.0 minutes | 162.9 minutes | 8 cores, not shared |
| commit d7f5eb0 | 26.5 minutes | 178.0 minutes | 8 cores, not shared by any run of the project |
| commit 56d03ee | 31.5 minutes | 217.8 minutes | 8 cores, not shared by any run of the project |
| commit 50c0689 | 21.5 minutes | 142.3 minutes | 8 cores, not shared; failed, windows refused for drift |
| commit 83598ce | 19.4 minutes to its failure | not recorded | the CI run on record for that commit; failed, one window refused for drift |
| commit 8e7bba3 | 21.9 minutes | 150.2 minutes | 8 cores, not shared |
| commit 5f9eb86 | 18.9 minutes | 124.0 minutes | 8 cores, not shared |
| commit f3959f5 | 24.5 minutes | 161.6 minutes | 8 cores, not shared; the same work and figures as commit 5f9eb86 |
| commit f9082a7 | 46.2 minutes | 305.3 minutes | 8 cores, not shared; the same work as commit 5f9eb86, whose figures it gave again but for startup, whose four runs timed out at 20 minutes |

The budget is 150 CPU-minutes, with no signoff job over 20 minutes. The run of commit 5f9eb86 took 124.0 CPU-minutes, but the run of commit f3959f5, with the same simulations and the same figures, took 161.6, over the budget, and its run of the doubler configuration took 21.4 minutes of wall time (spec check 1187 s, faults 98 s), over 20. The machine's speed varied by 30 % between the two, as it had by a third between the runs up to commit 56d03ee, so CI does not yet stay reliably inside its budget, and its work needs a further cut of about a fifth. Its work was cut from that of commit 8e7bba3, which was just over the budget, by leveling the doubler for 40 cycles at 1 mA above 1.2 V peak, taking the windows 3 cycles after the freeze and ending the cold start-up run at 11.5 us (doc/failures.rst, Leveling cut on the typed warm starts). In that run the 22 doubler runs took about 67 minutes and the 4 startup runs about 34, by the age of each run folder with 8 runs at a time. In the run of commit 5f9eb86 the run of the doubler configuration took 16.4 minutes of wall time (its spec check 904 s and its faults 79 s), and the longest single simulation, a startup run, 8.3 to 9.0 minutes (10.9 to 11.7 minutes in the run of commit f3959f5). The core configuration took under 2 minutes. The run of commit f9082a7, which changed only documents, ran the same simulations about twice as slowly: 305.3 CPU-minutes, its doubler configuration's spec check 2210 s, each doubler run 6.6 to 8.9 minutes by the age of its folder, and the four startup runs did not finish within their 20-minute time-out, so the startup row gave no figure in that run. Every other row gave the figure of the run of commit 5f9eb86. On such a machine CI's work would have to be cut by half to meet the budget, and no such cut is made. On a 2-core machine CI would take, by estimate, about half its CPU time in wall time: some 62 minutes at the speed of the run of commit 5f9eb86, under the 120 minutes that CI has there, but some 153 minutes at the speed of the run of commit f9082a7, over them.

The core configuration (signoff/core.toml) also passed DRC, LVS and capacitance extraction of the drawn core (area 65054 um2, 2438 fF of wire), and its planted layout fault (foot_via_missing) was caught by LVS. The planted circuit faults bias_no_start, pg_timer_missing and reference_width_slip were caught by their rows. reference_width_slip types the width of cmp_n's reference source as 80 um in place of 8 um, draws the core again from the patched cells, and moves the quiescent current that the model bench and the iq bench print over its limit of 120 uA (139.03 uA in a scratch iq run at tt on the layout before the power path and the matched comparators).

Rows not met, and the parts of the specification not built yet, are listed with their reasons in signoff/pending. The default offset code is 01 on every pin (on_n, off_n, on_p, off_p).

## Set-up and use

Two commands do all the set-up on a fresh machine and run the work:

    make demo    # the doubler bench at the typical corner, 1.4 V peak and 1 mA; prints its figures
    make test    # what CI runs: the measurement tests, then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of open items, signoff/pending. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest from PyPI) and the Debian packages it uses, then calls `make test`.

`make layout` draws the core (N1, P1 and both comparators) with KLayout and the kit's PCells from the sizes in the cells, into build/gds/core.gds. `make test` runs it before sign-off, and `make picture` redraws doc/core_layout.png from it (doc/layout.rst). The doubler and startup benches simulate the core from Magic's extraction of that layout, and bias, startup and power_good from their schematics, since they are not drawn.

For design work, `make doubler`, `make startup`, `make iq`, `make bias` and `make power_good` run one bench at one corner (`CORNER=ss_hot`, and for the doubler `VDD=1.2 ILOAD=0.002`). Runs too long for CI are make targets, and each writes into its own folder under build/:

| Target | Runs | Results |
|---|---|---|
| `make brownout` | the brown-out deck at tt and ss_cold, 1.2 V peak and 1 mA, with the EMF halved for 50 us (build/brownout/) | doc/power_good.rst |
| `make settle` | the doubler bench at tt started 5% low and 5% high | doc/design_review.rst |
| `make long` | the doubler bench at tt, 1.4 V peak and 1 mA over 600 carrier cycles, 580 of them before the window and 550 of those at the frozen EMF, with eight times the patience | doc/design_review.rst |
| `make startup_long` | the startup bench with a 40 us cold run in place of the 11.5 us of CI, long enough for VOUT to settle, so that its post step also checks the end of the run against the final level, with eight times the patience | doc/design_review.rst |
| `make codes` | each neighbour of the default offset codes at tt 1.4 V, ss_hot 1.2 V and ff_hot 1.6 V (build/codes/) | doc/design_review.rst |
| `make consumption` | the current that the IP draws from VOUT, split by part, at tt, 1.4 V peak and 1 mA, on the schematic | doc/consumption.rst |
| `make range` | the doubler bench at 1.2, 1.4 and 1.6 V peak and 0.1, 1 and 2 mA at every corner, 36 runs on the extracted core, `JOBS` at a time (2 by default); kobnfc/range.py writes the table build/range/range.rst | doc/range.rst |
| `make plots` | doc/doubler_range.png (with the model's lines), doc/losses.png, doc/startup.png and doc/switching.png from a range folder, a startup run folder, a doubler run folder and a parameter file of the model (`PLOT_RANGE`, `PLOT_STARTUP`, `PLOT_DOUBLER`, `PLOT_BLOCKS`) | doc/datasheet.rst |
| `make blocks` | the block simulations that give the model its parameters (on-resistance, gate charge, trip levels per code, delay against overdrive, blanking, quiescent current, jitter estimated from .noise) at `CORNER`, with the header and netlist of an iq run (build/blocks/) | doc/blocks.rst |
| `make model_sweep` | the block simulations at every corner (`MODEL_CORNERS`) and the model over 0.1, 1 and 2 mA and 1.2, 1.4 and 1.6 V peak beside the transistor points of `make range` (`MODEL_RANGE`), and the model's t90 beside the start-up bench (`MODEL_STARTUP`) (build/model_sweep/) | doc/model_range.rst |
| `make mismatch` | the doubler bench at tt and ss_cold, 1.4 V peak and 1 mA, on the extracted core, a nominal run and 30 mismatch samples at each (`MISMATCH_CORNERS`, `MISMATCH_SAMPLES`), `JOBS` at a time; kobnfc/mismatch.py writes the table build/mismatch/mismatch.rst with each sample's figures and turn-off timing, their mean, sigma and worst | doc/mismatch.rst |
| `make crossings` | the bias, iq, levels and power_good benches (`CROSSING_BENCHES`) and the core bench at ss_cold and at three corners that the specification does not name, all at 1.2 V peak: ff_hot_low (ff, 85 C, passives bcs), ff_wcs (ff, 85 C, passives wcs) and ss_bcs (ss, -20 C, passives bcs), from signoff/crossings.corners | doc/crossings.rst |

`RANGE_CORNERS`, `RANGE_VDD` and `RANGE_ILOAD` narrow `make range`, and `CROSSING_CORNERS` narrows `make crossings`.

`make levels` runs the levels bench at one corner: the bias and start-up blocks alone, with VOUT ramped slowly up and down, printing the release and return levels. Two targets outside CI give the figures that the level windows in doc/levels.rst are derived from, each at the four corners: `make passive` (the startup bench with `passive=1`, which holds su high through a 60 us cold run and prints the plateau passive_v) and `make held` (the core bench with `held=1`, which feeds VOUT from a stiff source at `held_v` through 10 ohm with su held low, at each level of `HELD_LEVELS`). The doubler and startup benches share the coil, its tuning, the VIN ammeter, the peak tracker and the leveling loop in benches/tank.inc.

Each doubler run starts at a rising zero crossing of VIN from the settled state of its corner, input peak and load (VOUT, VD, the coil current, the EMF and its phase), levels the VIN peak for 40 carrier cycles at 1 mA (50 at 1.2 V peak and 1 mA, 60 at 2 mA), freezes the EMF, and takes its 20-cycle window 3 cycles later. The startup bench levels its warm run the same way for 60 cycles, takes the final level from a 10-cycle window 3 cycles after the freeze, and then runs 11.5 us from 0 V at that EMF. The warm starts are typed per corner from settled runs and must be typed again after a change of the cells (doc/failures.rst, Warm start typed on the former cells). The post steps print no figure for a window in which the EMF amplitude moved by more than 0.05 %, and none for a run whose ngspice log shows that the operating point came from the transient fallback; a missing or unreadable log is an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: kobnfc_doubler (top), core, cmp_n, cmp_p, bias, startup, power_good |
| benches/ | ngspice testbenches: doubler, startup, core, iq, bias, levels, power_good, brownout, and the tank that doubler, startup and brownout share (tank.inc) |
| kobnfc/ | measurement code (PCE, charges, windows, settle test, t90, power-good delay, release and return levels), the post-processing of the benches, the consumption split, the range table, the plots, the model of the doubler (model.py), its block simulations (blocks.py) and the model bench (model_bench.py) |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked copies of the specification's limits, the open items, and the corners of `make crossings` |
| layout/ | the KLayout script that draws the core, and the one that draws its picture |
| doc/ | [datasheet](doc/datasheet.rst), the model (doc/model.rst) and its block simulations (doc/blocks.rst), design review, design failures, core layout, mismatch (doc/mismatch.rst), internal consumption, doubler over its range, power good |
