Core layout
===========

The drawn core holds N1, P1 with its well switch, the start-up gate hold and both comparators. It is written by layout/core.py, a KLayout script that places the kit's PCells (library SG13_dev: nmosHV, pmosHV, rppd, cmim) and draws the wiring between them. The script reads every device and its W, L and ng (w and l for rppd and cap_cmim) from cells/core.spice, cells/cmp_n.spice and cells/cmp_p.spice each time it runs, so a resized, added or removed device needs no edit of the script. The top cell is core. The pins of vd, vss and vout are 7 um squares on TopMetal1 over the pass devices' straps, and the other ports are labelled on Metal3, all in the port order of the subcircuit core.

.. image:: core_layout.png
   :width: 30%

The picture is written by layout/picture.py (``make picture``) from the GDS of the working tree.

Floorplan
---------

Devices stand in rows, from the bottom up. Each row holds one kind of device (HV NMOS, HV PMOS, rppd or cap_cmim), and a channel of wiring lies between every two rows. A table at the top of the script names the rows by block and instance. A kind named in the table stands for the rest of the block's devices of that kind, which are packed into rows of at most 60 um (110 um in the core's own block), and devices of a kind that the table does not expect get rows of their own at the top. Every device of the netlist is therefore placed.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Rows, from the bottom
     - Purpose
   * - core
     - N1; P1 with xpwd and xpwo; xchn and xchp; xrgn and xrgp; the rest
     - pass devices first, then the gate hold
   * - cmp_n, cmp_p
     - xfoot2, xfoot1 and xfoot0, one row each; input pair with the foot switches; load and offset-2 sources; decision chain and delays (one row for each kind); the other rppd; predrivers and output stage (one row for each kind); the rest
     - the sense node and the decision chain sit in neighbouring rows

The input and reference devices of each comparator are split into single fingers and interleaved (``xinput~xreference`` in the table), and the three offset-1 segments lie side by side in rows of their own. Resistors lie along their rows, so both ends of each reach the channel above it. PMOS rows sit in an n-well on the bulk net of their devices, and every MOS row is covered by ThickGateOx that extends 1 um past the row. Substrate or well ties stand at the start and end of each MOS row and about every 12 um along it, well within the 20 um of rules LU.a and LU.b.

Tracks and trunks
-----------------

Each net in a channel has its own straight track. Source and drain stubs go up from the devices on Metal1, and gate stubs go down on Metal3 from a gate bar of poly with a Metal1 strap, so the two kinds of stub never meet. Within a channel, nets reached from below lie low and nets reached from above lie high. A net that uses more than one channel gets a vertical trunk on Metal3. A comparator's own nets have their trunks among the comparator's devices, at the free x nearest the middle of their stubs, clear of every gate stack. The core's own nets have a column beside the core's rows, and the ports and the nets that blocks share have a column outside everything.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Wire
     - Layer
     - Width (um)
     - Pitch (um)
   * - track
     - Metal2
     - 0.3
     - 1.0
   * - stub going up
     - Metal1
     - 0.28
     - device
   * - stub going down
     - Metal3
     - 0.3
     - device
   * - trunk
     - Metal3
     - 0.3
     - 1.0
   * - trunk of vss, vout, vd
     - Metal3
     - 1.0
     - 1.7

Pass devices
------------

N1 (32 fingers of 7.5 um, L 0.6 um) and P1 (48 fingers of 10 um, L 0.5 um) are each one PCell with combs drawn over it. Drains leave on one side and sources on the other. Each stripe runs on Metal2, Metal3 and Metal4 in parallel, with Via1 to Via3 along it, into a bus on Metal2 to Metal4, and each bus carries a strap on Metal5 and TopMetal1 with Via2, Via3, Via4 and TopVia1 arrays over its whole area. The gate bar and its Metal1 strap lie on the drain side, where the drain stripes cross them on Metal2 to Metal4 only. P1 is drawn mirrored above N1, so their drain buses face each other across one channel and are joined there by a plate on Metal4, Metal5 and TopMetal1.

The widths are set from a peak current of 40 mA through each switch (2 mA load, ff_hot) and the limits of the SG13G2 Process Specification, section 2.15 (11 years at 105 C).

