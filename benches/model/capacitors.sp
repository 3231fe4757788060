kobnfc_doubler pump capacitor and wire load at the corner

.include $SIGNOFF_HEADER

* one pump capacitor device, of the size that the runner writes, and a 1 pF
* wire load, each driven by 1 V of ac
.include stimulus.inc
xpump top 0 cap_cmim w={pump_w} l={pump_l}
xwire wire 0 cparasitic c=1p
vtop top 0 dc 0 ac 1
vwire wire 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 13.56meg 13.56meg
let c_pump = -imag(i(vtop))/(2*pi*13.56e6)
let c_wire = -imag(i(vwire))/(2*pi*13.56e6)
echo "c_pump $&c_pump" > capacitors_result.txt
echo "c_wire $&c_wire" >> capacitors_result.txt
.endc

.end
