* pnp_05v5 W3p40L3p40 diode-connected, V_EB at 5, 10 and 20 uA

* collector and base grounded, current into the emitter
Xq5 0 0 e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq10 0 0 e10 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq20 0 0 e20 sky130_fd_pr__pnp_05v5_W3p40L3p40
I5 0 e5 5u
I10 0 e10 10u
I20 0 e20 20u

.control
set num_threads=1
set numdgt=10
op
let veb_5u = v(e5)
let veb_10u = v(e10)
let veb_20u = v(e20)
print veb_5u
print veb_10u
print veb_20u
.endc
.end