.. list-table::
   :header-rows: 1
   :widths: 22 14 28 36

   * - Conductor
     - Peak current
     - Drawn
     - Limit and capacity
   * - N1 stripe (two fingers)
     - 2.5 mA
     - Metal2 to Metal4, 0.71 um
     - 2 mA/um on each: 4.3 mA
   * - P1 stripe (two fingers)
     - 1.7 mA
     - Metal2 to Metal4, 0.5 um
     - 3.0 mA
   * - stripe vias
     - 2.5 mA
     - 17 Via1, Via2 and Via3 (N1), 23 (P1)
     - 0.4 mA each: 6.8 mA
   * - bus (drain or source)
     - 40 mA
     - 7 um on Metal2 to Metal4
     - 2 mA/um on each: 42 mA
   * - bus vias (N1)
     - 40 mA
     - 938 Via2, Via3 and Via4, 259 TopVia1
     - 0.4 mA and 1.4 mA each
   * - strap
     - 40 mA
     - 7 um on Metal5 and TopMetal1
     - 2 and 15 mA/um

Metal1 stops at the diffusion, and a stripe's current crowds where it turns into the bus, so the stripes are drawn 1.7 times as wide as their share needs. The script checks these figures each time it runs and stops if a stripe cannot carry its share at the drawn pitch or a bus's vias carry less than the peak.

Power path
----------

Current enters each switch terminal at its diffusion contacts and leaves at the terminal's pin on the TopMetal1 strap of the same comb. vss and vout have their pins at the middle of N1's and P1's source straps, and vd at the middle of the plate between the two drain buses.

The rest of the core reaches the switch terminals through the drain and source stubs of the combs, which join the Metal3 trunks of vd, vss and vout as before. These stubs carry no switch current, so each comparator senses vd and its rail (cmp_n vss, cmp_p vout) at the switch's own terminals, outside the straps' resistance. The top cell kobnfc_doubler places the computed resistances between its pins and the core's ports, with the comparators on the core's side.

The gates and the drivers' supplies carry up to 5 mA peaks, so they have wiring of their own on the upper metals, in parallel with the signal tracks:

- Each comb's gate strap is fed at every source stripe by a via stack up to a Metal5 bar that lies between the diffusion and the drain bus. The bar keeps 0.6 um from the bus (rule M5.f), which sets the gap under the drain bus at 3.8 um. The comb's gate stub to its signal track lies in parallel with the bar and carries a share of the gate current, so it is 0.6 um wide.
- The output stages of both comparators (xout_p and xout_n) carry Metal2 to Metal4 along their stripes and two Metal5 bars over them, drains over the upper 60 % of the fingers and sources over the lower part. Metal4 runs on into the channels above and below, where more Via4 reach the bars, since the 4.5 um fingers of cmp_n's xout_n leave too little length for them.
- Metal5 links join these bars, N1's source strap and P1's source strap to four TopMetal1 columns (vout, gp, gn, vss from the left, 2.5 um wide and 4 um apart) beside the hold capacitors. The net whose lowest link is highest takes the leftmost column, so the links at the combs never pass under another column. The gates' links are 3.4 um wide, narrower than the drivers' bars, since every fF on a gate is charged each cycle.

kobnfc/power_path.py computes each path from the GDS. It takes the net's shapes on Metal1 to TopMetal2 and their vias, meshes them in cells of at most 0.5 um, and solves the resistor network with the sheet and via resistances of the SG13G2 Process Specification (sections 2.13 and 2.14) raised by 25 % for 85 C. The metals' coefficients (3500 to 3800 ppm/K) give 20 to 22 % over 58 K, and the document gives none for the vias. Current enters at the net's contacts in the path's source boxes in equal shares and leaves at the pin, or for a gate at the switch's gate contacts. The resistance is the dissipated power over the square of the current. The current per um of width in each cell, the current in each via and the current in each contact are held against the limits of section 2.15, at 40 mA for a switch terminal and 5 mA for a gate or a driver's supply. layout/core.py writes the ends of each path beside the GDS (build/gds/core.paths.json). The project row power_path in signoff/kobnfc_doubler.toml holds the largest terminal resistance to at most 0.5 ohm.

