* res_xhigh_po 0.69 um wide at three lengths, 0.1 V across

* r1 end and substrate grounded, which leaves the substrate voltage term at one
Xr5p6 a5p6 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=5.6
Xr22p4 a22p4 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=22.4
Xr44p8 a44p8 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=44.8
V5p6 a5p6 0 0.1
V22p4 a22p4 0 0.1
V44p8 a44p8 0 0.1

.control
set num_threads=1
set numdgt=10
op
let r_l5p6 = v(a5p6) / -i(v5p6)
let r_l22p4 = v(a22p4) / -i(v22p4)
let r_l44p8 = v(a44p8) / -i(v44p8)
print r_l5p6
print r_l22p4
print r_l44p8
.endc
.end
