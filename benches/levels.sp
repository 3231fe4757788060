kobnfc_doubler start-up levels testbench

.include ../cells/bias.spice
.include ../cells/startup.spice

* vout ramp
* 200 us per volt. at 400 us per volt release_v fell and return_v rose by 2.6
* to 3.7 mV at ss_cold and ff_hot
.param us_per_volt=200
.param v_top=2.6 v_bottom=1.2 t_top=20u
.param t_rise={v_top*us_per_volt*1u}
.param t_fall={(v_top-v_bottom)*us_per_volt*1u}
.param t_stop={t_rise+t_top+t_fall}

vsupply vout 0 pwl(0 0 {t_rise} {v_top} {t_rise+t_top} {v_top} {t_stop} {v_bottom})

* comparator bias inputs
* the ib pin of each comparator is a pmos diode under a rail switch that su
* turns off, which also carries the currents of that comparator's mirrors, so
* they are drawn here with their drains at vss
.subckt ib_load ib supply su mirror_width=1u mirror_fingers=1
xrail rail su supply supply sg13_hv_pmos w=10u l=0.5u ng=2
xdiode ib ib rail supply sg13_hv_pmos w=1u l=0.5u ng=1
xmirrors 0 ib rail supply sg13_hv_pmos w={mirror_width} l=0.5u ng={mirror_fingers}
.ends ib_load

* blocks, wired as in kobnfc_doubler
xbias vout 0 ibn ibp isu bok ipg bias
xstartup vout 0 isu bok su sub vgnr vgpr startup
xloadn ibn vout su ib_load mirror_width=33.5u mirror_fingers=11
xloadp ibp vout su ib_load mirror_width=2.5u mirror_fingers=3
* the power-good timer's mirror diode
xloadpg ipg ipg vout vout sg13_hv_pmos w=1u l=2u ng=1

* wire loads of kobnfc_doubler
xwibn ibn 0 cparasitic c=50f
xwibp ibp 0 cparasitic c=50f
xwipg ipg 0 cparasitic c=50f
xwisu isu 0 cparasitic c=50f
xwbok bok 0 cparasitic c=30f
xwsu su 0 cparasitic c=80f
xwsub sub 0 cparasitic c=80f
xwvgnr vgnr 0 cparasitic c=50f
xwvgpr vgpr 0 cparasitic c=50f

.save v(vout) v(su)

.csparam t_stop={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n $&t_stop
wrdata levels.txt v(vout) v(su)
.endc

.end
