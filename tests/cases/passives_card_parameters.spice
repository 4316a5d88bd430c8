* parameter case for one passive corner
.param sw_sky130_fd_pr__res_high_po_rs = {300.0+corner_factor*30.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*500.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
