# ----------------------------------------------------------------------
# reference.py  devices and nets of the threshold ladder and the VMID regulator
# ----------------------------------------------------------------------
# The netlist templates and the layout generator both read these tables, so a
# change of a connection here changes both views.

from dataclasses import dataclass

from .column import Cell, _inverter
from .rowenc import Device

CODE_BITS = 3
CODES = 1 << CODE_BITS

# Sizes of each cell: table of the sizes file and its devices
SIZES = {
    "ladder": ("switch", "pass_n", "pass_p", "nand_n", "nand_p", "inverter_n", "inverter_p", "cap_n", "cap_p"),
    "vmid":   ("bias_p", "switch", "off_p", "off_n", "tail", "input", "mirror", "diode", "sink", "pull_up",
               "inverter_n", "inverter_p", "cap_p"),
}
RESISTORS = ("unit",)                           # tables ladder_string and vmid_bias
COUNTS = ("cap_vh", "cap_vl", "cap_vmid", "bias_units")   # table decoupling, with the bias string's units


@dataclass(frozen=True)
class Resistor:
    """A kit rppd body between a and b, on the substrate."""

    name: str
    a: str
    b: str
    size: str

    @property
    def nets(self):
        return (self.a, self.b)


@dataclass(frozen=True)
class Taps:
    """Positions on the string, counted in unit resistors from its foot."""

    units: int          # unit resistors from the foot switch to VDD
    vl: int             # tap of VL at code 0; code k is k units higher
    vh: int             # tap of VH at code 0
    vref: int           # tap of the VMID set point

    def __post_init__(self):
        if not (0 < self.vl and self.vl + CODES - 1 < self.vref < self.vh and self.vh + CODES - 1 < self.units):
            raise ValueError(f"taps {self} do not stand in the order VL, VMID, VH inside the string")


def taps(spec):
    """Tap positions from the specification's step, code-0 levels and VMID, each a whole number of steps."""
    reference, vdd = spec["reference"], spec["supply"]["vdd_v"]
    step = reference["step_mv"] / 1000

    def whole(value, what):
        units = value / step
        if abs(units - round(units)) > 1e-6:
            raise ValueError(f"{what} = {value} V is not a whole number of {step * 1000:g} mV steps")
        return round(units)

    return Taps(whole(vdd, "supply.vdd_v"), whole(reference["vl_low_v"], "reference.vl_low_v"),
                whole(reference["vh_low_v"], "reference.vh_low_v"), whole(spec["read"]["vmid_v"], "read.vmid_v"))


def _nand3(name, output, inputs, pull_up, pull_down):
    first, second, third = inputs
    return (Device(f"{name}PA", "pmos", output, first, "VDD", pull_up),
            Device(f"{name}PB", "pmos", output, second, "VDD", pull_up),
            Device(f"{name}PC", "pmos", output, third, "VDD", pull_up),
            Device(f"{name}NA", "nmos", output, first, f"{name}X", pull_down),
            Device(f"{name}NB", "nmos", f"{name}X", second, f"{name}Y", pull_down),
            Device(f"{name}NC", "nmos", f"{name}Y", third, "VSS", pull_down))


def code_inputs(threshold, code):
    """The code bits or their complements that are all high when code is selected, bit 0 first."""
    return tuple(f"T{threshold}{bit}" if code >> bit & 1 else f"T{threshold}{bit}B" for bit in range(CODE_BITS))


def selector(threshold, first_tap):
    """Decoder and transmission gates of one threshold: code k joins string node first_tap + k to
    V{threshold}. Decoder slice k is a NAND3 of the code's bits with an inverter after it."""
    devices = []
    for bit in range(CODE_BITS):
        devices += _inverter(f"B{threshold}{bit}", f"T{threshold}{bit}B", f"T{threshold}{bit}",
                             "inverter_p", "inverter_n")
    for code in range(CODES):
        low, high, tap = f"S{threshold}{code}B", f"S{threshold}{code}", f"N{first_tap + code}"
        devices += _nand3(f"D{threshold}{code}", low, code_inputs(threshold, code), "nand_p", "nand_n")
        devices += _inverter(f"E{threshold}{code}", high, low, "inverter_p", "inverter_n")
        devices += (Device(f"G{threshold}{code}N", "nmos", f"V{threshold}", high, tap, "pass_n"),
                    Device(f"G{threshold}{code}P", "pmos", f"V{threshold}", low, tap, "pass_p"))
    return tuple(devices)


