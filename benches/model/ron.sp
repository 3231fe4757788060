kobnfc_doubler pass device on-resistance

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the nodes between stacked off devices have no dc path but leakage
.option rshunt=1e10

.param vds_low=0.01 vds_high=0.03 phase=100n

* active mode from 12 ns on, default offset codes. the operating point is
* taken in the start-up state, since the active one was found only by source
* stepping, and on some drawn cores not at all. the first plateau starts
* after 70 ns.
vsupply vout 0 {vrail}
vsu su 0 pwl(0 {vrail} 10n {vrail} 12n 0)
vsub sub 0 pwl(0 0 10n 0 12n {vrail})
vcode_high code_high vout 0
vcode_low code_low 0 0

* each gate is forced from an ideal source, so the comparator driving it
* against the source does not change the channel
* n1 on for two phases, then p1 on for two phases
vgn xcore.gn 0 pwl(0 {vrail} {2*phase} {vrail} {2*phase+1n} 0)
vgp xcore.gp 0 pwl(0 {vrail} {2*phase} {vrail} {2*phase+1n} 0)
vvd vd 0 pwl(0 {-vds_low} {phase} {-vds_low} {phase+1n} {-vds_high} {2*phase} {-vds_high}
+ {2*phase+1n} {vrail+vds_low} {3*phase} {vrail+vds_low} {3*phase+1n} {vrail+vds_high})

xcore vd_core vout_core vss_core su sub vgnr vgpr ibn ibp code_low code_high code_low code_high code_low code_high code_low code_high nw core
xbias vout 0 ibn ibp isu bok ipg bias

* power path of kobnfc_doubler
rvd vd vd_core 0.1104
rvss 0 vss_core 0.1028
rvout vout vout_core 0.0725
xwnw nw vss_core cparasitic c=0.230p

xwvd vd 0 cparasitic c=0.5p
xwibn ibn 0 cparasitic c=50f
xwibp ibp 0 cparasitic c=50f
xwvgnr vgnr 0 cparasitic c=50f
xwvgpr vgpr 0 cparasitic c=50f

.save v(vd) i(vvd)

.csparam t_stop={4*phase}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n $&t_stop
wrdata ron.txt v(vd) i(vvd)
.endc

.end
