wrdata sample for the reader test

.subckt stub pin
r1 pin su 1k
r2 su 0 1k
.ends stub

vsource vin 0 sin(0 1.4 13.56meg)
vpin vin pin 0
xdut pin stub

.control
set wr_singlescale
set wr_vecnames
tran 5n 20n
wrdata wrdata_sample.txt v(vin) i(vpin) v(xdut.su)
.endc

.end
