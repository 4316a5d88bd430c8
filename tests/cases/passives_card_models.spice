* resistor card case: the body model carries tc1 as an expression of the sheet parameter

.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
rbody r0 r1 rbody_model r = 1k
.model rbody_model r tc1 = 9.9e-3
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.05}
rend1 r0 t1 reshead r = {100}
rend2 t2 r1 reshead r = {100}
rbody t1 t2 resbody r = {1000*leff/w}
.model resbody r tc1 = {-1.0e-3-4e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 1e-6 tnom = 25
.model reshead r tc1 = -5e-4 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
