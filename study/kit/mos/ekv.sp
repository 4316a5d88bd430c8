* mos gm/id: gate sweep at a fixed drain voltage, three lengths
* Supplied with the models: dut, sign, the drain voltage vds, the width w and the lengths
* l0, l1, l2.

Vgate gate 0 0
Egate g 0 gate 0 {sign}
Vdrain drain 0 {sign*vds}
V0 drain d0 0
V1 drain d1 0
V2 drain d2 0
X0 d0 g 0 0 dut w={w} l={l0}
X1 d1 g 0 0 dut w={w} l={l1}
X2 d2 g 0 0 dut w={w} l={l2}

.control
set num_threads=1
dc vgate -0.3 1.5 0.005
let last = length(v(gate)) - 1
let point = 0
while point <= last
  let vgs = v(gate)[point]
  echo "vgs_$&point = $&vgs"
  foreach device 0 1 2
    let current = abs(i(v{$device})[point])
    echo "id_{$device}_$&point = $&current"
  end
  let point = point + 1
end
.endc
.end
