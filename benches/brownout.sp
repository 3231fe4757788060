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

.param fc=13.56meg period={1/fc} omega={2*3.141592653589793*fc}
.param lcoil=1u qcoil=20
.param rcoil={omega*lcoil/qcoil}
.param rparallel={qcoil*omega*lcoil}
.param cin_estimate=10p
.param ctune={1/(omega*omega*lcoil)-cin_estimate}

* warm start
* vout starts near its expected level with su low and the power-good latch
* set, so the load is on from the first cycle
.param ratio_estimate=0.9 pce_estimate=0.75
.param vout_start={2*vdd*ratio_estimate-300*(iload-1m)}
.param rac_estimate={vdd*vdd*pce_estimate/(2*vout_start*iload)}
.param emf_start={vdd*(1+rparallel/rac_estimate)/qcoil}

* schedule
* leveling, then the emf frozen for the rest of the run
.param cycles_level=70
.param t_freeze={cycles_level*period}
.param t_dip={t_freeze+2u}
.param t_restore={t_dip+dip_length}
.param t_stop={t_restore+recover}
* the step cap of the startup bench
.param t_step=0.25n t_sample=10n

* tank, written in place
* the same coil, tuning, peak tracker and leveling loop as the doubler bench,
* with the emf scaled by the node emf_scale
.param loop_gain=30 loop_tau=0.33u emf_limit={3*emf_start}

bemf emf 0 v=v(emf_scale)*(v(amplitude)*cos(({omega})*time)+(({vdd/qcoil})-v(amplitude))*max(0,1-time/0.1n))
rcoil emf coil {rcoil}
ccoil coil 0 1p
lcoil coil tank {lcoil}
ctune tank 0 {ctune}
vpin tank vin 0

btrack 0 peak_track i=5m*((v(vin)-v(peak_track))+sqrt((v(vin)-v(peak_track))^2+1e-8))
ctrack peak_track 0 1p
rtrack peak_track 0 10g
bclear peak_track 0 i=10m*v(clear)*v(peak_track)
vclear clear 0 pulse(0 1 {0.70*period} 1n 1n {0.06*period} {period})
bsample 0 peak_hold i=10m*v(sample)*(v(peak_track)-v(peak_hold))
chold peak_hold 0 1p
rhold peak_hold 0 10g
vsample sample 0 pulse(0 1 {0.60*period} 1n 1n {0.06*period} {period})

vrun run 0 pwl(0 1 {t_freeze} 1 {t_freeze+1n} 0)
bintegrate 0 integral i=({loop_gain/qcoil})*v(run)*(({vdd})-v(peak_hold))
+ *(v(peak_hold) < ({vdd}) ? v(integral) < ({emf_limit}) : v(integral) > 0)
camp integral 0 {loop_tau}
rintegral integral 0 10g
bamplitude amplitude 0 v=min(max(v(integral)+({loop_gain/qcoil})*v(run)*(({vdd})-v(peak_hold)),0),({emf_limit}))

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
vhold hold 0 pwl(0 1 0.1n 1 0.2n 0)
bhold_vin vin 0 i=100*v(hold)*v(vin)
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-({vdd}))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-({vout_start}))
bhold_su xdut.su 0 i=100*v(hold)*v(xdut.su)
bhold_sub xdut.sub 0 i=100*v(hold)*(v(xdut.sub)-({vout_start}))
bhold_timer xdut.xpower_good.timer 0 i=100*v(hold)*(v(xdut.xpower_good.timer)-({vout_start}))
bhold_waiting xdut.xpower_good.waiting 0 i=100*v(hold)*v(xdut.xpower_good.waiting)
bhold_track peak_track 0 i=100*v(hold)*v(peak_track)
bhold_peak peak_hold 0 i=100*v(hold)*(v(peak_hold)-({vdd}))
bhold_integral integral 0 i=100*v(hold)*(v(integral)-({emf_start}))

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
optran 1 1 1 10p 200n 0
tran $&t_sample $&t_stop 0 $&t_step
* a 10 ns grid keeps the file small and still resolves the edges of pg
linearize v(peak_hold) v(vout) v(pg) v(xdut.su) v(emf_scale) v(amplitude)
wrdata brownout.txt v(peak_hold) v(vout) v(pg) v(xdut.su) v(emf_scale) v(amplitude)
echo "vdd $&vdd" > brownout_setup.txt
echo "t_dip $&t_dip" >> brownout_setup.txt
echo "t_restore $&t_restore" >> brownout_setup.txt
.endc

.end