The figures below are from ``python3 -m kobnfc.power_path build/gds/core.gds`` on the layout of this script, and on the layout of commit 8566283 (before), whose pins were labels at the top ends of the Metal3 trunks. Both are computed from the drawn layout, not simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Path
     - Before (ohm)
     - After (ohm)
     - Before, worst current over limit
     - After, worst current over limit
   * - vss, N1 source to pin
     - 104.27
     - 0.1028
     - 100 (Via2)
     - 0.92 (Metal2)
   * - vd, N1 drain to pin
     - 78.52
     - 0.1104
     - 100 (Via2)
     - 0.95 (Metal2)
   * - vd, P1 drain to pin
     - 78.42
     - 0.0803
     - 100 (Via2)
     - 0.77 (Metal2)
   * - vout, P1 source to pin
     - 103.85
     - 0.0725
     - 143 (Metal1)
     - 0.74 (Metal2)
   * - gn, cmp_n xout_p and xout_n to N1's gate
     - 236.1 and 229.3
     - 13.63 and 14.55
     - 17.9 (Metal1)
     - 0.96 (Via2)
   * - gp, cmp_p xout_p and xout_n to P1's gate
     - 301.5 and 295.1
     - 12.75 and 13.63
     - 15.6 (Metal1)
     - 0.88 (Metal5)
   * - cmp_n supply, xout_p to vout pin and xout_n to vss pin
     - 68.5 and 69.0
     - 6.28 and 9.35
     - 12.5 (Via2)
     - 0.98 (Metal4)
   * - cmp_p supply, xout_p to vout pin and xout_n to vss pin
     - 50.5 and 50.9
     - 7.46 and 10.41
     - 12.5 (Via2)
     - 0.97 (Via2)

The worst figures of the terminals are at the ends of N1's stripes, and those of the gates and supplies on the output stages' stripes and bars, and on the single Via2 where a driver's signal track meets its trunk, in parallel with its column. The margins are small, up to 0.98 of the limit, and they are held at the peak current. The rms current of a switch at 1.2 V peak, 2 mA and ff_hot is 5.19 mA for N1 and 5.14 mA for P1 (``python3 -m kobnfc.power_path --rms`` on the doubler.txt of the extracted doubler run below, over its last 20 carrier cycles, while each gate is on), at which the terminals stay under 0.13 of their limits. The largest pin current of that run is 17.7 mA, under the 40 mA that the layout is sized for.

Wire resistance beyond these terminals is not extracted. The top cell carries the three terminal resistances as plain resistors (rvd, rvss and rvout), while the gate and supply paths, the signal wires and the comparators' own nets are simulated with their capacitance only.

Wells and guard rings
---------------------

N1 is ringed by a substrate tie on vss and, outside it, an n-well ring on vout, which collects the electrons that N1's drain injects while it is forward biased in start-up. The rings lie between N1 and everything above it. Stubs that leave N1 upward cross the rings on Metal1 through gaps in the rings' metal, with the diffusion left whole, and the vss stub leaves downward on Metal3. P1, xpwd and xpwo share one n-well on nw, tied by a strip along P1's source side and by the taps of the row. nw is a port of core, so that the top cell can load it with the well's junction, which Magic does not extract. kobnfc.power_path (nw_junction_pf) takes the drawn n-well on nw (1957 um2 and 185 um of perimeter) at the kit's zero-bias figures for the outer junction of its isolation box (70.1 aF/um2, 471 aF/um and 5.6 fF of corners), the nearest junction that the kit models for an n-well over the substrate, which gives 0.230 pF.

Matching
--------

Each comparator has two matched groups: its input and reference devices, and the mirrors that copy its bias diode into the reference, load and Offset-2 currents. Within a group every finger has one width and one length, so the cells set each ratio by a finger count, and ng is that count. A group is written in the row table as its devices joined by ``~``, the first innermost. The script splits each device's fingers into two equal halves and places them at equal distances on either side of the middle of the group, and the one device with an odd count puts its last finger in the middle. Every device of a group therefore has its centroid at the same point, and a linear gradient along the row moves all of them alike. Neighbouring fingers of one device are drawn as one PCell. The script stops if a group holds two odd counts, since those devices cannot share a centroid.

A dummy finger stands at each end of every group. It is a copy of the outermost finger with its gate, source and drain on its body's rail (vss for HV NMOS, vout for HV PMOS). LVS drops these shorted devices, and the extracted netlist keeps them with all four terminals on one net.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Group
     - Unit finger (W x L)
     - Fingers from one end, between two dummies
   * - cmp_n input and reference
     - HV NMOS 2 x 0.6 um
     - xinput 1, xreference 1, xinput 1
   * - cmp_p input and reference
     - HV PMOS 2 x 0.5 um
     - xreference 1, xinput 4, xreference 1
   * - cmp_n mirrors of ib
     - HV PMOS 1 x 0.5 um
     - xreference_source 4, xcut1 2, xcut 7, xload 8, xcut0 1, xdiode 1, and the same in reverse order
   * - cmp_p mirrors of bias_n
     - HV NMOS 0.5 x 0.6 um
     - xreference_sink 4, xcut1 2, xcut 7, xload 8, xcut0 1, xbias 1, and the same in reverse order

