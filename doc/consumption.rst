Internal consumption
====================

The IP draws its own supply from VOUT, and every microampere it takes there is lost from the load. The consumption bench measures that current on the doubler bench in its periodic state and splits it into the parts of the circuit that draw it. It runs at tt, 1.4 V peak and 1 mA (``make consumption``) on the schematic, because extraction renumbers the devices and the bench reads them by their instance names.

Measurement
-----------

VOUT and the nets fed only from it form the supply region: the comparators' ``rail`` and, in cmp_p, the offset-1 foot (``foot``, ``foot_a``, ``foot_b``). Every transistor with one channel end in that region and the other outside it carries part of the consumption, and together they carry all of it. The devices inside the region (``xrail``, the foot resistors and their code switches) are not read. A resistor that leaves the region stops the bench, since the kit's rppd gives no current vector.

The channel current of each such device is read from its PSP vector (for example ``@n.xdut.xcore.xcmpn.xout_p.nsg13_hv_pmos[ids]``). Note that ``ids`` is the magnitude of the channel current and keeps its sign when the device runs with drain and source swapped, so the bench also saves the voltages of both channel ends and counts the current as flowing from the higher to the lower. The currents are averaged over the 20 whole carrier cycles of the doubler bench's window. Over whole cycles of a periodic state every capacitive current averages to zero, so the sum of the channel currents is the whole DC current drawn from VOUT, less gate and junction leakage. The figures are printed only when the doubler's own checks find the window steady (su low, vin peak within 0.5%, vout drift under 0.05%).

The current that an output stage's pull-up (``xout_p``) passes on through its pull-down (``xout_n``) at the same instant is counted as crowbar current. The rest of the pull-up's current charges the gate net, which is the gate of N1 or P1 with the driver's own drain capacitance and the wire.

P1 carries the output current and is read for a balance only: the mean current that P1 delivers into VOUT, less the load current and the total consumption, should be close to zero. What remains is the charge that cout takes as vout drifts, and leakage.

Parts
-----

The table of name patterns is ``PARTS`` in kobnfc/consumption.py. A device that leaves the supply region and matches no pattern stops the bench, so a new device must be given a part before the bench will run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Figure
     - Cell
     - Devices
   * - gate_n1_ua
     - cmp_n
     - ``xout_p``, less its crowbar current
   * - gate_p1_ua
     - cmp_p
     - ``xout_p``, less its crowbar current
   * - drivers_ua
     - cmp_n, cmp_p
     - crowbar current of ``xout_p`` through ``xout_n``
   * - predrivers_ua
     - cmp_n, cmp_p
     - ``xpull_up_p*``, ``xpull_down_p*``
   * - decision_ua
     - cmp_n, cmp_p
     - ``xfirst_p``, ``xsecond_p``, ``xtrip_p``
   * - blanking_ua
     - cmp_n, cmp_p
     - ``xramp_p``, ``xblank_p``, ``xstarve``, ``xrelease_p``, ``xarm_on_p``, ``xarm_off_p``, ``xshort_p``, ``xhold_p*``
   * - mirrors_ua
     - cmp_n, cmp_p
     - ``xdiode``, ``xbias_source``, ``xreference*``, ``xload``, ``xcut*``, ``xidle``, ``xcommon_off``, ``xhold``, code inverters ``xon*_p`` and ``xoff*_p``
   * - bias_ua
     - bias
     - every device
   * - startup_ua
     - startup, core
     - every device of startup, and ``xshp`` of the gate hold
   * - power_good_ua
     - power_good
     - every device
   * - well_ua
     - core
     - ``xpwo``
   * - total_ua
     -
     - sum of the parts above
   * - balance_ua
     - core
     - current delivered by ``xp1``, less iload and total_ua

Bench
-----

The deck is the doubler deck, rewritten into build/consumption/doubler.sp by ``python3 -m kobnfc.consumption deck``. The rewrite adds a ``.save`` line for each channel current and channel-end voltage, and a second ``wrdata`` line beside the one that writes doubler.txt. The configuration build/consumption.toml is signoff/kobnfc_doubler.toml with the rewritten deck as the bench ``consumption``, whose post step prints the doubler's figures and then the parts. Both files are made by the Makefile, so the bench follows any change of the doubler deck or the cells. The rewrite fails unless the deck instantiates the IP as ``xdut`` and writes doubler.txt exactly once.

Results
-------

Every run is ``make consumption`` at tt, 1.4 V peak, 1 mA, on the schematic. The first two used the bench of commit 261045e, the first on a scratch copy of that commit with the cells of commit 86443fc, the design before the consumption was cut, and the second on the cells of commit 05fc425. The third ran at commit 2748596, on the cells that CI signs off, with the power-good block, the comparators' faster arming path and the shared tank bench. Figures are in uA.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Figure
     - Cells of 86443fc
     - Cells of 05fc425
     - Cells of 2748596
     - Change, 86443fc to 2748596
   * - gate_n1_ua
     - 47.57
     - 30.03
     - 29.30
     - -18.27
   * - gate_p1_ua
     - 74.59
     - 45.08
     - 44.27
     - -30.32
   * - drivers_ua
     - 18.15
     - 5.46
     - 5.32
     - -12.83
   * - predrivers_ua
     - 20.23
     - 12.73
     - 12.54
     - -7.69
   * - decision_ua
     - 12.74
     - 11.64
     - 12.63
     - -0.11
   * - blanking_ua
     - 32.79
     - 15.73
     - 15.74
     - -17.05
   * - mirrors_ua
     - 44.34
     - 43.94
     - 44.42
     - +0.08
   * - bias_ua
     - 3.88
     - 3.86
     - 3.85
     - -0.03
   * - startup_ua
     - 3.72
     - 3.58
     - 6.65
     - +2.93
   * - power_good_ua
     - none
     - none
     - 0.21
     -
   * - well_ua
     - 0.00
     - 0.00
     - 0.01
     - +0.01
   * - total_ua
     - 258.01
     - 172.05
     - 174.94
     - -83.07
   * - balance_ua
     - -0.24
     - 0.11
     - 0.49
     - 
   * - vout_ratio
     - 0.92764
     - 0.90845
     - 0.89793
     - -0.02971
   * - pce_pct
     - 75.146
     - 78.378
     - 77.631
     - +2.485
   * - reverse_pct
     - 1.311
     - 0.604
     - 0.435
     - -0.876

The balance closes within 0.5 uA in every run, so the parts account for the whole current drawn from VOUT. The startup part grew from 3.6 to 6.7 uA with the bok-gated fast replica feed, and vout_ratio and PCE fell by 0.01 and 0.75 point between the second and third runs, over changes to the comparators, the start-up block, the power-good block and the bench whose shares were not separated. The gates of N1 and P1 take 42% of the total at the third run, against 47% before the cut. The comparators' mirror, reference and offset currents were hardly changed by the cut and are now close to the gate charge of P1. An earlier scratch estimate of the design of commit 86443fc, made without a committed bench, gave 256.6 uA in total. Its parts were grouped differently, so they are not compared here.
