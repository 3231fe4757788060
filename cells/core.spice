.include cmp_n.spice
.include cmp_p.spice

.subckt core vd vout vss su sub vgnr vgpr ibn ibp on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 nw

* pass devices
* n1: 32 x 7.5 um fingers, about 9.5 ohm at 2.5 V of gate drive
xn1 vd gn vss vss sg13_hv_nmos w=240u l=0.6u ng=32
* p1: 48 x 10 um fingers, about 16 ohm; its well follows the higher of vd and vout
xp1 vd gp vout nw sg13_hv_pmos w=480u l=0.5u ng=48

* well switch
xpwd nw vout vd nw sg13_hv_pmos w=20u l=0.5u ng=2
xpwo nw vd vout nw sg13_hv_pmos w=20u l=0.5u ng=2

* start-up gate hold
* the replicas in the startup block reach the gates through rppd, so no switch
* sits in series with a gate at a threshold below the rail. 25 kohm against
* about 6 pF on each gate keeps the lag behind the rising replicas under 50 mV
xrgn vgnr gn vss rppd w=0.5u l=48u
xrgp vgpr gp vss rppd w=0.5u l=48u
* the hold capacitors are switched at their rail ends, on only while su is high
xchn gn hn cap_cmim w=51.6u l=51.6u
xshn hn su vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xchp gp hp cap_cmim w=51.6u l=51.6u
xshp hp sub vout vout sg13_hv_pmos w=8u l=0.5u ng=1

* comparators
xcmpn vd vout vss su sub ibn on_n1 on_n0 off_n1 off_n0 gn cmp_n
xcmpp vd vout vss su sub ibp on_p1 on_p0 off_p1 off_p0 gp cmp_p

.ends core
