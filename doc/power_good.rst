Power good
==========

The power-good block drives the pin pg, which tells the tag when it may connect its load. pg falls to vss as soon as su rises, and rises to vout only after su has stayed low for a delay of tens of microseconds. The delay keeps a field too weak for the load from turning pg and the load into a relaxation oscillator, in which the load pulls vout under the return level, su rises, the load is shed, vout climbs past the release level and su falls again within about a microsecond.

Circuit
-------

The block is the leaf cell power_good, placed in kobnfc_doubler. A twentieth copy of the bias unit device (xoutpg in bias, about 0.1 uA) feeds a PMOS diode, whose 1:1 mirrors charge the timer capacitor and load the level detector.

* The timer capacitor xctimer (cap_cmim of 70 x 70 um, 7.35 pF) charges from vss while su is low and is emptied by xreset while su is high.
* The level detector xtrip (HV NMOS, L of 2 um) pulls the node waiting low once the timer reaches about its threshold. The NOR of waiting and su sets ready, and ready holds waiting low through xhold, so the detector latches and cannot chatter while the timer passes the threshold slowly. The latch is cleared only by su, which opens the foot switch xfoot and pulls waiting to vout.
* Two inverters buffer ready onto pg. The last stage (PMOS 8 um, NMOS 4 um) is sized for 0.5 pF, the gate of a 100 um wide HV NMOS load switch and its wire.
* Two small capacitors hold ready at vss and the buffer's input at vout at power-up, before any gate has a threshold of supply, so pg stays at vss while vout ramps from 0 V with su high.

Because su enters the NOR directly, pg falls one inverter pair after su rises, whatever the state of the timer.

.. list-table:: Pins of power_good
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Direction
     - Function
   * - vout
     - supply
     - output rail of the doubler
   * - vss
     - ground
     -
   * - su
     - input
     - start-up flag of the startup block, high in start-up
   * - ipg
     - bias input
     - sink of about 0.1 uA from the bias block
   * - pg
     - output
     - power good, sized for 0.5 pF

Figures
-------

The power_good bench applies vout from a source at the corner's vrail, ramped from 0 V in 10 us, and drives su from a source: high through the ramp, low for 150 us, high for 5 us, low for 8 us, high for 5 us and low for 150 us. The real bias block feeds ipg, and pg carries 0.5 pF. The delay is printed for each long low. The project's own rows in signoff/kobnfc_doubler.toml bound each figure at every corner.

The figures below come from scratch runs of the cells of commit 19161ca on the schematic (``signoff sim`` of the power_good bench at each corner; bias and power_good have no layout).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Row
   * - pg_delay_us, su falling to pg rising (both long lows)
     - 41.709, 41.709
     - 70.659, 70.649
     - 47.931, 47.931
     - 23.859, 23.860
     - pg_delay, 20 to 100 us
   * - pg_fall_ns, su rising through vout/2 to pg under 10% of vout
     - 2.18
     - 3.71
     - 5.05
     - 1.36
     - pg_fall, at most 20 ns
   * - pg_rise_ns, 10 to 90% into 0.5 pF (both rises)
     - 1.81, 1.80
     - 2.63, 3.04
     - 3.21, 3.24
     - 1.44, 1.43
     - pg_rise, at most 20 ns
   * - pg_powerup_v, highest pg over the vout ramp
     - 0.0039
     - 0.0048
     - 0.0037
     - 0.0031
     - pg_powerup, -0.1 to 0.2 V
   * - pg_short_v, highest pg over the 8 us low
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - pg_short, -0.1 to 0.2 V
   * - pg_iq_ua, static current from vout, worse of start-up and pg high
     - 0.325
     - 0.235
     - 0.302
     - 0.322
     - pg_iq, at most 2 uA

The delay is the timer capacitance times the trip level over the bias current. The bias current rises with temperature and the trip level falls, so the delay is shortest at ff_hot and longest at ss_cold. The static current is the diode branch and one mirror branch, about 0.2 uA, plus the timer's branch while the timer is still charging towards vout after pg has risen.

The planted fault pg_timer_missing removes xctimer. On a scratch run at tt the delay fell to 0.05 us and pg rose during the short low, so the rows pg_delay and pg_short fail.

