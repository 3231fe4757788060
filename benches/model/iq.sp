kobnfc_doubler quiescent current of the whole ip

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param ramp=3u t_settle=15u t_stop=20u

* supply and switching node
vsupply vout 0 pwl(0 0 {ramp} {vrail})
vmiddle middle 0 pwl(0 0 {ramp} {vrail/2})
rmiddle middle vd 1k

* blocks, wired as in kobnfc_doubler
xcore vd_core vout_core vss_core su sub vgnr vgpr ibn ibp on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 nw core
xbias vout 0 ibn ibp isu bok ipg bias
xstartup vout 0 isu bok su sub vgnr vgpr startup
xpower_good vout 0 su ipg pg power_good

* power path of kobnfc_doubler
rvd vd vd_core 0.1104
rvss 0 vss_core 0.1028
rvout vout vout_core 0.0725
xwnw nw vss_core cparasitic c=0.230p

* wire loads of kobnfc_doubler
xwvd vd 0 cparasitic c=0.5p
xwvout vout 0 cparasitic c=0.3p
xwibn ibn 0 cparasitic c=50f
xwibp ibp 0 cparasitic c=50f
xwisu isu 0 cparasitic c=50f
xwipg ipg 0 cparasitic c=50f
xwbok bok 0 cparasitic c=30f
xwsu su 0 cparasitic c=80f
xwsub sub 0 cparasitic c=80f
xwvgnr vgnr 0 cparasitic c=50f
xwvgpr vgpr 0 cparasitic c=50f

cpg pg 0 0.5p

xtie_on_n1 on_n1 vout tie code=0
xtie_on_n0 on_n0 vout tie code=1
xtie_off_n1 off_n1 vout tie code=0
xtie_off_n0 off_n0 vout tie code=1
xtie_on_p1 on_p1 vout tie code=0
xtie_on_p0 on_p0 vout tie code=1
xtie_off_p1 off_p1 vout tie code=0
xtie_off_p0 off_p0 vout tie code=1

.save i(vsupply) v(su)

.csparam vrail={vrail}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}

.control
set num_threads=1
* a 5 ns step cap stopped with a time step too small during the supply ramp
tran 1n $&t_stop
meas tran supply_current avg i(vsupply) from=$&t_settle to=$&t_stop
meas tran su_highest max v(su) from=$&t_settle to=$&t_stop
echo "supply_current $&supply_current" > iq_result.txt
echo "su_highest $&su_highest" >> iq_result.txt
.endc

.end
