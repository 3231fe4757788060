.subckt bias vout vss ibn ibp isu bok ipg

* beta multiplier
* l of 2 um throughout for matching and output resistance. the nmos pair runs
* near weak inversion, so the 4:1 width ratio and xdegen set the current.
xmirror1 vbn vbp vout vout sg13_hv_pmos w=8u l=2u ng=1
xmirror2 vbp vbp vout vout sg13_hv_pmos w=8u l=2u ng=1
xunit vbn vbn vss vss sg13_hv_nmos w=20u l=2u ng=2
xwide1 vbp vbn degen vss sg13_hv_nmos w=20u l=2u ng=2
xwide2 vbp vbn degen vss sg13_hv_nmos w=20u l=2u ng=2
xwide3 vbp vbn degen vss sg13_hv_nmos w=20u l=2u ng=2
xwide4 vbp vbn degen vss sg13_hv_nmos w=20u l=2u ng=2
* 28 kohm, for about 2 uA a branch in the bias bench at tt
xdegen degen vss vss rppd w=1u l=108u

* outputs
* copies of xunit, and isu at half width
xoutn ibn vbn vss vss sg13_hv_nmos w=20u l=2u ng=2
xoutp ibp vbn vss vss sg13_hv_nmos w=20u l=2u ng=2
xoutsu isu vbn vss vss sg13_hv_nmos w=10u l=2u ng=1
* a twentieth of xunit for the power-good timer
xoutpg ipg vbn vss vss sg13_hv_nmos w=1u l=2u ng=1

* start-up and bias-present flag
* absent follows vout while the core is off and is pulled low by xsense once
* the core carries more than xpull sources. xpull is long so that this takes
* a small part of the core current at every corner and supply.
xpull absent vss vout vout sg13_hv_pmos w=0.5u l=100u ng=1
xcabsent vout absent cap_cmim w=8u l=8u
xsense absent vbn vss vss sg13_hv_nmos w=10u l=2u ng=1
* start-up device, draws on the pmos diode while absent is high
xstart vbp absent vss vss sg13_hv_nmos w=1u l=2u ng=1
xflagp bok absent vout vout sg13_hv_pmos w=1u l=1u ng=1
xflagn bok absent vss vss sg13_hv_nmos w=1u l=1u ng=1

* wire loads
* estimated as on the drawn comparators' extraction: about 2.5 fF a device
* terminal plus 2 fF, and 8 fF more for a net that crosses device rows.
* vbn and vbp run along the whole row of 20 um devices
xwvbn vbn vss cparasitic c=30f
xwvbp vbp vss cparasitic c=25f
xwdegen degen vss cparasitic c=15f
xwabsent absent vss cparasitic c=15f

.ends bias
