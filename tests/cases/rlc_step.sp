* second-order steps for the overshoot measure, zeta 0.5, 16.3 % overshoot
vrise in 0 pwl(0 0 5n 0 5.01n 1)
r1 in a 1k
l1 a rise 1u
c1 rise 0 1p

vfall fin 0 pwl(0 1 5n 1 5.01n 0)
r2 fin b 1k
l2 b fall 1u
c2 fall 0 1p

.control
set num_threads=1
tran 10p 40n 0 20p
wrdata rlc_step.txt v(rise) v(fall)
.endc
.end
