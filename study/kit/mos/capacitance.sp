* mos capacitances: one terminal excited at a time, weak-inversion saturated bias
* Supplied with the models: dut, sign, the drain voltage vds, the width w, the lengths l0 l1
* and the current per square j in uA, so both lengths sit at the same inversion level.
.param gain=1000

* BIAS
Vhold hold 0 {sign*vds}
Iservo0 0 s0 {sign*j*w/l0*1u}
Iservo1 0 s1 {sign*j*w/l1*1u}
Xservo0 s0 g0 0 0 dut w={w} l={l0}
Xservo1 s1 g1 0 0 dut w={w} l={l1}
Eservo0 g0 0 s0 hold {gain}
Eservo1 g1 0 s1 hold {gain}
Vdrain drain 0 {sign*vds}

* BENCHES
* Each terminal source has the device on its positive side, so the device terminal
* moves by the ac amplitude and the current into the device is -i(source).
.subckt bench g drain w=1 l=1 junction_area=1 junction_perimeter=1 gate_ac=0 drain_ac=0 source_ac=0 bulk_ac=0
Vg gd g dc 0 ac {gate_ac}
Vd dd drain dc 0 ac {drain_ac}
Vs sd 0 dc 0 ac {source_ac}
Vb bd 0 dc 0 ac {bulk_ac}
X1 dd gd sd bd dut w={w} l={l} junction_area={junction_area} junction_perimeter={junction_perimeter}
.ends
Xgate0 g0 drain bench w={w} l={l0} gate_ac=1
Xsource0 g0 drain bench w={w} l={l0} source_ac=1
Xdrain0 g0 drain bench w={w} l={l0} drain_ac=1
Xbulk0 g0 drain bench w={w} l={l0} bulk_ac=1
Xgate1 g1 drain bench w={w} l={l1} gate_ac=1
Xsource1 g1 drain bench w={w} l={l1} source_ac=1
Xdrain1 g1 drain bench w={w} l={l1} drain_ac=1
Xbulk1 g1 drain bench w={w} l={l1} bulk_ac=1

* JUNCTION
* Two more drain benches at l0 double the drain area or the drain perimeter.
Xarea g0 drain bench w={w} l={l0} drain_ac=1 junction_area=2
Xperimeter g0 drain bench w={w} l={l0} drain_ac=1 junction_perimeter=2

.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * real(frequency)
* q<terminal>_<bench> is dQ/dV of the excited terminal, in F.
foreach bench gate0 source0 drain0 bulk0 gate1 source1 drain1 bulk1 area perimeter
  foreach terminal g d s b
    let charge = -imag(i(v.x{$bench}.v{$terminal})) / omega
    echo "q{$terminal}_$bench = $&charge"
  end
end
.endc
.end
