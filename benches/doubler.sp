kobnfc_doubler doubler testbench

.include ../cells/kobnfc_doubler.spice

.param iload=0.001
.param start_scale=1

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param on_n1=0 on_n0=1 off_n1=0 off_n0=1
.param on_p1=0 on_p0=1 off_p1=0 off_p0=1

* warm start
* the run starts at a rising zero crossing of vin from the state that settled
* runs showed there: vout, vd, the coil current, the phase by which vin lags
* the emf, and the emf. each is typed per corner at 1.2, 1.4 and 1.6 V and
* 1 mA and at 1.2 V and 2 mA from the post step's start figures of the CI
* run of commit 50c0689 (extracted core), and is interpolated in vdd and
* iload. the two points that run refused, ss_cold at 1.2 V and 1 mA and
* ss_hot at 1.2 V and 2 mA, are typed from runs with 150 cycles of leveling,
* and ss_cold at 1.2 V and 1 mA again from the start figures of the CI run
* of commit 83598ce, which still refused it (+0.053 %).
* the tables must be typed again after a change of the cells: typed from
* commit 8566283, they left those two windows drifting by +0.083 and
* +0.139 % once the power path and the matched comparators had moved the
* settled emf by about 1.5 %. a deck cannot see the temperature in .param, so b sources
* pick the corner from temper and vrail, and a corner that is none of the
* four takes the figures of the one that shares its temperature and vrail.
.func start(a12, a14, a16, b12) {(vdd < 1.4 ? a12+(a14-a12)*(vdd-1.2)/0.2 : a14+(a16-a14)*(vdd-1.4)/0.2)
+ +(b12-a12)*(iload-1m)/1m}
.func corner(t, r, typical, cold, hot, fast) {t < 0 ? cold : (t > 50 ? (r > 3 ? fast : hot) : typical)}

.param vout_tt={start(2.1173, 2.5281, 2.9326, 1.9495)}
.param vout_ss_cold={start(2.0933, 2.5075, 2.9047, 1.8452)}
.param vout_ss_hot={start(2.0185, 2.4452, 2.8489, 1.7017)}
.param vout_ff_hot={start(2.1194, 2.4768, 2.8309, 1.9316)}

.param vd_tt={start(1.1389, 1.3489, 1.5565, 1.1118)}
.param vd_ss_cold={start(1.1219, 1.3316, 1.5331, 1.0587)}
.param vd_ss_hot={start(1.0817, 1.2997, 1.5045, 0.9798)}
.param vd_ff_hot={start(1.1564, 1.3473, 1.5377, 1.1102)}

* coil current, ma
.param coil_tt={start(16.978, 19.614, 22.205, 19.247)}
.param coil_ss_cold={start(16.748, 19.312, 21.805, 18.746)}
.param coil_ss_hot={start(16.429, 19.033, 21.540, 18.099)}
.param coil_ff_hot={start(17.372, 19.800, 22.190, 19.307)}

* phase, degrees
.param phase_tt={start(12.13, 11.87, 11.32, 16.90)}
.param phase_ss_cold={start(12.03, 11.51, 10.79, 17.29)}
.param phase_ss_hot={start(10.62, 10.35, 9.83, 15.15)}
.param phase_ff_hot={start(12.95, 12.93, 12.61, 16.94)}

* emf, mv
.param emf_tt={start(444.48, 467.02, 490.96, 755.30)}
.param emf_ss_cold={start(439.96, 461.84, 485.38, 750.87)}
.param emf_ss_hot={start(442.67, 464.60, 487.09, 752.99)}
.param emf_ff_hot={start(450.89, 470.62, 490.64, 759.50)}

bstart_vout start_vout 0 v={start_scale}*corner(temper, {vrail}, {vout_tt}, {vout_ss_cold}, {vout_ss_hot}, {vout_ff_hot})
bstart_vd start_vd 0 v=corner(temper, {vrail}, {vd_tt}, {vd_ss_cold}, {vd_ss_hot}, {vd_ff_hot})
bstart_coil start_coil 0 v=1m*corner(temper, {vrail}, {coil_tt}, {coil_ss_cold}, {coil_ss_hot}, {coil_ff_hot})
bstart_phase start_phase 0 v=({3.141592653589793/180})*corner(temper, {vrail}, {phase_tt}, {phase_ss_cold}, {phase_ss_hot}, {phase_ff_hot})
bstart_emf start_emf 0 v=1m*corner(temper, {vrail}, {emf_tt}, {emf_ss_cold}, {emf_ss_hot}, {emf_ff_hot})
rstart_vout start_vout 0 1g
rstart_vd start_vd 0 1g
rstart_coil start_coil 0 1g
rstart_phase start_phase 0 1g
rstart_emf start_emf 0 1g

