.subckt kobnfc_doubler vin vout vss pg
xcin1 vd vin cap_cmim w=75u l=75u
xcore vd vout vss core
xwvin vin vss cparasitic c=4.9p
xwpad vss vin cparasitic c=100f
xwvd vd vss cparasitic c=0.5p
.ends kobnfc_doubler
