operating point found by gmin stepping
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.option noopiter
.control
set num_threads=1
optran 0 1 1 0 10n 0
tran 10n 2u
.endc
.end
