V1 top 0 1.8
R1 top mid 1k
X2 mid 0 no_such_cell
.control
op
echo "vmid = $&v(mid)"
.endc
