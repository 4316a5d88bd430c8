"""Headroom bench: least V_DS - V_DSsat of the comparator at its trip point, and the
lowest top-plate voltage for a 1.0 V input."""

import os
import re
import sys
from pathlib import Path

from menwil import analysis, spice

CELL = "adc10_front"
SCHEMATIC = Path("build/spice/adc10_front.spice")
AMPLIFIER_NETS = ("tail", "d1", "d2", "o2")
SUPPLIES = ("vdda", "vss")
BENCH_NETS = {"vin": "vin", "ramp": "ramp", "vbp": "vbp", "sample": "sample", "az": "az",
              "convert": "convert", "out": "out", "vdda": "vdda", "vss": "0"}

COMMON = """\
.include {header}
.include {netlist}
.include {root}/build/spice/adc10_params.spice

Vdd vdda 0 {{vdd}}
Vhalf half 0 {{vdd/2}}
Ibias vbp 0 {{tail_ua*1u}}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={{tail_w}} l={{tail_l}}
Xdut {ports} {cell}
"""

TRIP = """\
* headroom at the trip point
{common}
Vin vin 0 dc 1.0
Vramp ramp 0 dc 1.0
Vaz az 0 dc {{vdd}}
Vsample sample 0 dc {{vdd}}
Vconvert convert 0 dc 0
Vtop settop 0 dc 0.9
Vref setref 0 dc 0.9
* 1e9 Ohm keeps gate and junction leakage times R below a millivolt.
Rtop settop xdut.top 1e9
Rref setref xdut.ref 1e9

.control
set num_threads=1
op
set vaz = "$&v(xdut.top)"
set vrefaz = "$&v(xdut.ref)"
set high = "$&v(vdda)"
alter vref dc = $vrefaz
alter vaz dc = 0
alter vsample dc = 0
alter vconvert dc = $high
let bound = $vaz - 0.05
set low = "$&bound"
let bound = $vaz + 0.05
set high = "$&bound"
repeat 44
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtop dc = $middle
  op
  if v(xdut.o2) > v(half)
    set low = "$middle"
  else
    set high = "$middle"
  end
end
op
echo "trip point: o2 $&v(xdut.o2) top $&v(xdut.top) ref $&v(xdut.ref) auto-zero $vaz $vrefaz"
let offtrip = abs(v(xdut.o2) - v(half))
if offtrip > 0.1
  echo "Error: no trip point within 50 mV of the auto-zero voltage"
end
{measures}
.endc
.end
"""

PLATE = """\
* lowest top-plate voltage for a 1.0 V input
{common}
.param t_az=1u t_ramp=1.2u t_end=3u
Vin vin 0 1.0
Vaz az 0 pwl(0 {{vdd}} {{t_az}} {{vdd}} {{t_az+2n}} 0)
Vsample sample 0 pwl(0 {{vdd}} {{t_az+50n}} {{vdd}} {{t_az+52n}} 0)
Vconvert convert 0 pwl(0 0 {{t_az+100n}} 0 {{t_az+102n}} {{vdd}})
Vramp ramp 0 pwl(0 {{vstart}} {{t_ramp}} {{vstart}} {{t_end}} {{vstart+slope*(t_end-t_ramp)}})

.option klu
.control
set num_threads=1
tran 0.5n 3u 0 1n
meas tran top_min min v(xdut.top) from=1.09u to=3u
* The minimum is a dip of a few nanoseconds at the convert edge, while the tail node catches up
* with the pair; the level just before the ramp starts is the settled divider.
meas tran top_settled find v(xdut.top) at=1.19u
echo "top_min_v = $&top_min"
echo "top_settled_v = $&top_settled"
.endc
.end
"""


def voltage(net, ports):
    name = BENCH_NETS[ports[net]] if net in ports else f"xdut.{net}"
    return "0" if name == "0" else f"v({name})"


def run(deck, text, folder):
    try:
        return spice.run(text, folder, Path(deck).stem)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise analysis.MeasurementError(f"no subcircuit {CELL} in {netlist}")
    port_names = header[1].split()
    ports = {name.lower(): name.lower() for name in port_names}
    missing = [name for name in port_names if name.lower() not in BENCH_NETS]
    if missing:
        raise analysis.MeasurementError(f"ports with no bench net: {missing}")
    common = COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=Path.cwd(),
                           ports=" ".join(BENCH_NETS[name.lower()] for name in port_names), cell=CELL)

    devices = analysis.amplifier_devices(analysis.transistors(text, CELL), AMPLIFIER_NETS, SUPPLIES)
    expected = analysis.amplifier_devices(analysis.transistors(SCHEMATIC.read_text(), CELL), AMPLIFIER_NETS, SUPPLIES)
    if len(devices) != len(expected):
        raise analysis.MeasurementError(f"{len(devices)} amplifier devices in {netlist}, where the schematic "
                                        f"{SCHEMATIC} has {len(expected)}")
    measures = []
    for index, (name, drain, gate, source, bulk, model) in enumerate(devices):
        measures.append(f"let vds_{index} = {voltage(drain.lower(), ports)} - {voltage(source.lower(), ports)}")
        measures.append(f'echo "vds_{index} = $&vds_{index}"')
        measures.append(f'echo "vdsat_{index} = $&@m.xdut.{name.lower()}.m{model.lower()}[vdsat]"')
    output = run("trip.sp", TRIP.format(common=common, measures="\n".join(measures)), folder)
    values = analysis.figures(output, "vds")
    margins = []
    for index, device in enumerate(devices):
        if f"vds_{index}" not in values or f"vdsat_{index}" not in values:
            raise analysis.MeasurementError(f"no operating point for {device[0]}")
        margins.append((device[0], values[f"vds_{index}"], values[f"vdsat_{index}"]))
    worst, margin = analysis.least_margin(margins)

    output = run("plate.sp", PLATE.format(common=common), folder)
    plate = {}
    for name in ("top_min_v", "top_settled_v"):
        plate.update(analysis.figures(output, name))
        if name not in plate:
            raise analysis.MeasurementError(f"no {name} from the top-plate run")

    print(f"least margin in {worst} of {len(devices)} amplifier devices")
    print(f"margin_mv = {margin * 1e3:.6g}")
    print(f"top_min_v = {plate['top_min_v']:.6g}")
    print(f"top_settled_v = {plate['top_settled_v']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, analysis.MeasurementError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
