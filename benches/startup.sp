kobnfc_doubler start-up testbench

.include ../cells/kobnfc_doubler.spice

.param rload=10k
* the cold run lasts 24 us. t90 is at most 11.3 us, and in 30 us runs on the
* extracted core with an earlier start-up detector vout was within 0.9 % of
* its final level from 24 us on at tt and ss_cold, against the 2 % that the
* post step allows at the end
.param startup_us=24 long_run=0
.param start_scale=1

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param on_n1=0 on_n0=1 off_n1=0 off_n0=1
.param on_p1=0 on_p0=1 off_p1=0 off_p0=1

* warm start
* vout starts at its expected level with su low, so the comparators run from
* the first cycle. the estimates are those of the doubler bench, with the load
* current vout/rload.
.param ratio_estimate=0.968 rout_estimate=169 iown_estimate=220u rloss_estimate=132
.param emf_trim=0.969
* the doubler's current steepens vin at its zero crossings, and the settled
* runs at tt 1.4 V 1 mA and tt 1.2 V 2 mA both carried 19.5 mA in the coil
* there, against 14 to 16 mA for a sine of the same peak
.param coil_start=19.5m
.param vout_estimate={2*vdd*ratio_estimate/(1+rout_estimate/rload)}
.param vout_start={start_scale*vout_estimate}
.param itotal_estimate={vout_estimate/rload+iown_estimate}
.param power_estimate={vout_estimate*itotal_estimate+rloss_estimate*itotal_estimate*itotal_estimate}
.param rac_estimate={vdd*vdd/(2*power_estimate)}
.param emf_start={emf_trim*vdd*(1+rparallel/rac_estimate)/qcoil}

* the step cap is 0.25 ns because at 0.5 ns the transient stalled with a time
* step too small at some switch edges of the comparators
.param t_step=0.25n
.param cycles_level=80 cycles_settle=12 cycles_window=20 cycles_check=5
.param t_freeze={cycles_level*period}
.param t_save={(cycles_level+cycles_settle-1)*period}
.param t_stop={(cycles_level+cycles_settle+cycles_window+1)*period}
* long_run=1 doubles the cold run, to show that t90 does not move
.param t_cold={startup_us*(1+long_run)*1u}
* passive=1 holds su high through the cold run, which then ends on the
* plateau of the passive doubler
.param passive=0

.param loop_gain=30 loop_tau=0.33u
.include tank.inc

* operating point
* the plain newton iterations from 0 V ran away to nan on every node at some
* corners, and gmin stepping from there failed as well, so they are skipped.
* the nodes between stacked off devices in the comparators, and the switched
* ends of the core's hold capacitors, have no dc path but leakage, so every
* node gets 10 gohm, which draws 0.3 nA at 3.2 V.
.option rshunt=1e10 noopiter

xdut vin vout 0 pg on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 kobnfc_doubler
* gate of a 100 um hv nmos load switch and its wire
cpg pg 0 0.5p

xtie_on_n1 on_n1 vout tie code={on_n1}
xtie_on_n0 on_n0 vout tie code={on_n0}
xtie_off_n1 off_n1 vout tie code={off_n1}
xtie_off_n0 off_n0 vout tie code={off_n0}
xtie_on_p1 on_p1 vout tie code={on_p1}
xtie_on_p0 on_p0 vout tie code={on_p0}
xtie_off_p1 off_p1 vout tie code={off_p1}
xtie_off_p0 off_p0 vout tie code={off_p0}

* load
cout vout 0 1n
rload vout 0 {rload}

* starting state of the leveled run
* sources hold it through the operating point and let go at 0.2 ns, those on
* su, sub, the detector's latch node above and the gates at 2 ns. holding
* above and the gates besides su and sub lets the operating point converge
* without the transient fallback in most cases (Design failures, Benches).
* vd starts with c_in charged to the peak.
* the cold run starts every node at 0 V with the holds off.
bhold_vd xdut.vd 0 i=({100*(1-cold)})*v(hold)*(v(xdut.vd)-({vdd}))
bhold_vout vout 0 i=({100*(1-cold)})*v(hold)*(v(vout)-({vout_start}))
bhold_su xdut.su 0 i=({100*(1-cold)})*(v(hold)+v(start))*v(xdut.su)
bhold_sub xdut.sub 0 i=({100*(1-cold)})*(v(hold)+v(start))*(v(xdut.sub)-v(vout))
bhold_above xdut.xstartup.above 0 i=({100*(1-cold)})*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_gn xdut.xcore.gn 0 i=({100*(1-cold)})*(v(hold)+v(start))*v(xdut.xcore.gn)
bhold_gp xdut.xcore.gp 0 i=({100*(1-cold)})*(v(hold)+v(start))*(v(xdut.xcore.gp)-v(vout))
bpassive xdut.su 0 i=({100*cold*passive})*(v(xdut.su)-v(vout))

.save v(vin) v(vout) v(xdut.su) v(amplitude) v(xdut.xcore.gn) v(xdut.xcore.gp)
+ v(xdut.vgnr) v(xdut.vgpr)

.csparam vdd={vdd}
.csparam t_step={t_step}
.csparam t_save={t_save}
.csparam t_stop={t_stop}
.csparam t_cold={t_cold}
.csparam cycles_window={cycles_window}
.csparam cycles_check={cycles_check}
.csparam passive={passive}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* where the operating point still fails, the transient fallback runs on a
* finer step and for longer than by default, which the default failed at
* tt and 1.2 V
optran 1 1 1 10p 200n 0

tran $&t_step $&t_stop $&t_save
wrdata startup_level.txt v(vin) v(vout) v(xdut.su) v(amplitude)
echo "vdd $&vdd" > startup_setup.txt
echo "cycles_window $&cycles_window" >> startup_setup.txt
echo "cycles_check $&cycles_check" >> startup_setup.txt
echo "passive $&passive" >> startup_setup.txt

* reset reloads the deck, so the holds above are then off
let emf_final = v(amplitude)[length(v(amplitude))-1]
alterparam emf_frozen = $&emf_final
alterparam cold = 1
reset
tran $&t_step $&t_cold 0 $&t_step uic
wrdata startup_run.txt v(vin) v(vout) v(xdut.su) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.vgnr) v(xdut.vgpr)
.endc

.end
