.subckt kobnfc_doubler vin vout vss pg on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0

* pump capacitor
* 119 cap_cmim at the 75 um limit of rule MIM.g give 1.004 nF. The bottom
* plates are on vin, so their substrate capacitance loads the tank, not vd.
xcin1 vd vin cap_cmim w=75u l=75u
xcin2 vd vin cap_cmim w=75u l=75u
xcin3 vd vin cap_cmim w=75u l=75u
xcin4 vd vin cap_cmim w=75u l=75u
xcin5 vd vin cap_cmim w=75u l=75u
xcin6 vd vin cap_cmim w=75u l=75u
xcin7 vd vin cap_cmim w=75u l=75u
xcin8 vd vin cap_cmim w=75u l=75u
xcin9 vd vin cap_cmim w=75u l=75u
xcin10 vd vin cap_cmim w=75u l=75u
xcin11 vd vin cap_cmim w=75u l=75u
xcin12 vd vin cap_cmim w=75u l=75u
xcin13 vd vin cap_cmim w=75u l=75u
xcin14 vd vin cap_cmim w=75u l=75u
xcin15 vd vin cap_cmim w=75u l=75u
xcin16 vd vin cap_cmim w=75u l=75u
xcin17 vd vin cap_cmim w=75u l=75u
xcin18 vd vin cap_cmim w=75u l=75u
xcin19 vd vin cap_cmim w=75u l=75u
xcin20 vd vin cap_cmim w=75u l=75u
xcin21 vd vin cap_cmim w=75u l=75u
xcin22 vd vin cap_cmim w=75u l=75u
xcin23 vd vin cap_cmim w=75u l=75u
xcin24 vd vin cap_cmim w=75u l=75u
xcin25 vd vin cap_cmim w=75u l=75u
xcin26 vd vin cap_cmim w=75u l=75u
xcin27 vd vin cap_cmim w=75u l=75u
xcin28 vd vin cap_cmim w=75u l=75u
xcin29 vd vin cap_cmim w=75u l=75u
xcin30 vd vin cap_cmim w=75u l=75u
xcin31 vd vin cap_cmim w=75u l=75u
xcin32 vd vin cap_cmim w=75u l=75u
xcin33 vd vin cap_cmim w=75u l=75u
xcin34 vd vin cap_cmim w=75u l=75u
xcin35 vd vin cap_cmim w=75u l=75u
xcin36 vd vin cap_cmim w=75u l=75u
xcin37 vd vin cap_cmim w=75u l=75u
xcin38 vd vin cap_cmim w=75u l=75u
xcin39 vd vin cap_cmim w=75u l=75u
xcin40 vd vin cap_cmim w=75u l=75u
xcin41 vd vin cap_cmim w=75u l=75u
xcin42 vd vin cap_cmim w=75u l=75u
xcin43 vd vin cap_cmim w=75u l=75u
xcin44 vd vin cap_cmim w=75u l=75u
xcin45 vd vin cap_cmim w=75u l=75u
xcin46 vd vin cap_cmim w=75u l=75u
xcin47 vd vin cap_cmim w=75u l=75u
xcin48 vd vin cap_cmim w=75u l=75u
xcin49 vd vin cap_cmim w=75u l=75u
xcin50 vd vin cap_cmim w=75u l=75u
xcin51 vd vin cap_cmim w=75u l=75u
xcin52 vd vin cap_cmim w=75u l=75u
xcin53 vd vin cap_cmim w=75u l=75u
xcin54 vd vin cap_cmim w=75u l=75u
xcin55 vd vin cap_cmim w=75u l=75u
xcin56 vd vin cap_cmim w=75u l=75u
xcin57 vd vin cap_cmim w=75u l=75u
xcin58 vd vin cap_cmim w=75u l=75u
xcin59 vd vin cap_cmim w=75u l=75u
xcin60 vd vin cap_cmim w=75u l=75u
xcin61 vd vin cap_cmim w=75u l=75u
xcin62 vd vin cap_cmim w=75u l=75u
xcin63 vd vin cap_cmim w=75u l=75u
xcin64 vd vin cap_cmim w=75u l=75u
xcin65 vd vin cap_cmim w=75u l=75u
xcin66 vd vin cap_cmim w=75u l=75u
xcin67 vd vin cap_cmim w=75u l=75u
xcin68 vd vin cap_cmim w=75u l=75u
xcin69 vd vin cap_cmim w=75u l=75u
xcin70 vd vin cap_cmim w=75u l=75u
xcin71 vd vin cap_cmim w=75u l=75u
xcin72 vd vin cap_cmim w=75u l=75u
xcin73 vd vin cap_cmim w=75u l=75u
xcin74 vd vin cap_cmim w=75u l=75u
xcin75 vd vin cap_cmim w=75u l=75u
xcin76 vd vin cap_cmim w=75u l=75u
xcin77 vd vin cap_cmim w=75u l=75u
xcin78 vd vin cap_cmim w=75u l=75u
xcin79 vd vin cap_cmim w=75u l=75u
xcin80 vd vin cap_cmim w=75u l=75u
xcin81 vd vin cap_cmim w=75u l=75u
xcin82 vd vin cap_cmim w=75u l=75u
xcin83 vd vin cap_cmim w=75u l=75u
xcin84 vd vin cap_cmim w=75u l=75u
xcin85 vd vin cap_cmim w=75u l=75u
xcin86 vd vin cap_cmim w=75u l=75u
xcin87 vd vin cap_cmim w=75u l=75u
xcin88 vd vin cap_cmim w=75u l=75u
xcin89 vd vin cap_cmim w=75u l=75u
xcin90 vd vin cap_cmim w=75u l=75u
xcin91 vd vin cap_cmim w=75u l=75u
xcin92 vd vin cap_cmim w=75u l=75u
xcin93 vd vin cap_cmim w=75u l=75u
xcin94 vd vin cap_cmim w=75u l=75u
xcin95 vd vin cap_cmim w=75u l=75u
xcin96 vd vin cap_cmim w=75u l=75u
xcin97 vd vin cap_cmim w=75u l=75u
xcin98 vd vin cap_cmim w=75u l=75u
xcin99 vd vin cap_cmim w=75u l=75u
xcin100 vd vin cap_cmim w=75u l=75u
xcin101 vd vin cap_cmim w=75u l=75u
xcin102 vd vin cap_cmim w=75u l=75u
xcin103 vd vin cap_cmim w=75u l=75u
xcin104 vd vin cap_cmim w=75u l=75u
xcin105 vd vin cap_cmim w=75u l=75u
xcin106 vd vin cap_cmim w=75u l=75u
xcin107 vd vin cap_cmim w=75u l=75u
xcin108 vd vin cap_cmim w=75u l=75u
xcin109 vd vin cap_cmim w=75u l=75u
xcin110 vd vin cap_cmim w=75u l=75u
xcin111 vd vin cap_cmim w=75u l=75u
xcin112 vd vin cap_cmim w=75u l=75u
xcin113 vd vin cap_cmim w=75u l=75u
xcin114 vd vin cap_cmim w=75u l=75u
xcin115 vd vin cap_cmim w=75u l=75u
xcin116 vd vin cap_cmim w=75u l=75u
xcin117 vd vin cap_cmim w=75u l=75u
xcin118 vd vin cap_cmim w=75u l=75u
xcin119 vd vin cap_cmim w=75u l=75u

