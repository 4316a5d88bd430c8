* mos noise: drain current noise at a forced current, gate held by an ideal source
* Supplied with the models: dut, sign, the drain voltage vds, the geometry w l and the drain
* current in A as current.
.param gain=1000

* BIAS
* The servo finds the gate voltage for the current. The device under test then takes that
* voltage from its own source, so the servo's noise never reaches it.
Vhold hold 0 {sign*vds}
Iservo 0 s {sign*current}
Xservo s gs 0 0 dut w={w} l={l}
Eservo gs 0 s hold {gain}

* DEVICE UNDER TEST
Vgate g 0 0 ac 1
Vdrain d 0 {sign*vds}
X1 d g 0 0 dut w={w} l={l}
Hsense out 0 vdrain 1

.control
set num_threads=1
op
let bias = v(gs)
alter vgate dc = $&bias
op
let current = abs(i(vdrain))
echo "id = $&current"
* Densities in A and V per root hertz.
noise v(out) vgate dec 5 1 1g
setplot previous
let last = length(frequency) - 1
let point = 0
while point <= last
  let f = real(frequency[point])
  let drain = onoise_spectrum[point]
  let gate = inoise_spectrum[point]
  echo "f_$&point = $&f"
  echo "drain_noise_$&point = $&drain"
  echo "gate_noise_$&point = $&gate"
  let point = point + 1
end
.endc
.end
