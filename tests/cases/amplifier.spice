* extracted-style netlist with continuation lines and renumbered devices
.subckt amp vin out vdda vss
X0 tail vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X1 d1 top tail vdda sky130_fd_pr__pfet_01v8_lvt
+ w=40 l=0.5
X2 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4
X3 top az_b d1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X4 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1
X6 top bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
