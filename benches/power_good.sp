kobnfc_doubler power good testbench

* su schedule: high through the vout ramp, a long low, a short low, a long low
.param ramp=10u t_first=20u gap=5u quiet=5u
.param long_low=150u short_low=8u edge=10n
.param t_rise_first={t_first+long_low}
.param t_short={t_rise_first+gap}
.param t_second={t_short+short_low+gap}
.param t_stop={t_second+long_low}
* gate of a 100 um hv nmos load switch and its wire
.param cload=0.5p

* supply
vsupply vout 0 pwl(0 0 {ramp} {vrail})
vsense vout supply_pg 0

* start-up output
vstate state 0 pwl(0 1 {t_first} 1 {t_first+edge} 0
+ {t_rise_first} 0 {t_rise_first+edge} 1
+ {t_short} 1 {t_short+edge} 0 {t_short+short_low} 0 {t_short+short_low+edge} 1
+ {t_second} 1 {t_second+edge} 0)
bsu su 0 v=v(vout)*v(state)

* bias, with its other outputs sinking from vout
xbias vout 0 vout vout vout bok ipg bias
xwbok bok 0 cparasitic c=30f
xwipg ipg 0 cparasitic c=50f

xdut supply_pg 0 su ipg pg power_good
cload pg 0 {cload}

.save v(vout) v(su) v(pg) i(vsense)

.csparam short_low={short_low}
.csparam long_low={long_low}
.csparam quiet={quiet}
.csparam t_stop={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&t_stop 0 5n
wrdata power_good.txt v(vout) v(su) v(pg) i(vsense)
echo "short_low $&short_low" > power_good_setup.txt
echo "long_low $&long_low" >> power_good_setup.txt
echo "quiet $&quiet" >> power_good_setup.txt
.endc

.end