* the emf is capped at three times a power estimate that holds at every point
.param power_estimate={2*vdd*(iload+220u)+132*(iload+220u)*(iload+220u)}
.param emf_limit={3*vdd*(1+2*power_estimate*rparallel/(vdd*vdd))/qcoil}

* the step cap is 0.25 ns. at 0.5 ns some runs stalled with a time step too
* small at switch edges. on the extracted core 0.25 ns read vout_ratio within
* 0.002, pce within 0.1 point and reverse charge within 0.02 point of 0.125 ns
.param t_step=0.25n

* leveling
* the loop waits for the first two cycles, in which the comparators leave
* their starting state, then levels the vin peak, and its proportional part
* fades out over the last four cycles before the freeze. the window is taken
* at the frozen emf, so that the loop cannot hold the settle checks true
* (Design failures, Benches). 30 cycles at 1 mA were enough at the nominal
* corners, but left mismatch samples drifting by up to 0.135 % in the window,
* since their settled state lies up to 0.4 % from the warm start. from the
* warm starts typed on the present cells, 40 cycles at 1 mA left every point
* of CI at 1.4 and 1.6 V and the six mismatch samples at tt drifting by at
* most 0.021 %, but ss_cold at 1.2 V by +0.081 %, so 1.2 V keeps 50. the
* window starts 3 cycles after the freeze: from 0 to 10 cycles after it the
* drift across the window moved by at most 0.003 % (tt with its six mismatch
* samples, ss_cold at 1.2 V and 2 mA, ff_hot at 1.6 V and 1 mA)
.param cycles_level={iload > 1.5m ? 60 : (vdd < 1.3 ? 50 : 40)} cycles_settle=3 cycles_window=20
.param t_loop={2*period} fine_cycles=4 t_fine={(cycles_level-fine_cycles)*period}
.param t_freeze={cycles_level*period}
.param t_save={(cycles_level+cycles_settle-1)*period}
.param t_stop={(cycles_level+cycles_settle+cycles_window+1)*period}

* with the loop of the startup bench (gain 30, 0.33 us) vout still drifted
* by 0.07 to 0.1 % across the window at ss_cold and ss_hot after 70 cycles,
* and a gain of 45 left ff_hot at 2 mA unsettled
.param loop_gain=36 loop_tau=0.25u
.include tank.inc

* operating point
* the nodes between stacked off devices in the comparators, and the switched
* ends of the core's hold capacitors, have no dc path but leakage, so every
* node gets 10 gohm, which draws 0.3 nA at 3.2 V. the plain newton
* iterations from 0 V ran away to nan on every node at some corners, so they
* are skipped.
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
* the sink fades out near 0 V so that it cannot pull vout below vss
cout vout 0 1n
bload vout 0 i=({iload})*tanh(max(v(vout),0)/0.02)

* starting state
* sources hold it through the operating point and let go at 0.2 ns, those on
* the detector's latch node above and the gates at 2 ns. the operating point
* is taken in the start-up state, su at vout and sub at vss, and su falls
* from 0.2 ns to 2 ns. with su low the operating point failed at tt and
* ff_hot on the startup bench, where the comparators' hold-off loops and the
* detector's latch are free.
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-v(start_vd))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-v(start_vout))
bhold_su xdut.su 0 i=100*(v(hold)+v(start))*v(xdut.su)
bhold_sub xdut.sub 0 i=100*(v(hold)+v(start))*(v(xdut.sub)-v(vout))
bhold_above xdut.xstartup.above 0 i=100*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_gn xdut.xcore.gn 0 i=100*(v(hold)+v(start))*v(xdut.xcore.gn)
bhold_gp xdut.xcore.gp 0 i=100*(v(hold)+v(start))*(v(xdut.xcore.gp)-v(vout))

.save v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(amplitude)
+ v(xdut.vd) i(lcoil) v(start_phase)

.csparam vdd={vdd}
.csparam iload={iload}
.csparam t_step={t_step}
.csparam t_save={t_save}
.csparam t_stop={t_stop}
.csparam cycles_window={cycles_window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no transient fallback, since the post step refuses a run that used one
optran 0 1 1 0 10n 0
tran $&t_step $&t_stop $&t_save
wrdata doubler.txt v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(amplitude) v(xdut.vd) i(lcoil) v(start_phase)
echo "vdd $&vdd" > doubler_setup.txt
echo "iload $&iload" >> doubler_setup.txt
echo "cycles_window $&cycles_window" >> doubler_setup.txt
.endc

.end
