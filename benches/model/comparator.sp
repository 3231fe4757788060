kobnfc_doubler comparators driven from the switching node

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the source vvd on vd, the offset code and the run length are written by
* kobnfc.blocks for each run
.include stimulus.inc

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

* the nodes between stacked off devices have no dc path but leakage
.option rshunt=1e10

* active mode from 12 ns on. the operating point is taken in the start-up
* state, since the active one was found only by source stepping, and on some
* drawn cores not at all. the first ramp starts after 200 ns.
vsupply vout 0 {vrail}
vsu su 0 pwl(0 {vrail} 10n {vrail} 12n 0)
vsub sub 0 pwl(0 0 10n 0 12n {vrail})

xcore vd_core vout_core vss_core su sub vgnr vgpr ibn ibp on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 nw core
xbias vout 0 ibn ibp isu bok ipg bias

* power path of kobnfc_doubler
rvd vd vd_core 0.1104
rvss 0 vss_core 0.1028
rvout vout vout_core 0.0725
xwnw nw vss_core cparasitic c=0.230p

* wire loads of kobnfc_doubler
xwvd vd 0 cparasitic c=0.5p
xwibn ibn 0 cparasitic c=50f
xwibp ibp 0 cparasitic c=50f
xwvgnr vgnr 0 cparasitic c=50f
xwvgpr vgpr 0 cparasitic c=50f

xtie_on_n1 on_n1 vout tie code={code1}
xtie_on_n0 on_n0 vout tie code={code0}
xtie_off_n1 off_n1 vout tie code={code1}
xtie_off_n0 off_n0 vout tie code={code0}
xtie_on_p1 on_p1 vout tie code={code1}
xtie_on_p0 on_p0 vout tie code={code0}
xtie_off_p1 off_p1 vout tie code={code1}
xtie_off_p0 off_p0 vout tie code={code0}

.save v(vd) v(xcore.gn) v(xcore.gp) i(vsupply) i(vvd)

.csparam t_step={t_step}
.csparam t_stop={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&t_step $&t_stop
wrdata comparator.txt v(vd) v(xcore.gn) v(xcore.gp) i(vsupply) i(vvd)
.endc

.end
