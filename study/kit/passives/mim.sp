* cap_mim_m3_1 at four sizes, capacitance from the AC current at 1 MHz

Xc10x10 t10x10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xc20x20 t20x20 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc30x10 t30x10 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=10
Xc40x5 t40x5 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=5
V10x10 t10x10 0 dc 0 ac 1
V20x20 t20x20 0 dc 0 ac 1
V30x10 t30x10 0 dc 0 ac 1
V40x5 t40x5 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let c_10x10 = -imag(i(v10x10)) / omega
let c_20x20 = -imag(i(v20x20)) / omega
let c_30x10 = -imag(i(v30x10)) / omega
let c_40x5 = -imag(i(v40x5)) / omega
print c_10x10
print c_20x20
print c_30x10
print c_40x5
.endc
.end
