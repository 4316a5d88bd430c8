* trim DAC chain: reference diode, DAC reference mirror, unit diode and one unit on x

* CHAINS
* Each chain copies its reference current through a pfet_01v8_lvt mirror at 0.25 uA/um into a
* diode of 288 nfet_01v8 units and one more unit whose drain sits at V_start (0.168 V). The
* figure is the unit current over the ideal mirror's, I_unit 288 / (I_ref / 20), the gain that
* the mirrors' unequal drain voltages add at each corner.
Vdd vdd 0 {vdd}
.subckt chain ref vdd x
Xcore ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
Xmirror nd ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xdiode nd nd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=288
Xunit x nd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=8
.ends chain
I3u r3 0 3u
I4u r4 0 4u
I5u r5 0 5u
I6u5 r6 0 6.5u
X3u r3 vdd x3 chain
X4u r4 vdd x4 chain
X5u r5 vdd x5 chain
X6u5 r6 vdd x6 chain
Vx3 x3 0 0.168
Vx4 x4 0 0.168
Vx5 x5 0 0.168
Vx6 x6 0 0.168

.control
set num_threads=1
set numdgt=10
op
let chain_gain_3u = -i(vx3) * 288 * 20 / 3e-6
let chain_gain_4u = -i(vx4) * 288 * 20 / 4e-6
let chain_gain_5u = -i(vx5) * 288 * 20 / 5e-6
let chain_gain_6u5 = -i(vx6) * 288 * 20 / 6.5e-6
print chain_gain_3u
print chain_gain_4u
print chain_gain_5u
print chain_gain_6u5
.endc
.end