def ladder(spec, counts):
    """tcim_ladder: the string from the foot switch to VDD, both selectors and the decoupling."""
    where = taps(spec)
    string = tuple(Resistor(f"R{unit}", f"N{unit - 1}", "VDD" if unit == where.units else f"N{unit}", "unit")
                   for unit in range(1, where.units + 1))
    caps = (*(Device(f"CH{index}", "nmos", "VSS", "VH", "VSS", "cap_n") for index in range(counts["cap_vh"])),
            *(Device(f"CL{index}", "pmos", "VDD", "VL", "VDD", "cap_p") for index in range(counts["cap_vl"])))
    devices = (Device("MEN", "nmos", "N0", "EN", "VSS", "switch"),
               *selector("H", where.vh), *selector("L", where.vl), *caps)
    ports = ("EN", *(f"TVH{bit}" for bit in range(CODE_BITS)), *(f"TVL{bit}" for bit in range(CODE_BITS)),
             "VH", "VL", "VREF", "VDD", "VSS")
    # The selectors name their code inputs TH0 and TL0; the ports are the macro's TVH0 and TVL0
    renamed = {f"T{side}{bit}": f"TV{side}{bit}" for side in "HL" for bit in range(CODE_BITS)}
    renamed[f"N{where.vref}"] = "VREF"
    devices = tuple(_rename(device, renamed) for device in devices)
    string = tuple(Resistor(item.name, renamed.get(item.a, item.a), renamed.get(item.b, item.b), item.size)
                   for item in string)
    return Cell("tcim_ladder", "ladder", ports, devices), string


def _rename(device, names):
    return Device(device.name, device.kind, names.get(device.drain, device.drain), names.get(device.gate, device.gate),
                  names.get(device.source, device.source), device.size)


def vmid(counts, bias_units):
    """tcim_vmid and its bias string: a PMOS-input OTA compares SENSE with VREF and feeds a diode
    that the NMOS sink mirrors; a PMOS source pulls VMID up a little, and PMOS capacitors hold it to VDD.
    EN low turns the bias off and grounds the sink's gate. SENSE is joined to VMID at the far
    end of the VMID spine, where the rows draw their current."""
    devices = (
        *_inverter("IE", "ENB", "EN", "inverter_p", "inverter_n"),
        # Bias: a diode fed through the rppd string and an NMOS that EN turns on, and a PMOS that
        # holds the bias at VDD while off
        Device("MB", "pmos", "PB", "PB", "VDD", "bias_p"),
        Device("MR", "nmos", "NB", "EN", "VSS", "switch"),
        Device("MBO", "pmos", "PB", "EN", "VDD", "off_p"),
        # OTA: SENSE on the mirror's diode side, VREF on the output side
        Device("MT", "pmos", "T", "PB", "VDD", "tail"),
        Device("M1", "pmos", "X", "SENSE", "T", "input"),
        Device("M2", "pmos", "G", "VREF", "T", "input"),
        Device("M3", "nmos", "X", "X", "VSS", "mirror"),
        Device("M4", "nmos", "G", "X", "VSS", "mirror"),
        # The OTA's output current into a diode, mirrored up by the sink
        Device("MD", "nmos", "G", "G", "VSS", "diode"),
        Device("MS", "nmos", "VMID", "G", "VSS", "sink"),
        Device("MGO", "nmos", "G", "ENB", "VSS", "off_n"),
        Device("MU", "pmos", "VMID", "PB", "VDD", "pull_up"),
        *(Device(f"CM{index}", "pmos", "VDD", "VMID", "VDD", "cap_p") for index in range(counts["cap_vmid"])),
    )
    nodes = ["PB", *(f"NR{index}" for index in range(1, bias_units)), "NB"]
    bias = tuple(Resistor(f"RB{index + 1}", nodes[index], nodes[index + 1], "unit") for index in range(bias_units))
    return Cell("tcim_vmid", "vmid", ("EN", "VREF", "VMID", "SENSE", "VDD", "VSS"), devices), bias


def codes(spec):
    """TVH and TVL codes that select the specification's VH and VL."""
    reference = spec["reference"]
    step = reference["step_mv"] / 1000
    found = {}
    for side, level, low in (("h", spec["read"]["vh_v"], reference["vh_low_v"]),
                             ("l", spec["read"]["vl_v"], reference["vl_low_v"])):
        code = (level - low) / step
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < CODES:
            raise ValueError(f"V{side.upper()} = {level} V is no code of the ladder, from {low} V in "
                             f"{step * 1000:g} mV steps")
        found[side] = round(code)
    return found["h"], found["l"]


def code_levels(spec):
    """{source name: level} of the code pins TVH0..2 and TVL0..2 at the specification's codes."""
    vdd = spec["supply"]["vdd_v"]
    high, low = codes(spec)
    return {f"tv{side}{bit}": vdd if code >> bit & 1 else 0.0
            for side, code in (("h", high), ("l", low)) for bit in range(CODE_BITS)}
