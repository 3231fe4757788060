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
* vout starts at its expected level with su low, so the comparators run from
* the first cycle and the slow pole of vout is barely excited. the input power
* is the output and the ip's own current times vout plus a conduction loss, and
* the emf follows from it, trimmed to the tank's detuning. the figures fit the
* extracted runs at tt 1.4 V 1 mA and tt 1.2 V 2 mA.
.param ratio_estimate=0.968 rout_estimate=169 iown_estimate=220u rloss_estimate=132
.param emf_trim=0.969
* the doubler's current steepens vin at its zero crossings, and the settled
* runs at tt 1.4 V 1 mA and tt 1.2 V 2 mA both carried 19.5 mA in the coil
* there, against 14 to 16 mA for a sine of the same peak
.param coil_start=19.5m
.param vout_estimate={2*vdd*ratio_estimate-rout_estimate*iload}
.param vout_start={start_scale*vout_estimate}
.param itotal_estimate={iload+iown_estimate}
.param power_estimate={vout_estimate*itotal_estimate+rloss_estimate*itotal_estimate*itotal_estimate}
.param rac_estimate={vdd*vdd/(2*power_estimate)}
.param emf_start={emf_trim*vdd*(1+rparallel/rac_estimate)/qcoil}

* the step cap is 0.25 ns. at 0.5 ns some runs stalled with a time step too
* small at switch edges. on the extracted core 0.25 ns read vout_ratio within
* 0.002, pce within 0.1 point and reverse charge within 0.02 point of 0.125 ns
.param t_step=0.25n
* the leveling loop holds the vin peak through the window as well, and the
* emf is not frozen. with the emf frozen after 70 cycles, the window at
* ss_cold, 1.2 V and 2 mA drifted by -0.49 %, and after 130 cycles by -0.2 %,
* since the loop's last correction and the slow pole of vout against a frozen
* coil then decay over more than 100 cycles. with the loop held on, that
* window still drifted by +0.16 % after 80 cycles, as the loop rings longer
* at 2 mA, and by -0.03 % after 110 (Design failures, Windows refused for
* drift).
.param cycles_level={iload > 1.5m ? 100 : 70} cycles_settle=10 cycles_window=20
.param t_save={(cycles_level+cycles_settle-1)*period}
.param t_stop={(cycles_level+cycles_settle+cycles_window+1)*period}
.param t_freeze={2*t_stop}

* with the loop of the startup bench (gain 30, 0.33 us) vout still drifted
* by 0.07 to 0.1 % across the window at ss_cold and ss_hot after 70 cycles,
* and a gain of 45 left ff_hot at 2 mA unsettled
.param loop_gain=36 loop_tau=0.25u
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
* the sink fades out near 0 V so that it cannot pull vout below vss
cout vout 0 1n
bload vout 0 i=({iload})*tanh(max(v(vout),0)/0.02)

* starting state
* sources hold it through the operating point and let go at 0.2 ns, those on
* su, sub, the detector's latch node above and the gates at 2 ns. holding
* above and the gates besides su and sub lets the operating point converge
* without the transient fallback in most cases (Design failures, Benches).
* vd starts with c_in charged to the peak.
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-({vdd}))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-({vout_start}))
bhold_su xdut.su 0 i=100*(v(hold)+v(start))*v(xdut.su)
bhold_sub xdut.sub 0 i=100*(v(hold)+v(start))*(v(xdut.sub)-v(vout))
bhold_above xdut.xstartup.above 0 i=100*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_gn xdut.xcore.gn 0 i=100*(v(hold)+v(start))*v(xdut.xcore.gn)
bhold_gp xdut.xcore.gp 0 i=100*(v(hold)+v(start))*(v(xdut.xcore.gp)-v(vout))

.save v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(amplitude)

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
* where the operating point still fails, the transient fallback runs on a
* finer step and for longer than by default, which the default failed at
* tt and 1.2 V
optran 1 1 1 10p 200n 0
tran $&t_step $&t_stop $&t_save
wrdata doubler.txt v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(amplitude)
echo "vdd $&vdd" > doubler_setup.txt
echo "iload $&iload" >> doubler_setup.txt
echo "cycles_window $&cycles_window" >> doubler_setup.txt
.endc

.end
