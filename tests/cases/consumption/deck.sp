kobnfc_doubler consumption test deck

.include ../cells/kobnfc_doubler.spice

xdut vin vout 0 kobnfc_doubler

.save v(vin) v(vout)

.control
tran 1n 1u
wrdata doubler.txt v(vin) v(vout)
.endc

.end
