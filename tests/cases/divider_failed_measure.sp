V1 top 0 dc 1.8 pwl(0 0 1u 1.8)
R1 top mid 1k
R2 mid 0 2k
.control
tran 10n 1u
meas tran half when v(mid)=0.6
meas tran never when v(mid)=2
.endc
