"""Kit devices from Magic's generators"""

import hashlib
import os
import subprocess

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "devices")

_cells = {}


def kit_device(model, **params):
    """Return a gdstk cell of the kit's device drawn by Magic's generator, e.g.
    kit_device("sky130_fd_pr__nfet_01v8_lvt", w=4, l=0.25, nf=8, guard=0).
    The cell is cached in build/layout/devices by its model and parameters."""
    words = " ".join(f"{key} {value}" for key, value in sorted(params.items()))
    name = f"{model.replace('sky130_fd_pr__', '')}_{hashlib.sha1(words.encode()).hexdigest()[:8]}"
    if name in _cells:
        return _cells[name]
    os.makedirs(FOLDER, exist_ok=True)
    path = os.path.join(FOLDER, f"{name}.gds")
    if not os.path.exists(path):
        _draw(model, params, name, path)
    library = gdstk.read_gds(path)
    cell = next(cell for cell in library.cells if cell.name == name)
    _cells[name] = cell
    return cell


def _draw(model, params, name, path):
    sets = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
    script = f"""load {name} -force
box 0 0 0 0
set p [sky130::{model}_defaults]
{sets}
sky130::{model}_draw $p
gds write {path}
quit -noprompt
"""
    tcl = path[:-4] + ".tcl"
    with open(tcl, "w") as handle:
        handle.write(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                            cwd=FOLDER, capture_output=True, text=True, timeout=120)
    if result.returncode or not os.path.exists(path):
        raise RuntimeError(f"Magic could not draw {model} {params}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
