* two pair halves of two fingers and two capacitors
.subckt adc10_front vin ramp vbp sample az convert out vdda vss
Xpair_top_0 d1 top tail vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Xpair_top_1 d1 top tail vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Xpair_ref_0 d2 ref tail vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Xpair_ref_1 d2 ref tail vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xhold top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
