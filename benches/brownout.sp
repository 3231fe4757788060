kobnfc_doubler brown-out testbench

.include ../cells/kobnfc_doubler.spice

.param iload=0.001
.param dip_scale=0.5 dip_length=50u dip_edge=100n recover=100u

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param on_n1=0 on_n0=1 off_n1=0 off_n0=1
.param on_p1=0 on_p0=1 off_p1=0 off_p0=1

* warm start
* vout starts near its expected level, and from 2 ns on su is low and the
* power-good latch set, so the load is on from the first cycle. the estimates
* are those of the doubler bench.
.param ratio_estimate=0.968 rout_estimate=169 iown_estimate=220u rloss_estimate=132
.param emf_trim=0.969 coil_start=19.5m
.param vout_start={2*vdd*ratio_estimate-rout_estimate*iload}
.param itotal_estimate={iload+iown_estimate}
.param power_estimate={vout_start*itotal_estimate+rloss_estimate*itotal_estimate*itotal_estimate}
.param rac_estimate={vdd*vdd/(2*power_estimate)}
.param emf_start={emf_trim*vdd*(1+rparallel/rac_estimate)/qcoil}

* schedule
* leveling, then the emf frozen for the rest of the run
.param cycles_level=70
.param t_freeze={cycles_level*period}
.param t_dip={t_freeze+2u}
.param t_restore={t_dip+dip_length}
.param t_stop={t_restore+recover}
* the step cap of the startup bench
.param t_step=0.25n t_sample=10n

* the loop of the doubler bench. with the startup bench's loop (gain 30,
* 0.33 us) and the estimates of an earlier doubler bench, su rose during the
* leveling at ss_cold, before the dip
.param loop_gain=36 loop_tau=0.25u
* the loop runs from the start with its full gain up to the freeze
.param t_loop=1p fine_cycles=4 t_fine={t_freeze+period} emf_limit={3*emf_start}
vstart_emf start_emf 0 {emf_start}
vstart_coil start_coil 0 {coil_start}
vstart_phase start_phase 0 0
.include tank.inc

* operating point
* as in the doubler bench
.option rshunt=1e10 noopiter

* emf dip
vscale emf_scale 0 pwl(0 1 {t_dip} 1 {t_dip+dip_edge} {dip_scale}
+ {t_restore} {dip_scale} {t_restore+dip_edge} 1)

xdut vin vout 0 pg on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0 kobnfc_doubler

xtie_on_n1 on_n1 vout tie code={on_n1}
xtie_on_n0 on_n0 vout tie code={on_n0}
xtie_off_n1 off_n1 vout tie code={off_n1}
xtie_off_n0 off_n0 vout tie code={off_n0}
xtie_on_p1 on_p1 vout tie code={on_p1}
xtie_on_p0 on_p0 vout tie code={on_p0}
xtie_off_p1 off_p1 vout tie code={off_p1}
xtie_off_p0 off_p0 vout tie code={off_p0}

* switched load
* the sink reaches vss through a 100 um hv nmos driven by pg, and fades out
* as the switch opens. its gate and 0.35 pF of wire make the 0.5 pF that pg
* is sized for.
cout vout 0 1n
bload vout sink i=({iload})*tanh(max(v(vout,sink),0)/0.02)
rsink sink 0 100meg
xswitch sink pg 0 0 sg13_hv_nmos w=100u l=0.6u ng=10
cwire pg 0 0.35p

* tag limiter
* with the load shed, the frozen emf would drive vout far above its 3.2 V
* rating, so a shunt stands in for the limiter of the tag from 3.2 V on
blimit vout 0 i=1m*ln(1+exp((v(vout)-3.2)/0.01))

* starting state
* as in the doubler bench, the operating point is taken in the start-up state
* and su is pulled low from 0.2 ns to 2 ns. the timer and the detector of the
* power-good block are held until then in the state after the delay, so pg
* rises as soon as su is low.
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-({vdd}))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-({vout_start}))
bhold_su xdut.su 0 i=100*(v(hold)*(v(xdut.su)-({vout_start}))+v(start)*v(xdut.su))
bhold_sub xdut.sub 0 i=100*(v(hold)*v(xdut.sub)+v(start)*(v(xdut.sub)-v(vout)))
bhold_above xdut.xstartup.above 0 i=100*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_timer xdut.xpower_good.timer 0 i=100*(v(hold)+v(start))*(v(xdut.xpower_good.timer)-v(vout))
bhold_waiting xdut.xpower_good.waiting 0 i=100*(v(hold)+v(start))*v(xdut.xpower_good.waiting)

.save v(peak_hold) v(vout) v(pg) v(xdut.su) v(emf_scale) v(amplitude)

.csparam vdd={vdd}
.csparam t_step={t_step}
.csparam t_sample={t_sample}
.csparam t_stop={t_stop}
.csparam t_dip={t_dip}
.csparam t_restore={t_restore}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&t_sample $&t_stop 0 $&t_step
* a 10 ns grid keeps the file small and still resolves the edges of pg
linearize v(peak_hold) v(vout) v(pg) v(xdut.su) v(emf_scale) v(amplitude)
wrdata brownout.txt v(peak_hold) v(vout) v(pg) v(xdut.su) v(emf_scale) v(amplitude)
echo "vdd $&vdd" > brownout_setup.txt
echo "t_dip $&t_dip" >> brownout_setup.txt
echo "t_restore $&t_restore" >> brownout_setup.txt
.endc

.end
