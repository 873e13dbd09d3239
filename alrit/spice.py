# ----------------------------------------------------------------------
# spice.py  ngspice runs from the kit's start-up file
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from .config import KITS

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A control block prints a vector of another plot with the plot's name in front (tran1.name)
FIGURE  = re.compile(rf"(?m)^[ \t]*(?:[a-z]+\d+\.|const\.)?(\w+)[ \t]*=[ \t]*({NUMBER})(?:[ \t]+(?:at|from|with)[ \t]*=.*)?[ \t]*$")
FAILURE = re.compile(r"(?m)^\s*(?:Error|ERROR|error:|\.?meas\b.*\bfailed)")
SEEDED  = re.compile(r"(?im)^[ \t]*\.options?\b[^\n]*\bseed[ \t]*=[ \t]*\d+")
TAIL    = 2000

# The kit draws its mismatch again at every expansion of the netlist, so a
# reset or an alterparam gives a new die unless the deck fixes the seed.
SEED      = 1
SEED_LINE = f".option seed={SEED}"


class SpiceError(Exception):
    """A run that can't be started or that failed, with the cause named."""


def _kit_path(kit, name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; it must hold the kit {kit}")
    path = Path(root, kit, "libs.tech/ngspice", name)
    if not path.exists():
        raise SpiceError(f"{path} is missing: PDK_ROOT {root} holds no kit {kit}")
    return path


def kit_models(kit=KITS[0]):
    """The kit's ngspice models folder."""
    return _kit_path(kit, "models")


def prepare(folder, kit=KITS[0]):
    """A run folder started from the kit's .spiceinit, and the environment of its runs."""
    start = _kit_path(kit, ".spiceinit").read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ending = "" if start.endswith("\n") else "\n"
    (folder / ".spiceinit").write_text(f"{start}{ending}set num_threads=1\n")

    # The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, so set
    # PDK to the kit whatever the caller holds; the machine may name another.
    return dict(os.environ, PDK=kit)


def run(folder, name, text, kit=KITS[0]):
    """{name: value} of the lines 'name = number' that ngspice prints for the deck."""
    environment = prepare(folder, kit)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    if not SEEDED.search(text):
        raise SpiceError(f"{deck}: the deck sets no '.option seed', so a reset or an alterparam would draw "
                         f"another mismatch sample; add '{SEED_LINE}'")

    # Give no time-out. The project limits runs by count, never by seconds.
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{deck}: ngspice is not on PATH") from None

    # Failed runs and measurements
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    if done.returncode or FAILURE.search(output):
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}):\n{output[-TAIL:]}")

    return {match[1].lower(): float(match[2]) for match in FIGURE.finditer(done.stdout)}
