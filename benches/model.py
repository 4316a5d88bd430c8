"""Model bench: the sizing step's predictions of slope, offset and noise, printed only when the
circuit under test carries the pair and the hold capacitor that were sized."""

import json
import os
import re
import sys
from pathlib import Path

from menwil import analysis

CELL = "adc10_front"
SIZING = Path("build/sizing/adc10.json")
FIGURES = ("slope_mv_per_us", "offset_sigma_lsb", "noise_lsb")
TOLERANCE = 0.01
PARAMETER = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)")


def devices(text, cell):
    """(model, w, l) of every kit device in one subcircuit."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise analysis.MeasurementError(f"no subcircuit {cell}")
    found = []
    for line in body[1].replace("\n+", " ").splitlines():
        model = re.search(r"\b(sky130_fd_pr__\w+)", line)
        if not line.lower().startswith("x") or not model:
            continue
        sizes = dict((key, float(value)) for key, value in PARAMETER.findall(line))
        if set(sizes) != {"w", "l"}:
            raise analysis.MeasurementError(f"device without w and l: {line.strip()}")
        found.append((model[1], sizes["w"], sizes["l"]))
    return found


def check(found, front):
    """The pair's total width and the hold capacitor's sides must be the sized ones."""
    pair, hold = front["pair"], front["hold"]
    sized = 2 * pair["w"] * pair["fingers"]
    drawn = sum(w for model, w, l in found if model.endswith(pair["device"]) and abs(l - pair["l"]) < 1e-6)
    if abs(drawn - sized) > TOLERANCE * sized:
        raise analysis.MeasurementError(f"the netlist's pair is {drawn:.4g} um wide, the sizing's {sized:.4g} um")
    plates = [(w, l) for model, w, l in found if model.endswith(hold["device"])]
    if not plates or any(abs(w - hold["w"]) > TOLERANCE * hold["w"] or abs(l - hold["l"]) > TOLERANCE * hold["l"]
                         for w, l in plates):
        raise analysis.MeasurementError(f"the netlist's capacitors {plates} are not the sized {hold['w']} x {hold['l']} um")


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        sizing = json.loads(SIZING.read_text())
        front, predictions = sizing["front"], sizing["predictions"]
    except json.JSONDecodeError as error:
        raise analysis.MeasurementError(f"{SIZING} is not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise analysis.MeasurementError(f"{SIZING} lacks {error}") from None
    check(devices(netlist, CELL), front)
    for name in FIGURES:
        value = predictions.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise analysis.MeasurementError(f"{SIZING} has no number for {name}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, analysis.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
