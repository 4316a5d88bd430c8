* generator whose integrator node is named otherwise

.subckt adc10_ramp vstart run trim0 trim1 count0 count1 ramp vbp vddg vddd vss
Xdac_fixed sum nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.0 m=167
Xramp_cap0 sum ramp sky130_fd_pr__cap_mim_m3_1 w=28.91 l=28.91
Xreset sum runb ramp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
Xbuffer_minus o1m sum tail vddg sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2.0
.ends adc10_ramp
