.subckt power_good vout vss su ipg pg

* timer current
* the bias sink on ipg, about 0.1 uA, mirrored 1:1 into the timer and the detector
xdiode ipg ipg vout vout sg13_hv_pmos w=1u l=2u ng=1
xcharge timer ipg vout vout sg13_hv_pmos w=1u l=2u ng=1
xsource waiting ipg vout vout sg13_hv_pmos w=1u l=2u ng=1

* timer
* the bias current charges xctimer from vss up to the trip level of xtrip,
* and su empties it at once. 7.35 pF gave a delay of 24 to 71 us over the
* four corners, ff_hot shortest and ss_cold longest.
xctimer timer vss cap_cmim w=70u l=70u
xreset timer su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* su inverter
xsu_bar_p su_bar su vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xsu_bar_n su_bar su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* level detector with latch
* xtrip pulls waiting low once it carries more than xsource, near its threshold
* at l of 2 um. xhold then holds waiting low until su rises and opens xfoot.
xset waiting su_bar vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xtrip waiting timer foot vss sg13_hv_nmos w=1u l=2u ng=1
xhold waiting ready foot vss sg13_hv_nmos w=1u l=0.6u ng=1
xfoot foot su_bar vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* ready = nor(waiting, su)
xready_p1 ready_stack waiting vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xready_p2 ready su ready_stack vout sg13_hv_pmos w=1u l=0.5u ng=1
xready_n1 ready waiting vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xready_n2 ready su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* output buffer
* sized for 0.5 pF, the gate of a 100 um hv nmos load switch and its wire.
* into that load pg rises in 1.4 to 3.3 ns (10 to 90%) and reaches 10% of
* vout 1.4 to 5.1 ns after su has risen through half of vout.
xpg_bar_p pg_bar ready vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xpg_bar_n pg_bar ready vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xpg_p pg pg_bar vout vout sg13_hv_pmos w=8u l=0.5u ng=2
xpg_n pg pg_bar vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* power-up hold
* ready stays at vss and pg_bar follows vout before any gate has a threshold of supply
xcready ready vss cap_cmim w=5u l=5u
xcpg_bar vout pg_bar cap_cmim w=5u l=5u

* wire loads
* estimated as on the drawn comparators' extraction: about 2.5 fF a device
* terminal plus 2 fF, and 8 fF more for a net that crosses device rows
xwtimer timer vss cparasitic c=10f
xwwaiting waiting vss cparasitic c=16f
xwfoot foot vss cparasitic c=6f
xwsu_bar su_bar vss cparasitic c=10f
xwready ready vss cparasitic c=16f
xwready_stack ready_stack vss cparasitic c=4f
xwpg_bar pg_bar vss cparasitic c=12f

.ends power_good
