* generator of a5ac041: no sample pin, 8 trim bits

.subckt adc10_ramp vstart run trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 cbus0 cbus1 cbus2 cbus3 cbus4 cbus5 cbus6 cbus7 cbus8 cbus9 ramp vbp vddg vddd vss
Xdac_fixed x nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.0 m=167
Xdac_on7 x trim7 segment7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xramp_cap0 x ramp sky130_fd_pr__cap_mim_m3_1 w=28.91 l=28.91
Xramp_cap1 x ramp sky130_fd_pr__cap_mim_m3_1 w=28.91 l=28.91
Xreset x runb ramp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
Xbuffer_minus o1m x tail vddg sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2.0
.ends adc10_ramp
