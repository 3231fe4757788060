Core layout
===========

The drawn core holds N1, P1 with its well switch, the start-up gate hold and both comparators. It is written by layout/core.py, a KLayout script that places the kit's PCells (library SG13_dev: nmosHV, pmosHV, rppd, cmim) and draws the wiring between them. The script reads every device and its W, L and ng (w and l for rppd and cap_cmim) from cells/core.spice, cells/cmp_n.spice and cells/cmp_p.spice each time it runs, so a resized, added or removed device needs no edit of the script. The top cell is core, and its ports are labelled on Metal3 in the port order of the subcircuit core.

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

N1 (40 fingers of 10 um, L 0.6 um) and P1 (80 fingers of 10 um, L 0.5 um) are each one PCell with combs drawn over it. Drains leave on one side and sources on the other, each stripe on Metal1, Metal2 and Metal3 in parallel with Via1 and Via2 along it, into a bus on Metal2, Metal3 and Metal4. The gate bar and its Metal1 strap lie on the drain side, where the drain stripes cross them on Metal2 and Metal3 only. P1 is drawn mirrored above N1, so their drain buses face each other across one channel and are joined by a strap on Metal4. The widths are set from a peak current of 40 mA through each switch (2 mA load, ff_hot) and the limits of the SG13G2 Process Specification, section 2.15.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Conductor
     - Peak current
     - Drawn
     - Limit and capacity
   * - N1 stripe (two fingers)
     - 2 mA
     - Metal1 0.3 um, Metal2 and Metal3 0.5 um
     - 0.36 mA on Metal1 up to 0.36 um wide, 2 mA/um on Metal2 and Metal3: 2.36 mA
   * - P1 stripe (two fingers)
     - 1 mA
     - as N1
     - 2.36 mA
   * - stripe vias
     - 2 mA
     - 23 Via1 and 23 Via2
     - 0.4 mA each: 9.2 mA
   * - bus (drain or source)
     - 40 mA
     - 7 um on Metal2, Metal3 and Metal4
     - 2 mA/um on each: 42 mA

The script checks these figures each time it runs and stops if a stripe cannot carry its share at the drawn pitch.

Wells and guard rings
---------------------

N1 is ringed by a substrate tie on vss and, outside it, an n-well ring on vout, which collects the electrons that N1's drain injects while it is forward biased in start-up. The rings lie between N1 and everything above it. Stubs that leave N1 upward cross the rings on Metal1 through gaps in the rings' metal, with the diffusion left whole, and the vss stub leaves downward on Metal3. P1, xpwd and xpwo share one n-well on nw, tied by a strip along P1's source side and by the taps of the row.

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

The full sweep has not been run on this drawing. ``make mismatch MISMATCH_CORNERS=tt MISMATCH_SAMPLES=2`` ran the nominal point and samples 1 and 2 at tt in 13.5 minutes of CPU time (2 at a time), and its nominal run gave the figures of the doubler run above.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 17 17

   * - Sample
     - vout_ratio
     - pce_pct (%)
     - reverse_pct (%)
     - N1 off late (ns)
     - P1 off late (ns)
   * - nominal
     - 0.91596
     - 75.951
     - 0.258
     - 0.346
     - 0.334
   * - 1
     - 0.91582
     - 75.902
     - 0.192
     - 0.277
     - 0.276
   * - 2
     - 0.92050
     - 75.390
     - 0.438
     - 0.457
     - 0.227

Figures
-------

Every figure below comes from the layout drawn by layout/core.py as of commit c0cd49c on branch layout, by the run named.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - DRC errors (kit's KLayout deck)
     - 0
     - ``signoff run signoff/core.toml --only drc,lvs,pex``
   * - LVS
     - 134 devices and 17 ports match
     - same run
   * - core.area_um2 (bounding box)
     - 62915 um2 (133.4 x 471.5 um)
     - same run
   * - core.wiring_fF
     - 2022.4 fF
     - same run
   * - N1 with its rings
     - 51.3 x 35.2 um (1809 um2)
     - geometry of the GDS
   * - P1 with its well and buses
     - 75.7 x 28.4 um (2150 um2)
     - geometry of the GDS

Most of the height goes to channels and to the straight rppd. The comparators' own nets carry 2 to 29 fF of wire each (trip is the largest), and the gates gn and gp 175 fF and 221 fF in all.

The extracted core is simulated within the doubler with bias and startup as schematics. Its netlist holds each finger as a device of its own, and a doubler run takes 2.5 times as long as with the schematic. The runs below are at tt, 1.4 V peak and 1 mA, on the doubler bench (``signoff sim signoff/kobnfc_doubler.toml doubler --corner tt --at vdd=1.4 --at iload=0.001 --samples 0``) and on the core bench (``signoff sim signoff/core.toml core --corner tt``). The schematic runs add ``--schematic`` and use the cells without their wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 14 14 18

   * - Bench, core netlist
     - vout_ratio
     - pce_pct
     - reverse_pct
     - qn_pc
     - run time
   * - doubler, extracted
     - 0.93579
     - 75.572
     - 1.981
     - 94.2
     - 7 min 51 s
   * - doubler, schematic
     - 0.92866
     - 75.909
     - 1.307
     - 93.68
     - 3 min 10 s
   * - core, extracted
     - 0.8867
     - 72.736
     - 24.613
     - 121.06
     - 4 min 3 s
   * - core, schematic
     - 0.90139
     - 74.13
     - 14.682
     - 108.17
     - 1 min 56 s

The comparators were designed with no wire load on their inner nodes, and the drawn wiring slows them. On the stiff source of the core bench this raises the reverse charge from 14.7 to 24.6% of the forward charge. On the coil of the doubler bench it moves the figures by less than a point.

Rebuilding
----------

``make layout`` writes build/gds/core.gds, and ``make signoff`` runs it first. ``signoff extract signoff/core.toml core`` matches the layout with the schematic in seconds and writes build/extracted/core.spice. ``signoff run signoff/core.toml --only drc,lvs,pex`` runs the drawn checks. The planted fault foot_via_missing in signoff/core.toml leaves out the Via1 of one comparator net and must fail LVS.
