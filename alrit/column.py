# ----------------------------------------------------------------------
# column.py  devices and nets of the column periphery
# ----------------------------------------------------------------------
# The netlist templates and the layout generator both read CELLS, so a
# change of a connection here changes both views.

from dataclasses import dataclass

from .rowenc import Device

# Sizes of each cell: table of the sizes file and its devices
SIZES = {
    "precharge":    ("pull_up",),
    "cmp_high":     ("tail", "input", "latch_n", "latch_p", "reset", "nand_n", "nand_p"),
    "cmp_low":      ("clock_n", "clock_p", "tail", "input", "latch_n", "latch_p", "reset", "nor_n", "nor_p"),
    "write_driver": ("logic_n", "logic_p", "drive_n", "drive_p"),
}


@dataclass(frozen=True)
class Cell:
    name: str
    table: str          # table of the sizes file
    ports: tuple
    devices: tuple


def _inverter(name, output, input_, pull_up, pull_down):
    return (Device(f"{name}P", "pmos", output, input_, "VDD", pull_up),
            Device(f"{name}N", "nmos", output, input_, "VSS", pull_down))


def _tristate(name, output, data, enable, enable_b):
    """output = not data while enable is high; the enable devices sit next to the output."""
    return (Device(f"{name}PE", "pmos", output, enable_b, f"{name}Y", "drive_p"),
            Device(f"{name}PD", "pmos", f"{name}Y", data, "VDD", "drive_p"),
            Device(f"{name}NE", "nmos", output, enable, f"{name}Z", "drive_n"),
            Device(f"{name}ND", "nmos", f"{name}Z", data, "VSS", "drive_n"))


def _latch_pair(gate, output, output_b, first, second):
    """NAND pair (output = not (first and output_b)) or NOR pair (output = not (first or output_b)),
    and the same for output_b from second. A change of first or second drives its side through one
    device of the parallel pair and the other side through the stack, so no device holds against
    another. The comparator's nodes drive the device of the stack next to the rail, whose gate load
    does not change with the state that the pair holds."""
    parallel, series = ("pmos", "nmos") if gate == "nand" else ("nmos", "pmos")
    rails = {"pmos": "VDD", "nmos": "VSS"}
    devices = []
    for side, out, other, drive in (("NA", output, output_b, first), ("NB", output_b, output, second)):
        devices += [Device(f"{side}{parallel[0].upper()}", parallel, out, drive, rails[parallel],
                           f"{gate}_{parallel[0]}"),
                    Device(f"{side}Q", parallel, out, other, rails[parallel], f"{gate}_{parallel[0]}"),
                    Device(f"{side}F", series, out, other, f"{side}S", f"{gate}_{series[0]}"),
                    Device(f"{side}D", series, f"{side}S", drive, rails[series], f"{gate}_{series[0]}")]
    return tuple(devices)


PRECHARGE = Cell("tcim_precharge", "precharge", ("RBL", "PCH_B", "VDD", "VSS"), (
    Device("PC", "pmos", "RBL", "PCH_B", "VDD", "pull_up"),
))

def _strongarm(kind, clock, threshold):
    """StrongARM with a kind input pair, reset while clock is low for NMOS or high for PMOS. D1 falls
    first (NMOS) or D2 rises first (PMOS) when RBL is above the threshold."""
    other = "pmos" if kind == "nmos" else "nmos"
    source, load = ("VSS", "VDD") if kind == "nmos" else ("VDD", "VSS")
    series, loads = f"latch_{kind[0]}", f"latch_{other[0]}"
    return (Device("MT", kind, "T", clock, source, "tail"),
            Device("M1", kind, "X1", "RBL", "T", "input"),
            Device("M2", kind, "X2", threshold, "T", "input"),
            Device("M3", kind, "D1", "D2", "X1", series),
            Device("M4", kind, "D2", "D1", "X2", series),
            Device("M5", other, "D1", "D2", load, loads),
            Device("M6", other, "D2", "D1", load, loads),
            *(Device(f"R{index}", other, node, clock, load, "reset")
              for index, node in enumerate(("D1", "D2", "X1", "X2"), 1)))


# VH: SAE fires the NMOS StrongARM, and D1 or D2 falling sets the NAND pair
CMP_HIGH = Cell("tcim_cmp_high", "cmp_high", ("SAE", "RBL", "VH", "QH", "VDD", "VSS"), (
    *_strongarm("nmos", "SAE", "VH"),
    *_latch_pair("nand", "QH", "QHB", "D1", "D2"),
))

# VL: SAEB fires the PMOS StrongARM, and D1 or D2 rising sets the NOR pair. SAEB comes from an
# inverter on each side, so that its wiring runs alike past both halves.
CMP_LOW = Cell("tcim_cmp_low", "cmp_low", ("SAE", "RBL", "VL", "QL", "VDD", "VSS"), (
    *_inverter("IA", "SAEB", "SAE", "clock_p", "clock_n"),
    *_inverter("IB", "SAEB", "SAE", "clock_p", "clock_n"),
    *_strongarm("pmos", "SAEB", "VL"),
    *_latch_pair("nor", "QL", "QLB", "D1", "D2"),
))

# BL follows DIN and BLB its complement while WE is high; both float otherwise
WRITE_DRIVER = Cell("tcim_write_driver", "write_driver", ("DIN", "WE", "BL", "BLB", "VDD", "VSS"), (
    *_inverter("IW", "WEB", "WE", "logic_p", "logic_n"),
    *_inverter("ID", "DINB", "DIN", "logic_p", "logic_n"),
    *_tristate("TB", "BL", "DINB", "WE", "WEB"),
    *_tristate("TC", "BLB", "DIN", "WE", "WEB"),
))

CELLS = (PRECHARGE, CMP_HIGH, CMP_LOW, WRITE_DRIVER)

# The four cells under one array column, from the array down
COLUMN_PORTS = ("BL", "BLB", "RBL", "DIN", "WE", "PCH_B", "SAE", "VH", "VL", "QH", "QL", "VDD", "VSS")
COLUMN_ORDER = (WRITE_DRIVER, PRECHARGE, CMP_HIGH, CMP_LOW)