* blocks
xcore vd_core vout_core vss_core su sub vgnr vgpr ibn ibp on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 nw core
xbias vout vss ibn ibp isu bok ipg bias
xstartup vout vss isu bok su sub vgnr vgpr startup
xpower_good vout vss su ipg pg power_good

* power path of the drawn core
* plain resistors for the straps from each switch terminal's contacts to its
* pin, as kobnfc.power_path computes them from build/gds/core.gds at 85 C
* (vss_ohm, vd_n1_ohm and vout_ohm; vd takes N1's path, the larger of its
* two). the comparators sit on the core's side, since they tap the switches'
* own terminals.
rvd vd vd_core 0.1104
rvss vss vss_core 0.1028
rvout vout vout_core 0.0725

* wire loads
* metal5 bottom plates, 0.69 mm2 at 7.1 aF/um2
xwvin vin vss cparasitic c=4.9p
xwvd vd vss cparasitic c=0.5p
xwvout vout vss cparasitic c=0.3p
xwibn ibn vss cparasitic c=50f
xwibp ibp vss cparasitic c=50f
xwisu isu vss cparasitic c=50f
xwipg ipg vss cparasitic c=50f
xwbok bok vss cparasitic c=30f
xwsu su vss cparasitic c=80f
xwsub sub vss cparasitic c=80f
xwvgnr vgnr vss cparasitic c=50f
xwvgpr vgpr vss cparasitic c=50f
* junction of p1's well, which magic does not extract: kobnfc.power_path
* (nw_junction_pf) takes 1957 um2 and 185 um of drawn n-well at the kit's
* zero-bias figures for the outer junction of its isolation box, the nearest
* that the kit models for an n-well over the substrate
xwnw nw vss_core cparasitic c=0.230p

.ends kobnfc_doubler
