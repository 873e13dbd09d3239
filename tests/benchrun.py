# ----------------------------------------------------------------------
# benchrun.py  ngspice runs of the benches for the tests
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice"


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise RuntimeError("PDK_ROOT does not hold the ihp-sg13g2 models")
    return Path(root)


def header(process="tt", temp=27):
    models = pdk() / MODELS / "models"
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".temp {temp}\n"
            f".include {ROOT}/cells/tcim_bitcell.spice\n")


def run(folder, name, body, process="tt", temp=27):
    """Run a deck in folder and return {name: value} of the lines 'name = number'."""
    folder = Path(folder)
    osdi = sorted((pdk() / MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    deck = folder / f"{name}.sp"
    title, _, rest = body.partition("\n")
    deck.write_text(f"{title}\n{header(process, temp)}{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {deck}:\n{(done.stdout + done.stderr)[-2000:]}")
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+\d.eE]+)(?:\s+(?:at|from|with)\s*=.*)?\s*$", done.stdout):
        values[match[1].lower()] = float(match[2])
    return values


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()
