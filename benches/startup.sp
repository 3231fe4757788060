kobnfc_doubler start-up testbench

.include ../cells/kobnfc_doubler.spice

.param rload=10k
* the cold run ends at 11.5 us, 1.4 us after the latest t90 of the CI run of
* commit 8e7bba3 (10.066 us at ss_cold) and 1.2 us after the latest release
* (10.295 us at ss_cold), so vout has not settled and only long_run=1, which
* runs on to 40 us, checks the end against the final
.param startup_us=11.5 long_us=40 long_run=0
.param start_scale=1

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param on_n1=0 on_n0=1 off_n1=0 off_n0=1
.param on_p1=0 on_p0=1 off_p1=0 off_p0=1

* warm start
* the leveled run starts at a rising zero crossing of vin from the state that
* settled runs at 1.2 V peak into 10 kohm showed there, per corner: vout, vd,
* the coil current, the phase by which vin lags the emf, and the emf, typed
* from the post step's start figures of the CI run of commit 50c0689
* (extracted core). b sources pick the corner from temper and vrail,
* as on the doubler bench.
.func corner(t, r, typical, cold, hot, fast) {t < 0 ? cold : (t > 50 ? (r > 3 ? fast : hot) : typical)}
bstart_vout start_vout 0 v={start_scale}*corner(temper, {vrail}, 2.2570, 2.2329, 2.1939, 2.2643)
bstart_vd start_vd 0 v=corner(temper, {vrail}, 1.1599, 1.1357, 1.1112, 1.1803)
bstart_coil start_coil 0 v=1m*corner(temper, {vrail}, 14.892, 14.727, 14.657, 15.098)
bstart_phase start_phase 0 v=({3.141592653589793/180})*corner(temper, {vrail}, 0.18, 1.12, 1.43, -0.09)
bstart_emf start_emf 0 v=1m*corner(temper, {vrail}, 196.39, 189.26, 192.40, 204.15)
rstart_vout start_vout 0 1g
rstart_vd start_vd 0 1g
rstart_coil start_coil 0 1g
rstart_phase start_phase 0 1g
rstart_emf start_emf 0 1g
.param emf_limit=0.6

* the step cap is 0.25 ns because at 0.5 ns the transient stalled with a time
* step too small at some switch edges of the comparators
.param t_step=0.25n

* leveling
* the loop waits for the first three cycles, in which vin overshoots by
* about 14 % since the comparators wait out a hold-off after su falls, then
* levels the vin peak, and drops its proportional part over the last cycles
* before the freeze, since the freeze keeps only the integral
* a 10-cycle window, 3 cycles after the freeze, gives the final level. after
* 45 cycles of leveling the window at ss_hot drifted by -0.064 %, so the loop
* keeps 60. with 3 cycles in place of 10 after the freeze the final level
* moved by at most 0.4 mV at the four corners
.param cycles_level=60 cycles_settle=3 cycles_window=10 cycles_check=5
.param t_loop={3*period} fine_cycles=4 t_fine={(cycles_level-fine_cycles)*period}
.param t_freeze={cycles_level*period}
.param t_save={(cycles_level+cycles_settle-1)*period}
.param t_stop={(cycles_level+cycles_settle+cycles_window+1)*period}
.param t_cold={(startup_us+long_run*(long_us-startup_us))*1u}
* passive=1 holds su high through the cold run, which then ends on the
* plateau of the passive doubler
.param passive=0

.param loop_gain=30 loop_tau=0.33u
.include tank.inc

* operating point
* as on the doubler bench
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
* as on the doubler bench, but with the operating point in the start-up
* state, su at vout and sub at vss, and su falling from 0.2 ns to 2 ns. with
* su low the operating point failed at tt and ff_hot. the gates are let go
* with su, since holding them to 2 ns stopped the run at ss_cold with a time
* step too small at gn. the cold run starts every node at 0 V with the holds
* off.
bhold_vd xdut.vd 0 i=({100*(1-cold)})*v(hold)*(v(xdut.vd)-v(start_vd))
bhold_vout vout 0 i=({100*(1-cold)})*v(hold)*(v(vout)-v(start_vout))
bhold_su xdut.su 0 i=({100*(1-cold)})*(v(hold)*(v(xdut.su)-v(vout))+v(start)*v(xdut.su))
bhold_sub xdut.sub 0 i=({100*(1-cold)})*(v(hold)*v(xdut.sub)+v(start)*(v(xdut.sub)-v(vout)))
bhold_above xdut.xstartup.above 0 i=({100*(1-cold)})*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_gn xdut.xcore.gn 0 i=({100*(1-cold)})*v(hold)*v(xdut.xcore.gn)
bhold_gp xdut.xcore.gp 0 i=({100*(1-cold)})*v(hold)*(v(xdut.xcore.gp)-v(vout))
bpassive xdut.su 0 i=({100*cold*passive})*(v(xdut.su)-v(vout))

.save v(vin) v(vout) v(xdut.su) v(amplitude) v(xdut.xcore.gn) v(xdut.xcore.gp)
+ v(xdut.vd) i(lcoil) v(start_phase)
+ v(xdut.vgnr) v(xdut.vgpr)

.csparam vdd={vdd}
.csparam t_step={t_step}
.csparam t_save={t_save}
.csparam t_stop={t_stop}
.csparam t_cold={t_cold}
.csparam cycles_window={cycles_window}
.csparam cycles_check={cycles_check}
.csparam passive={passive}
.csparam long_run={long_run}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no transient fallback, since the post step refuses a run that used one
optran 0 1 1 0 10n 0

tran $&t_step $&t_stop $&t_save
wrdata startup_level.txt v(vin) v(vout) v(xdut.su) v(amplitude) v(xdut.vd) i(lcoil) v(start_phase)
echo "vdd $&vdd" > startup_setup.txt
echo "cycles_window $&cycles_window" >> startup_setup.txt
echo "cycles_check $&cycles_check" >> startup_setup.txt
echo "passive $&passive" >> startup_setup.txt
echo "check_end $&long_run" >> startup_setup.txt

* reset reloads the deck, so the holds above are then off
let emf_final = v(amplitude)[length(v(amplitude))-1]
alterparam emf_frozen = $&emf_final
alterparam cold = 1
reset
tran $&t_step $&t_cold 0 $&t_step uic
wrdata startup_run.txt v(vin) v(vout) v(xdut.su) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.vgnr) v(xdut.vgpr)
.endc

.end
