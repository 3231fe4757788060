operating point not found with the transient fallback deselected
* node c has a capacitor and a current source only, so the matrix is singular at dc
v1 a 0 sin(0 1 1meg)
b1 0 c i=1m*v(a)
c1 c 0 1p
.option noopiter
.control
set num_threads=1
optran 0 1 1 0 10n 0
tran 10n 2u
.endc
.end
