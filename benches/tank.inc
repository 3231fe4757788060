* parameters from the deck, which must set every one, since a .param here
* would override the deck's
* emf_limit: cap of the emf amplitude, V
* t_loop: start of leveling, s
* t_fine: from here on the proportional part fades out over fine_cycles, s
* t_freeze: end of leveling, s
* loop_gain, loop_tau: gain and integral time of the leveling loop
* cold, emf_frozen: cold=1 runs at the fixed emf emf_frozen with every hold off;
* both are 0 unless the deck changes them with alterparam

* nodes from the deck, constant voltages
* start_emf: first emf amplitude of the leveling loop, V
* start_phase: phase of the emf at the start, rad
* start_coil: coil current at the start, A

* nodes
* vin: the ip's input, fed through the ammeter vpin, at its rising zero
* crossing at the start
* emf_scale: scales the emf, 1 V unless a deck drives it
* hold: 1 V through the operating point, 0 from 0.2 ns on
* start: 1 V from 0.2 ns to 2 ns, for holds that let go later
* amplitude: emf amplitude of the leveling loop

.param fc=13.56meg period={1/fc} omega={2*3.141592653589793*fc}
.param lcoil=1u qcoil=20
.param rcoil={omega*lcoil/qcoil}
.param rparallel={qcoil*omega*lcoil}
.param cin_estimate=10p
.param ctune={1/(omega*omega*lcoil)-cin_estimate}
.param cold=0 emf_frozen=0

* emf scale
* 1 kohm lets a deck's own source on emf_scale override the default
vscale_default scale_default 0 1
rscale_default scale_default emf_scale 1k

* coil and tuning
* numparam pastes each {expression} into a b source as text, so every one
* is bracketed
* the leveled emf starts at start_coil*rcoil so that the operating point puts
* the tank current of the steady state in the coil, then follows the loop at
* the phase that vin lags it by in steady state
bemf emf 0 v=v(emf_scale)*(({1-cold})*(v(amplitude)*cos(({omega})*time+v(start_phase))
+ +(v(start_coil)*({rcoil})-v(amplitude)*cos(v(start_phase)))*max(0,1-time/0.1n))+({cold*emf_frozen})*sin(({omega})*time))
rcoil emf coil {rcoil}
* coil self-capacitance and pad
ccoil coil 0 1p
lcoil coil tank {lcoil}
ctune tank 0 {ctune}
vpin tank vin 0

* vin peak, once a cycle
* vin peaks near a quarter period and is lowest near three quarters, so the
* tracker is read at 0.60 and cleared at 0.70 of each period
* the tracker charges through a smooth rectifier, because the corner of max()
* at the peak of vin stalled the transient with a time step too small
btrack 0 peak_track i=5m*((v(vin)-v(peak_track))+sqrt((v(vin)-v(peak_track))^2+1e-8))
ctrack peak_track 0 1p
rtrack peak_track 0 10g
bclear peak_track 0 i=10m*v(clear)*v(peak_track)
vclear clear 0 pulse(0 1 {0.70*period} 1n 1n {0.06*period} {period})
bsample 0 peak_hold i=10m*v(sample)*(v(peak_track)-v(peak_hold))
chold peak_hold 0 1p
rhold peak_hold 0 10g
vsample sample 0 pulse(0 1 {0.60*period} 1n 1n {0.06*period} {period})

* emf leveling
* proportional and integral, with the gain over qcoil because the peak moves
* by qcoil times the emf once vout has followed. an integrator alone rings
* against the slow pole of vout. the proportional part carries the scatter
* of the sampled peak, so it fades out before the freeze, which keeps only
* the integral. the emf is capped so that a failed operating point
* cannot wind the loop up to tens of volts at vin. camp is numerically the
* integral time.
vrun run 0 pwl(0 0 {t_loop} 0 {t_loop+1n} 1 {t_freeze} 1 {t_freeze+1n} 0)
vcoarse coarse 0 pwl(0 1 {t_fine} 1 {t_fine+fine_cycles*period} 0)
bintegrate 0 integral i=({loop_gain/qcoil})*v(run)*(({vdd})-v(peak_hold))
+ *(v(peak_hold) < ({vdd}) ? v(integral) < ({emf_limit}) : v(integral) > 0)
camp integral 0 {loop_tau}
rintegral integral 0 10g
bamplitude amplitude 0 v=min(max(v(integral)+({loop_gain/qcoil})*v(run)*v(coarse)*(({vdd})-v(peak_hold)),0),({emf_limit}))

* starting state of the tank
* sources hold it through the operating point and let go within 0.2 ns. .ic
* would do the same, but where the operating point fails ngspice falls back to
* a transient one that drops every .ic. vin starts at its rising zero crossing.
vhold hold 0 pwl(0 1 0.1n 1 0.2n 0)
vstart start 0 pwl(0 0 0.1n 0 0.2n 1 2n 1 2.1n 0)
bhold_vin vin 0 i=({100*(1-cold)})*v(hold)*v(vin)
bhold_track peak_track 0 i=({100*(1-cold)})*v(hold)*v(peak_track)
bhold_peak peak_hold 0 i=({100*(1-cold)})*v(hold)*(v(peak_hold)-({vdd}))
bhold_integral integral 0 i=({100*(1-cold)})*v(hold)*(v(integral)-v(start_emf))
