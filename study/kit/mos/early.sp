* mos output conductance: drain sweep at two forced current densities
* Supplied with the models: dut, sign, the geometry w l, the densities j0 j1 in uA/um and the
* servo drain voltage vhold.
.param gain=1000

* BIAS
* Each servo forces density x w through its own device with the drain held at vhold, and
* its gate drives an identical copy whose drain is swept.
Vhold hold 0 {sign*vhold}
Iservo0 0 s0 {sign*j0*w*1u}
Iservo1 0 s1 {sign*j1*w*1u}
Xservo0 s0 g0 0 0 dut w={w} l={l}
Xservo1 s1 g1 0 0 dut w={w} l={l}
Eservo0 g0 0 s0 hold {gain}
Eservo1 g1 0 s1 hold {gain}

* COPIES
Vdrain drain 0 {vhold}
Edrain d 0 drain 0 {sign}
V0 d d0 0
V1 d d1 0
X0 d0 g0 0 0 dut w={w} l={l}
X1 d1 g1 0 0 dut w={w} l={l}

.control
set num_threads=1
dc vdrain 0.3 0.6 0.05
let last = length(v(drain)) - 1
let point = 0
while point <= last
  let vds = v(drain)[point]
  echo "vds_$&point = $&vds"
  foreach density 0 1
    let current = abs(i(v{$density})[point])
    echo "id_{$density}_$&point = $&current"
  end
  let point = point + 1
end
.endc
.end
