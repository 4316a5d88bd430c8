* mos mismatch: diode-connected pairs at two current densities
* Supplied with the models: dut, sign, and the geometries w0 l0, w1 l1, w2 l2.

* PAIRS
* Each diode takes density x w uA from a transconductance on the density node, so one
* alter moves every pair at once.
Vdensity density 0 0.0625

.subckt pair a b density w=1 l=1
Xa a a 0 0 dut w={w} l={l}
Xb b b 0 0 dut w={w} l={l}
Ga 0 a density 0 {sign*w*1u}
Gb 0 b density 0 {sign*w*1u}
.ends

X0p0 a0p0 b0p0 density pair w={w0} l={l0}
X0p1 a0p1 b0p1 density pair w={w0} l={l0}
X0p2 a0p2 b0p2 density pair w={w0} l={l0}
X0p3 a0p3 b0p3 density pair w={w0} l={l0}
X0p4 a0p4 b0p4 density pair w={w0} l={l0}
X0p5 a0p5 b0p5 density pair w={w0} l={l0}
X0p6 a0p6 b0p6 density pair w={w0} l={l0}
X0p7 a0p7 b0p7 density pair w={w0} l={l0}
X1p0 a1p0 b1p0 density pair w={w1} l={l1}
X1p1 a1p1 b1p1 density pair w={w1} l={l1}
X1p2 a1p2 b1p2 density pair w={w1} l={l1}
X1p3 a1p3 b1p3 density pair w={w1} l={l1}
X1p4 a1p4 b1p4 density pair w={w1} l={l1}
X1p5 a1p5 b1p5 density pair w={w1} l={l1}
X1p6 a1p6 b1p6 density pair w={w1} l={l1}
X1p7 a1p7 b1p7 density pair w={w1} l={l1}
X2p0 a2p0 b2p0 density pair w={w2} l={l2}
X2p1 a2p1 b2p1 density pair w={w2} l={l2}
X2p2 a2p2 b2p2 density pair w={w2} l={l2}
X2p3 a2p3 b2p3 density pair w={w2} l={l2}
X2p4 a2p4 b2p4 density pair w={w2} l={l2}
X2p5 a2p5 b2p5 density pair w={w2} l={l2}
X2p6 a2p6 b2p6 density pair w={w2} l={l2}
X2p7 a2p7 b2p7 density pair w={w2} l={l2}

.control
set num_threads=1

* DENSITIES IN UA/UM
* The 2% steps give I_D/g_m of every diode at both densities.
let step = 0
foreach density 0.0625 0.06375 10 10.2
  alter vdensity dc = $density
  op
  echo "density_$&step = $density"
  foreach geometry 0 1 2
    foreach pair 0 1 2 3 4 5 6 7
      let difference = v(a{$geometry}p{$pair}) - v(b{$geometry}p{$pair})
      let mean = abs(v(a{$geometry}p{$pair}) + v(b{$geometry}p{$pair})) / 2
      echo "dv_{$geometry}_{$pair}_$&step = $&difference"
      echo "vgs_{$geometry}_{$pair}_$&step = $&mean"
    end
  end
  let step = step + 1
end
.endc
.end
