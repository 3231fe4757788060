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
