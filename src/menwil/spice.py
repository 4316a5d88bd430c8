"""The project's own ngspice runs: model header for a corner, one thread, errors caught."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open|could not find a valid modelname", re.M)


class SpiceError(RuntimeError):
    pass


def library(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def header(corner, mismatch=False, kit="sky130A"):
    """Model cards, temperature and vdd for a corner. The kit pairs passive corners with
    typical transistors only, so the section's passive files are swapped here."""
    path = library(kit)
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"no section {section} in {path}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            if corner.passives != "nom":
                passive = corner.passives
                name = (name.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                        .replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}"))
            lines.append(f".include {path.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="deck", timeout=900):
    """Runs one deck in batch mode with one thread and returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    error = ERROR.search(output)
    if result.returncode != 0 or error:
        raise SpiceError(f"ngspice failed on {path}: {error[0] if error else f'exit {result.returncode}'}")
    return output


def version():
    """The simulator's version line, which the kit study records beside its figures."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v failed: {error}") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise SpiceError("ngspice -v printed no version")
    return found[0]
