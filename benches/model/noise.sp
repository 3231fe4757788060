kobnfc_doubler comparator noise at the trip level

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* klu breaks .noise, so the default sparse solver is restored
.option sparse

* kobnfc.blocks writes the trip levels vd_n and vd_p, the probes sense_n and
* sense_p on each comparator's sense node, and sources that hold the nodes of
* the arming loop (hold, arm_on, short) in the idle state. without them the
* operating point at the trip level failed, since the loop switches the foot
* and the load around the input pair.
.include stimulus.inc

.option rshunt=1e10

* active mode, default offset codes
vsupply vout 0 {vrail}
vsu su 0 0
vsub sub vout 0
vcode_high code_high vout 0
vcode_low code_low 0 0
vvd vd 0 dc {vd_n} ac 1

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

* rppd alone, to show that the kit's poly resistor makes thermal noise
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=1u l=10u

.csparam vd_p={vd_p}
.csparam f_low={f_low}

.control
set num_threads=1
noise v(sense_n) vvd dec 20 $&f_low 100g
let n_total = onoise_total
echo "n_total $&n_total" > noise_result.txt
setplot previous
let n_gain = onoise_spectrum[0]/inoise_spectrum[0]
echo "n_gain $&n_gain" >> noise_result.txt
alter vvd dc=$&vd_p
noise v(sense_p) vvd dec 20 $&f_low 100g
let p_total = onoise_total
echo "p_total $&p_total" >> noise_result.txt
setplot previous
let p_gain = onoise_spectrum[0]/inoise_spectrum[0]
echo "p_gain $&p_gain" >> noise_result.txt
op
let r_test = v(rtest)/1e-6
echo "r_test $&r_test" >> noise_result.txt
noise v(rtest) itest lin 2 1k 2k
setplot previous
let r_noise = onoise_spectrum[0]
echo "r_noise $&r_noise" >> noise_result.txt
.endc

.end
