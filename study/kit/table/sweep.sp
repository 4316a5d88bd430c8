* mos lookup tables: gate sweep of five lengths at two drain voltages
* Supplied with the models: dut, sign, the width w, the lengths l0 to l4, the drain
* voltages vds0 and vds1, and the model name in the control variable model.

* DRAINS
Vgate gate 0 0
Egate g 0 gate 0 {sign}
Vdrain0 drain0 0 {sign*vds0}
Vdrain1 drain1 0 {sign*vds1}

* DEVICES
* Device l<length>d<drain> reads its current through the source of the same name.
Vl0d0 drain0 l0d0 0
Vl0d1 drain1 l0d1 0
Vl1d0 drain0 l1d0 0
Vl1d1 drain1 l1d1 0
Vl2d0 drain0 l2d0 0
Vl2d1 drain1 l2d1 0
Vl3d0 drain0 l3d0 0
Vl3d1 drain1 l3d1 0
Vl4d0 drain0 l4d0 0
Vl4d1 drain1 l4d1 0
Xl0d0 l0d0 g 0 0 dut w={w} l={l0}
Xl0d1 l0d1 g 0 0 dut w={w} l={l0}
Xl1d0 l1d0 g 0 0 dut w={w} l={l1}
Xl1d1 l1d1 g 0 0 dut w={w} l={l1}
Xl2d0 l2d0 g 0 0 dut w={w} l={l2}
Xl2d1 l2d1 g 0 0 dut w={w} l={l2}
Xl3d0 l3d0 g 0 0 dut w={w} l={l3}
Xl3d1 l3d1 g 0 0 dut w={w} l={l3}
Xl4d0 l4d0 g 0 0 dut w={w} l={l4}
Xl4d1 l4d1 g 0 0 dut w={w} l={l4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set devices = ( l0d0 l0d1 l1d0 l1d1 l2d0 l2d1 l3d0 l3d1 l4d0 l4d1 )
set quantities = ( gm gds vdsat cgg cgd cgso cgdo cgbo )
foreach device $devices
  save i(v{$device})
  foreach quantity $quantities
    save @m.x{$device}.x1.msky130_fd_pr__{$model}[{$quantity}]
  end
end

* V_GS magnitude in the sweep, in V
dc vgate -0.3 1.8 0.001

* One column per device and quantity, in SI units, after the gate voltage
foreach device $devices
  let id_{$device} = abs(i(v{$device}))
  foreach quantity $quantities
    let {$quantity}_{$device} = @m.x{$device}.x1.msky130_fd_pr__{$model}[{$quantity}]
  end
  wrdata sweep_{$device}.txt id_{$device} gm_{$device} gds_{$device} vdsat_{$device} cgg_{$device} cgd_{$device} cgso_{$device} cgdo_{$device} cgbo_{$device}
end
.endc
.end
