* generator with its sample pin and 9 trim bits, the devices on x and a few others

.subckt neighbour x y vss
Xload x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends neighbour

.subckt adc10_ramp vstart run sample trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ cbus0 cbus1 cbus2 cbus3 cbus4 cbus5 cbus6 cbus7 cbus8 cbus9 ramp vbp vddg vddd vss
* x on a comment line is left alone
Xdac_diode nd nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.0 m=288
Xdac_fixed x nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.0 m=167
Xdac_on0 x trim0 segment0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdac_off0 vddg trimb0 segment0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdac_on1 x trim1 segment1 vss
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdac_off1 vddg trimb1 segment1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xramp_cap0 x ramp sky130_fd_pr__cap_mim_m3_1 w=28.91 l=28.91
Xramp_cap1 x ramp sky130_fd_pr__cap_mim_m3_1 w=28.91 l=28.91
Xrun_inv run vss vss vddd vddd runb sky130_fd_sc_hd__inv_1
Xreset x runb ramp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
Xbuffer_minus o1m x tail vddg sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2.0
Xbuffer_plus o1 vstart tail vddg sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2.0
Xbuffer_sink ramp o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.47 l=0.75
Xspare xx x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends adc10_ramp
