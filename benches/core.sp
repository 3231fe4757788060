kobnfc_doubler core testbench

.include ../cells/kobnfc_doubler.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/power_good.spice

.param iload=0.001

* offset codes, 1 ties a pin to vout and 0 to vss
.subckt tie pin vout code=0
rhigh pin vout {1+1e12*(1-code)}
rlow pin 0 {1+1e12*code}
.ends tie

.param on_n1=0 on_n0=1 off_n1=0 off_n0=1
.param on_p1=0 on_p0=1 off_p1=0 off_p0=1

.param fc=13.56meg period={1/fc} omega={2*3.141592653589793*fc}

* warm start
* vout and vd start from their settled values at a rising zero crossing of
* vin, as ratios to 2 x vdd and vdd per corner. vout is typed from the CI
* run of commit 50c0689 and vd from runs on the cells of commit 8566283
* (extracted core). b sources pick the corner from temper and
* vrail, as on the doubler bench. with vout started at 2 x vdd x 0.93 and
* c_in at the peak, the window drifted by -0.13 % at ss_hot after 20 cycles
* and by -0.015 % after 30.
.func corner(t, r, typical, cold, hot, fast) {t < 0 ? cold : (t > 50 ? (r > 3 ? fast : hot) : typical)}
bstart_vout start_vout 0 v=({held*held_v})+({2*(1-held)*vdd})*corner(temper, {vrail}, 0.8707, 0.8379, 0.8100, 0.8857)
bstart_vd start_vd 0 v={vdd}*corner(temper, {vrail}, 0.9314, 0.9128, 0.8786, 0.9387)
rstart_vout start_vout 0 1g
rstart_vd start_vd 0 1g

* the step cap is that of the doubler bench. at ss_cold and 1 mA, 0.25 ns
* read vout_ratio within 0.0004 and reverse charge within 0.24 point of
* 0.125 ns (11.835 against 12.07 %)
.param t_step=0.25n
* from that start the windows after 2 to 30 cycles all drift by less than
* 0.05 % and read reverse_pct within 0.02 point of one another. after the
* power path and the matched comparators moved the settled vout by up to
* 0.8 %, the windows after 5 cycles drifted by -0.095 % at ss_cold and
* -0.208 % at ss_hot, so the bench settles for 10
.param cycles_settle=10 cycles_window=20
.param t_save={(cycles_settle-1)*period}
.param t_stop={(cycles_settle+cycles_window+1)*period}

* stiff source
* 0.2 ohm and the pad keep the vin peak within 0.5% of vdd at the pump's
* peak current, while the sine's edges stay those of a real driver
vsource source 0 sin(0 {vdd} {fc})
rsource source pad 0.2
cpad pad 0 1p
vpin pad vin 0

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

* held vout
* held=1 feeds vout from a stiff source at held_v through 10 ohm, with su held
* low and sub at vout once the starting state lets go, so that the comparators
* switch, or fail to, at a vout below the return level
.param held=0 held_v=1.5
vheld held_source 0 {held_v}
rheld held_source vout {10+1e12*(1-held)}
bheld_su xdut.su 0 i=({100*held})*(1-v(hold))*v(xdut.su)
bheld_sub xdut.sub 0 i=({100*held})*(1-v(hold))*(v(xdut.sub)-v(vout))

* starting state
* as on the doubler bench, with su low. with vout held far below the return
* level that operating point failed, so held runs take it in the start-up
* state, su at vout and sub at vss. vd starts at its settled value, at the
* rising zero crossing of vin.
vhold hold 0 pwl(0 1 0.1n 1 0.2n 0)
vstart start 0 pwl(0 0 0.1n 0 0.2n 1 2n 1 2.1n 0)
bhold_vd xdut.vd 0 i=100*v(hold)*(v(xdut.vd)-v(start_vd))
bhold_vout vout 0 i=100*v(hold)*(v(vout)-v(start_vout))
bhold_su xdut.su 0 i=100*(v(hold)*(v(xdut.su)-({held})*v(start_vout))+v(start)*v(xdut.su))
bhold_sub xdut.sub 0 i=100*(v(hold)*(v(xdut.sub)-({1-held})*v(start_vout))+v(start)*(v(xdut.sub)-v(vout)))
bhold_above xdut.xstartup.above 0 i=100*(v(hold)+v(start))*(v(xdut.xstartup.above)-v(vout))
bhold_gn xdut.xcore.gn 0 i=100*(v(hold)+v(start))*v(xdut.xcore.gn)
bhold_gp xdut.xcore.gp 0 i=100*(v(hold)+v(start))*(v(xdut.xcore.gp)-v(vout))

.save v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(source)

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
wrdata core.txt v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.su) v(source)
echo "vdd $&vdd" > core_setup.txt
echo "iload $&iload" >> core_setup.txt
echo "cycles_window $&cycles_window" >> core_setup.txt
.endc

.end
