# ----------------------------------------------------------------------
# benchrun.py  ngspice runs of the benches for the tests
# ----------------------------------------------------------------------

from pathlib import Path

from alrit import spice

ROOT = Path(__file__).resolve().parent.parent


def header(process="tt", temp=27):
    return (f".lib {spice.kit_models()}/cornerMOSlv.lib mos_{process}\n"
            f".temp {temp}\n"
            f"{spice.SEED_LINE}\n"
            f".include {ROOT}/cells/tcim_bitcell.spice\n")


def run(folder, name, body, process="tt", temp=27):
    """Run a deck in folder and return {name: value} of the lines 'name = number'."""
    title, _, rest = body.partition("\n")
    return spice.run(folder, name, f"{title}\n{header(process, temp)}{rest}")


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()