Once a comparator is armed, xcut_arm joins the Offset-2 mirrors to the sense node, so their drain wire loads the turn-off decision. The mirrors that join sense at the default code (xcut0, xload and xcut) therefore lie innermost, and the reference mirror, whose drain is the common gate, lies outermost. Single fingers spread evenly along the row carried about twice that wire and doubled the reverse charge on the core bench (doc/failures.rst, Armed sense node loaded by interleaved mirrors). The hold-off mirror xstarve, and in cmp_p the PMOS pair xdiode and xbias_source, have fingers of the diode's width but stand in the decision chain's PMOS row, since a second odd count in a group would leave no common centroid. The three Offset-1 segments lie side by side in rows of their own.

The figures below compare the drawing of commit 8566283 with the matched one. The first three come from ``signoff run signoff/core.toml --only drc,lvs,pex`` and from build/extracted/core.spice of ``signoff extract signoff/core.toml core``, where the wire of a net is the sum of the extracted capacitors on it. Both drawings pass DRC with no error, and LVS matches 134 devices and 17 ports.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Commit 8566283
     - Matched
   * - HV MOS devices in the extracted netlist
     - 233
     - 315
   * - core.area_um2
     - 63249
     - 63876
   * - core.wiring_fF
     - 1809.0
     - 1957.6
   * - wire on the armed sense node (sense, cut and cut0), cmp_n
     - 34.3 fF
     - 55.1 fF
   * - the same, cmp_p
     - 29.7 fF
     - 60.6 fF

The runs below are of the extracted core, each one bench at one corner, for example ``signoff sim signoff/kobnfc_doubler.toml doubler --corner tt --at vdd=1.4 --at iload=0.001 --samples 0``, ``signoff sim signoff/core.toml core --corner tt --at iload=0.001 --samples 0`` and ``signoff sim signoff/kobnfc_doubler.toml iq --corner tt``. The run time is the user time of the run on the shared 8-core machine, where the same work has varied by about a fifth.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench and point
     - Commit 8566283
     - Matched
   * - doubler, tt, 1.4 V, 1 mA
     - vout_ratio 0.91162, pce_pct 76.653, reverse_pct 0.500, 0 missed cycles, 4 min 6 s
     - vout_ratio 0.91596, pce_pct 75.951, reverse_pct 0.258, 0 missed cycles, 4 min 45 s
   * - doubler, ss_cold, 1.2 V, 1 mA
     - vout_ratio 0.87315, pce_pct 77.942, reverse_pct 2.013, 0 missed cycles, 3 min 45 s
     - vout_ratio 0.88865, pce_pct 77.394, reverse_pct 0.872, 0 missed cycles, 4 min 50 s
   * - doubler, ff_hot, 1.4 V, 1 mA
     - vout_ratio 0.90071, pce_pct 74.809, reverse_pct 0.100, 0 missed cycles, 3 min 43 s
     - vout_ratio 0.89271, pce_pct 74.150, reverse_pct 0.119, 0 missed cycles, 4 min 43 s
   * - core, tt, 1 mA
     - reverse_pct 6.032, 1 min 45 s
     - reverse_pct 6.982, 2 min 7 s
   * - iq, tt
     - iq_ua 46.916, 54 s
     - iq_ua 51.351, 1 min 18 s

The PCE falls by 0.5 to 0.7 points and iq rises by 4.4 uA because the unit fingers raise the real mirror currents (doc/failures.rst, Mirror currents raised by unit fingers). The runs took 16 to 44 % longer, mostly because the mirrors went from 18 to 90 extracted devices.

Mismatch runs
~~~~~~~~~~~~~

``make mismatch`` runs the doubler bench with 30 mismatch samples at tt and at ss_cold, 1.4 V peak and 1 mA, on the extracted core. signoff sim draws sample k with seed k from the kit's mismatch models, so every run gives the same samples and a run with fewer samples (``MISMATCH_SAMPLES``) repeats the first of them. kobnfc/mismatch.py writes build/mismatch/mismatch.rst, with each sample's vout_ratio, pce_pct and reverse_pct as the post step printed them, and the turn-off timing of N1 and P1 from the bench's waveform. The timing is the time from the reversal of a switch's current to the end of its conduction window (the gate 0.4 V from its off rail, the window of the reverse charge), averaged over the window's cycles, so a late switch gives a positive figure. The table adds the mean, sigma, three sigma and the worst sample of each column. A sample whose window the post step refused is listed with its reason and left out of the statistics.

