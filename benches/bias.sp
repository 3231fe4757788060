kobnfc_doubler bias start-up testbench

.param ramp_slow=100u ramp_fast=100n
.param t_settle=102u t_stop=104u
* half of the 2 uA that each comparator output carries at typical
.param i_started=1u

* supplies
vslow supply_slow 0 pwl(0 0 {ramp_slow} {vrail})
vfast supply_fast 0 pwl(0 0 {ramp_fast} {vrail})

* comparator bias input
* the ib pin of each comparator is a pmos diode under a rail switch, which
* also carries the currents of that comparator's mirrors, so they are drawn
* here with their drains at vss. the switch is on, as it is once su is low.
.subckt ib_load ib supply mirror_width=1u mirror_fingers=1
xrail rail 0 supply supply sg13_hv_pmos w=10u l=0.5u ng=2
xdiode ib ib rail supply sg13_hv_pmos w=1u l=0.5u ng=1
xmirrors 0 ib rail supply sg13_hv_pmos w={mirror_width} l=0.5u ng={mirror_fingers}
.ends ib_load

* slow copy
* the level detector's mirror on isu and the power-good timer's on ipg are pmos
* diodes of their size
xslow supply_slow 0 ibn_slow ibp_slow isu_slow bok_slow ipg_slow bias
vsense_slow load_slow ibn_slow 0
xloadn_slow load_slow supply_slow ib_load mirror_width=33.5u mirror_fingers=11
xloadp_slow ibp_slow supply_slow ib_load mirror_width=2.5u mirror_fingers=3
xloadsu_slow isu_slow isu_slow supply_slow supply_slow sg13_hv_pmos w=4u l=2u ng=1
xloadpg_slow ipg_slow ipg_slow supply_slow supply_slow sg13_hv_pmos w=1u l=2u ng=1

* fast copy
xfast supply_fast 0 ibn_fast ibp_fast isu_fast bok_fast ipg_fast bias
vsense_fast load_fast ibn_fast 0
xloadn_fast load_fast supply_fast ib_load mirror_width=33.5u mirror_fingers=11
xloadp_fast ibp_fast supply_fast ib_load mirror_width=2.5u mirror_fingers=3
xloadsu_fast isu_fast isu_fast supply_fast supply_fast sg13_hv_pmos w=4u l=2u ng=1
xloadpg_fast ipg_fast ipg_fast supply_fast supply_fast sg13_hv_pmos w=1u l=2u ng=1

* wire loads of kobnfc_doubler
xwibn_slow ibn_slow 0 cparasitic c=50f
xwibp_slow ibp_slow 0 cparasitic c=50f
xwisu_slow isu_slow 0 cparasitic c=50f
xwipg_slow ipg_slow 0 cparasitic c=50f
xwbok_slow bok_slow 0 cparasitic c=30f
xwibn_fast ibn_fast 0 cparasitic c=50f
xwibp_fast ibp_fast 0 cparasitic c=50f
xwisu_fast isu_fast 0 cparasitic c=50f
xwipg_fast ipg_fast 0 cparasitic c=50f
xwbok_fast bok_fast 0 cparasitic c=30f

.save i(vsense_slow) i(vsense_fast) i(vslow) i(vfast) v(bok_slow) v(bok_fast)

.csparam vrail={vrail}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.csparam i_started={i_started}

.control
set num_threads=1
tran 2n $&t_stop

* meas prints its own result line, which would read as a figure
meas tran current_slow avg i(vsense_slow) from=$&t_settle to=$&t_stop > /dev/null
meas tran current_fast avg i(vsense_fast) from=$&t_settle to=$&t_stop > /dev/null
meas tran supply_slow avg i(vslow) from=$&t_settle to=$&t_stop > /dev/null
meas tran flag_slow min v(bok_slow) from=$&t_settle to=$&t_stop > /dev/null
meas tran flag_fast min v(bok_fast) from=$&t_settle to=$&t_stop > /dev/null

let islow_ua = 1e6*current_slow
let ifast_ua = 1e6*current_fast
let isupply_ua = -1e6*supply_slow
let bok_slow_ratio = flag_slow/vrail
let bok_fast_ratio = flag_fast/vrail
print islow_ua
print ifast_ua
print isupply_ua
print bok_slow_ratio
print bok_fast_ratio

* a copy that never started carries only leakage, and two dead copies would
* give a ratio near one, so no ratio unless both carry half their current
if current_slow > i_started & current_fast > i_started
  let start_ratio = current_slow/current_fast
  print start_ratio
else
  echo "no start_ratio: a copy carries less than i_started"
end
.endc

.end
