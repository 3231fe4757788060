operating point found by the transient fallback
* node c has a capacitor and a current source only, so the matrix is singular at dc
v1 a 0 sin(0 1 1meg)
b1 0 c i=1m*v(a)
c1 c 0 1p
.option noopiter
.control
set num_threads=1
tran 10n 2u
.endc
.end
