"""Leaf layouts: a Magic script from a template, run in batch mode."""

import os
import shutil
import subprocess
from pathlib import Path

from . import netlist


class LayoutError(RuntimeError):
    pass


def magicrc(config):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root, config.kit, "libs.tech", "magic", f"{config.kit}.magicrc")
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file for {config.kit} at {path}")
    return path


def write(config, cell, folder, gds_folder, front):
    """Writes the Magic script for one cell, runs it and returns the GDS path."""
    folder, gds_folder = Path(folder), Path(gds_folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    gds = (gds_folder / f"{cell}.gds").resolve()
    script = folder / f"{cell}.tcl"
    script.write_text(netlist.environment().get_template(f"{cell}.tcl.j2").render(
        config=config, config_path=config.path.as_posix(), gds=gds.as_posix(), cell=cell, **front))
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic is not on PATH")
    if gds.exists():
        gds.unlink()
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc(config)), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{cell}.magic.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LayoutError(f"magic did not write {gds} (exit {result.returncode}):\n{tail}")
    return gds
