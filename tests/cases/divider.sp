V1 top 0 dc 1.8 pwl(0 0 1u 1.8)
R1 top mid 1k
R2 mid 0 2k
.control
op
echo "vmid = $&v(mid)"
echo "isupply = $&i(v1)"
tran 10n 1u
meas tran vavg avg v(mid) from=0 to=1u
meas tran half when v(mid)=0.6
.endc