The full sweep of 30 samples at tt and at ss_cold, on the merged layout, is recorded in doc/mismatch.rst.

Figures
-------

The table gives the merged layout of the power path and the matched comparators, from the layout checks of the core configuration in the CI run of commit 5f9eb86, and, for comparison, the layout of commit 8566283, before both, drawn and run the same way. The figures after the table compare the power path alone with the layout before it.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - DRC errors (kit's KLayout deck)
     - 0
     - CI run of commit 5f9eb86
   * - LVS
     - 134 devices and 18 ports match
     - same run
   * - core.area_um2 (bounding box)
     - 65054 um2 (134.4 x 483.9 um); 64422 um2 with the power path alone; 63249 um2 before
     - same run; ``signoff run signoff/core.toml --only drc,lvs,pex`` on the power path alone and before
   * - core.wiring_fF
     - 2438.3 fF; 2287.4 fF with the power path alone; 1809.0 fF before
     - same runs
   * - N1 with its rings
     - 43.5 x 35.3 um (1537 um2)
     - geometry of the GDS
   * - P1 with its well and buses
     - 47.5 x 31.0 um (1474 um2)
     - geometry of the GDS

Most of the height goes to channels and to the straight rppd. In Magic's extraction the gates gn and gp carry 267 fF and 324 fF of wire, against 150 fF and 176 fF before, most of the increase in their TopMetal1 columns and Metal5 links. The extracted netlist has 976 elements against 965 before, so the straps add almost no nodes.

The extracted core is simulated within the doubler with bias and startup as schematics, and the top cell carries the computed terminal resistances and the well's junction. The runs below are ``signoff sim signoff/kobnfc_doubler.toml doubler --corner tt --at vdd=1.4 --at iload=0.001 --samples 0 --out build/doubler_tt``, the same at ``--corner ff_hot --at vdd=1.2 --at iload=0.002``, and ``signoff sim signoff/core.toml core --corner tt --at iload=0.001 --samples 0``. CPU time is the user time of ``time`` on each run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Run, layout
     - vout_ratio
     - pce_pct
     - reverse_pct
     - missed_cycles
     - CPU time
   * - doubler tt, 1.4 V, 1 mA, before
     - 0.91162
     - 76.653
     - 0.5
     - 0
     - 3 min 45 s
   * - doubler tt, 1.4 V, 1 mA, after
     - 0.90901
     - 75.879
     - 0.531
     - 0
     - 3 min 17 s
   * - doubler ff_hot, 1.2 V, 2 mA, before
     - 0.83018
     - 77.268
     - 0.138
     - 0
     - 4 min 21 s
   * - doubler ff_hot, 1.2 V, 2 mA, after
     - 0.82699
     - 76.632
     - 0.149
     - 0
     - 3 min 53 s
   * - core tt, 1 mA, before
     - 0.88228
     - 75.886
     - 6.032
     - 0
     - 1 min 57 s
   * - core tt, 1 mA, after
     - 0.87896
     - 75.063
     - 6.294
     - 0
     - 1 min 38 s

The terminal resistances and the well's junction cost little. With the straps alone, before the gate wiring, the tt run gave 0.90903, 76.539 % and 0.524 % (scratch run). The rest of the loss in PCE, 0.66 point at tt, is the gates' wire capacitance, charged every cycle (doc/failures.rst, Gate wire capacitance). The core bench's reverse charge rises from 6.032 to 6.294 % at tt, and its row core_reverse stays open (signoff/pending). The before figures at tt equal those of the CI run of commit 9d0cdbe. The CPU time of the runs does not grow, and differs between runs by about as much as the machine's speed does. On this layout a doubler run at ss_cold, 1.2 V and 1 mA gave 0.86594, 77.035 % and 2.318 % with no missed cycle (3 min 7 s), and a startup run at tt gave t90_us 9.699 (12 min 3 s). Neither was run on the layout before.

Rebuilding
----------

``make layout`` writes build/gds/core.gds and the ends of its power paths (build/gds/core.paths.json), and ``make signoff`` runs it first. ``python3 -m kobnfc.power_path build/gds/core.gds`` prints the power path's figures and writes build/power_path/report.txt. ``signoff extract signoff/core.toml core`` matches the layout with the schematic in seconds and writes build/extracted/core.spice. ``signoff run signoff/core.toml --only drc,lvs,pex`` runs the drawn checks. The planted fault foot_via_missing in signoff/core.toml leaves out the Via1 of one comparator net and must fail LVS, which ``signoff run signoff/core.toml --only faults`` shows.
