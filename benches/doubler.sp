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

.param fc=13.56meg period={1/fc} omega={2*3.141592653589793*fc}
.param lcoil=1u qcoil=20
.param rcoil={omega*lcoil/qcoil}
.param rparallel={qcoil*omega*lcoil}
.param cin_estimate=10p
.param ctune={1/(omega*omega*lcoil)-cin_estimate}

* warm start
* vout starts near its expected level with su low, so the comparators run from
* the first cycle and the slow pole of vout is barely excited
.param ratio_estimate=0.9
.param pce_estimate=0.75
.param vout_estimate={2*vdd*ratio_estimate-300*(iload-1m)}
.param vout_start={start_scale*vout_estimate}
.param rac_estimate={vdd*vdd*pce_estimate/(2*vout_estimate*iload)}
.param emf_start={vdd*(1+rparallel/rac_estimate)/qcoil}

.param loop_gain=30 loop_tau=0.33u emf_limit={3*emf_start}
* the step cap is 0.125 ns. at 0.5 ns some runs stalled with a time step too
* small at switch edges, and 0.25 ns read vout_ratio about 0.004 high
.param t_step=0.125n
.param cycles_level=70 cycles_settle=10 cycles_window=20
.param t_freeze={cycles_level*period}
.param t_save={(cycles_level+cycles_settle-1)*period}
.param t_stop={(cycles_level+cycles_settle+cycles_window+1)*period}

* coil and tuning
* numparam pastes each {expression} into a b source as text, so every one
* is bracketed
* the emf starts at vdd/qcoil so that the operating point puts the tank
* current of the steady sine in the coil, then follows the loop
bemf emf 0 v=v(amplitude)*cos(({omega})*time)+(({vdd/qcoil})-v(amplitude))*max(0,1-time/0.1n)
rcoil emf coil {rcoil}
* coil self-capacitance and pad
ccoil coil 0 1p
lcoil coil tank {lcoil}
ctune tank 0 {ctune}
vpin tank vin 0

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

* vin peak, once a cycle
* vin peaks near a quarter period and is lowest near three quarters, so the
* tracker is read at 0.60 and cleared at 0.70 of each period
* the tracker charges through a smooth rectifier, because the corner of max()
* at the peak of vin stalled the transient with a time step too small
btrack 0 peak_track i=5m*((v(vin)-v(peak_track))+sqrt((v(vin)-v(peak_track))^2+1e-8))
ctrack peak_track 0 1p
bclear peak_track 0 i=10m*v(clear)*v(peak_track)
vclear clear 0 pulse(0 1 {0.70*period} 1n 1n {0.06*period} {period})
bsample 0 peak_hold i=10m*v(sample)*(v(peak_track)-v(peak_hold))
chold peak_hold 0 1p
vsample sample 0 pulse(0 1 {0.60*period} 1n 1n {0.06*period} {period})

* emf leveling
* proportional and integral, with the gain over qcoil because the peak moves
* by qcoil times the emf once vout has followed. an integrator alone rings
* against the slow pole of vout. the freeze keeps only the integral, since
* the proportional part carries the scatter of the sampled peak. the emf is
* capped so that a failed operating point cannot wind the loop up to tens of
* volts at vin. camp is numerically the integral time.
vrun run 0 pwl(0 1 {t_freeze} 1 {t_freeze+1n} 0)
bintegrate 0 integral i=({loop_gain/qcoil})*v(run)*(({vdd})-v(peak_hold))
+ *(v(peak_hold) < ({vdd}) ? v(integral) < ({emf_limit}) : v(integral) > 0)
camp integral 0 {loop_tau}
rintegral integral 0 1e15
bamplitude amplitude 0 v=min(max(v(integral)+({loop_gain/qcoil})*v(run)*(({vdd})-v(peak_hold)),0),({emf_limit}))

* starting state
* sources hold it through the operating point and let go within 0.2 ns. .ic
* would do the same, but where the operating point fails ngspice falls back to
* a transient one that drops every .ic and starts vout from 0 V. vd starts with
* c_in charged to the peak, at the rising zero crossing of vin.
vhold hold 0 pwl(0 1 0.1n 1 0.2n 0)
bhold_vin vin 0 i=100*v(hold)*v(vin)
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-({vdd}))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-({vout_start}))
bhold_su xdut.su 0 i=100*v(hold)*v(xdut.su)
bhold_sub xdut.sub 0 i=100*v(hold)*(v(xdut.sub)-({vout_start}))
bhold_track peak_track 0 i=100*v(hold)*v(peak_track)
bhold_peak peak_hold 0 i=100*v(hold)*(v(peak_hold)-({vdd}))
bhold_integral integral 0 i=100*v(hold)*(v(integral)-({emf_start}))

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
* where the operating point fails, the transient fallback runs on a finer step
* and for longer than by default, which failed at tt and 1.2 V
optran 1 1 1 10p 200n 0
tran $&t_step $&t_stop $&t_save
wrdata doubler.txt v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(amplitude)
echo "vdd $&vdd" > doubler_setup.txt
echo "iload $&iload" >> doubler_setup.txt
echo "cycles_window $&cycles_window" >> doubler_setup.txt
.endc

.end
