.subckt kobnfc_doubler vin vout vss
xcin vd vin cap_cmim w=75u l=75u
xcore vd vout vss core
xbias vout vss bias
.ends kobnfc_doubler

.subckt core vd vout vss
xp1 vd gp vout vout sg13_hv_pmos w=480u l=0.5u ng=48
xcmpp vout vss gp cmp_p
.ends core

.subckt cmp_p vout vss g
xrail rail vss vout vout sg13_hv_pmos w=10u l=0.5u ng=2
xdiode bias bias rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xbias bias bias vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xpull_up_p1 pull_up bias vout vout sg13_hv_pmos w=4u l=0.5u ng=1
xpull_up_n1 pull_up bias vss vss sg13_hv_nmos w=6u l=0.6u ng=1
xout_p g pull_up vout vout sg13_hv_pmos w=48u l=0.5u ng=6
xout_n g pull_up vss vss sg13_hv_nmos w=24u l=0.6u ng=6
.ends cmp_p

.subckt bias vout vss
xmirror1 a a vout vout sg13_hv_pmos w=8u l=2u ng=1
xdegen a vss vss rppd w=1u l=108u
.ends bias