Effect on the other blocks
--------------------------

The extra bias output is a separate copy of the unit device, so the beta multiplier is not loaded. On scratch runs at tt (schematic), the bias bench gave islow_ua 1.9517 and start_ratio 1 with and without the block, and its supply current rose from 78.994 to 79.102 uA, which is the ipg branch. The iq bench, which now holds the block as kobnfc_doubler does, rose from 43.234 to 43.452 uA, the ipg branch and the timer's branch. The doubler bench at tt, 1.4 V and 1 mA on the cells of commit 19161ca (extracted core) gave vout_ratio 0.90717, pce_pct 77.188 and reverse_pct 4.161. The startup bench was not rerun with the block.

Brown-out
---------

The brownout deck (``make brownout``, outside CI) runs the doubler on the coil at 1.2 V peak and 1 mA. The EMF is leveled for 70 cycles with the load connected, frozen, halved for 50 us with edges of 100 ns, and restored, and the run goes on for 100 us after the restore. The 1 mA sink reaches vss through a 100 um wide HV NMOS (L of 0.6 um, 10 fingers) whose gate is pg, with 0.35 pF of wire beside it, so pg drives the load it is sized for. The run starts warm with su low and the power-good latch set, so the load is on from the first cycle. With the load shed, only the IP's own current loads the coil at the frozen EMF, which would drive vout far above its 3.2 V rating. The deck therefore holds vout with a shunt that stands for the limiter of the tag and starts to conduct at 3.2 V.

The deck prints the recovery time from the restore of the EMF to pg rising through half of vout (recovery_us), the number of rising edges of pg during the dip (pg_edges_dip), the time from the start of the dip to pg falling (pg_drop_us), the vin peak and EMF before the dip and the highest vout of the run.

.. list-table:: Brown-out at tt, 1.2 V peak, 1 mA
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Meaning
   * - vin_peak, emf_mv
     - 1.2001 V, 438.756 mV
     - before the dip
   * - pg_drop_us
     - 1.563
     - su rose at the return level (vout 1.418 V) and pg fell with it
   * - pg_edges_dip
     - 1
     - su fell again 2.0 us later, pg rose 38.5 us after that and fell 3.3 us later under the load
   * - recovery_us
     - 35.753
     - su had fallen 2.6 us before the restore, so the delay had partly run
   * - vout_max_v
     - 3.2346
     - held by the limiter shunt while the load was shed

These figures come from ``make brownout`` at tt on commit dcbf417 (extracted core, schematic bias, startup and power_good). At half EMF the unloaded doubler climbed from the return level past the release level in 2.0 us and the load pulled it back in 3.3 us, so su alone would have cycled within a few microseconds. pg, held off by the delay, rose once during the 50 us dip. A run without the delay was not made.

At ss_cold the run of commit dcbf417 printed figures, but they do not describe a brown-out from 1.2 V peak. With the doubler bench's loop and estimates the doubler stayed active through the leveling, unlike the earlier decks (doc/failures.rst), but the loop had not settled at the freeze after 70 cycles: the EMF froze at 357.8 mV, the vin peak stood at 1.055 V instead of 1.2 V, and vout had sagged to 1.64 V. su rose 0.09 us into the dip. After the restore pg rose in 11.6 us (recovery_us 11.583), but the frozen EMF could not carry 1 mA, so vout fell to the return level 7.7 us later, pg fell, and the cycle repeated every 67 us to the end of the run. pg rose no time during the dip (pg_edges_dip 0). The cycling shows the delay at work against a field too weak for the load: pg was high for 7.7 us of every 67 us, where su alone would have cycled within a few microseconds. The post step does not check the vin peak before the dip, so it printed these figures. A scratch run of the deck's leveling alone at ss_cold (commit 3b37260, extracted core) shows why. From cycle 16 to the freeze the loop's output alternated between about 490 and 537 mV from one cycle to the next, while its integral, which the freeze keeps, stood near 358 mV. The proportional part thus carried about a quarter of the EMF, and dropping it at the freeze left the field too weak. The doubler bench's loop runs at the same gain without this at ss_cold, so the cause lies in what the deck adds (the switched load and the limiter shunt) and has not been found. A brown-out figure at ss_cold stays an open item.
