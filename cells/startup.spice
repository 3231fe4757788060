.subckt startup vout vss isu bok su sub vgnr vgpr

* level detector
* the sense branch carries (vout - vsg - vgs) / r and its mirror is compared
* with the bias sink on isu. the diode stack falls with temperature while the
* bias current times r rises, so the trip levels move less than either.
* l of 2 um on the diodes and mirror for matching and output resistance
xsensep ps ps vout vout sg13_hv_pmos w=4u l=2u ng=1
xsensen nd nd vss vss sg13_hv_nmos w=4u l=2u ng=1
xmirror isu ps vout vout sg13_hv_pmos w=4u l=2u ng=1
* 99 kohm and 371 kohm at about 0.9 uA put the release level under the
* passive output of the coil start-up, and the return level under the ripple
* valley at 1.2 V peak and 2 mA but above the comparators' minimum supply.
xrelease ps hm vss rppd w=0.5u l=190u
xreturn hm nd vss rppd w=0.5u l=714u
* hysteresis
* xreturn is shorted as soon as the detector trips, not when su has fallen.
* the comparators kick the bias sink up as they start, and with the switch on
* sub su rose again for 100 ns after the first release at tt and ss_cold.
xhysteresis hm above nd vss sg13_hv_nmos w=1u l=1u ng=1

* detector gain
* small first stage, since isu slews on a fraction of a microampere
xgainp1 below isu vout vout sg13_hv_pmos w=1u l=2u ng=1
xgainn1 below isu vss vss sg13_hv_nmos w=1u l=2u ng=1
xgainp2 above below vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xgainn2 above below vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* release gate
* su falls only with vout above the trip level and bok high. the long
* pull-down lets su fall slowly against xcsu, because at power-up bok can
* rise for a moment before the isu sink has pulled the detector low.
xnandpa su above vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xnandpb su bok vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xnandna su above mid vss sg13_hv_nmos w=1u l=4u ng=1
xnandnb mid bok vss vss sg13_hv_nmos w=1u l=4u ng=1
xinvp sub su vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xinvn sub su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* power-up hold
* su follows vout and sub stays at vss before any gate has a threshold of supply
xcsu vout su cap_cmim w=14u l=14u
xcsub sub vss cap_cmim w=10u l=10u

* nmos replica
* same l as n1. the width sets its current density a little below threshold,
* where n1 leaks little in reverse and still conducts with a small forward drop.
* the switches are wide enough to pass the replica current from vout of 1 V.
* 7680 squares keep the reverse leakage of n1 and p1 low once vout is up. until
* the bias is present a parallel feed of a quarter of that length charges the
* gates and their hold capacitors, which gave t90 0.3 to 0.5 us shorter.
xheadn hn sub vout vout sg13_hv_pmos w=4u l=0.5u ng=1
xfeedn hn vgnr vss rppd w=0.5u l=3840u
xfastn hn bok fastn vout sg13_hv_pmos w=2u l=0.5u ng=1
xfeedn_fast fastn vgnr vss rppd w=0.5u l=960u
xreplican vgnr vgnr fn vss sg13_hv_nmos w=20u l=0.6u ng=2
xfootn fn su vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* pmos replica
* same l as p1, and twice the nmos width for the same offset
* its bulk is its own source, as p1's switched well is while it conducts
xheadp hp sub vout vout sg13_hv_pmos w=4u l=0.5u ng=1
xreplicap vgpr vgpr hp hp sg13_hv_pmos w=40u l=0.5u ng=4
xfeedp vgpr fp vss rppd w=0.5u l=3840u
xfeedp_fast vgpr fastp vss rppd w=0.5u l=960u
xfastp fastp bokb fp vss sg13_hv_nmos w=2u l=0.6u ng=1
xbokb_p bokb bok vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xbokb_n bokb bok vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xfootp fp su vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* wire loads
* estimated as on the drawn comparators' extraction: about 2.5 fF a device
* terminal plus 2 fF, and 8 fF more for a net that crosses device rows. the
* detector nodes slew on under 1 uA, so these move the release level.
xwps ps vss cparasitic c=12f
xwhm hm vss cparasitic c=10f
xwnd nd vss cparasitic c=12f
xwbelow below vss cparasitic c=10f
xwabove above vss cparasitic c=14f
xwmid mid vss cparasitic c=4f
xwhn hn vss cparasitic c=10f
xwfastn fastn vss cparasitic c=5f
xwfn fn vss cparasitic c=4f
xwhp hp vss cparasitic c=8f
xwfp fp vss cparasitic c=8f
xwfastp fastp vss cparasitic c=5f
xwbokb bokb vss cparasitic c=8f

.ends startup
