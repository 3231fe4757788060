.subckt core vd vout vss su sub vgnr vgpr ibn ibp on_n1 on_n0 off_n1 off_n0 on_p1 on_p0 off_p1 off_p0
.ends core
