# ----------------------------------------------------------------------
# rowenc.py  devices and nets of the row encoder
# ----------------------------------------------------------------------
# The netlist template and the layout generator both read DEVICES, so a
# change of a connection here changes both views.

from dataclasses import dataclass

PORTS = ("A", "B", "SEL", "LP", "LN", "VMID", "VDD", "VSS")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    size: str

    @property
    def bulk(self):
        return "VDD" if self.kind == "pmos" else "VSS"

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


def _inverter(name, output, input_, pull_up, pull_down):
    return (Device(f"{name}P", "pmos", output, input_, "VDD", pull_up),
            Device(f"{name}N", "nmos", output, input_, "VSS", pull_down))


def _nand(name, output, first, second, pull_up, pull_down):
    middle = f"{name}X"
    return (Device(f"{name}PA", "pmos", output, first, "VDD", pull_up),
            Device(f"{name}PB", "pmos", output, second, "VDD", pull_up),
            Device(f"{name}NA", "nmos", output, first, middle, pull_down),
            Device(f"{name}NB", "nmos", middle, second, "VSS", pull_down))


def _or_nand(name, output, first, second, third, pull_up, pull_down):
    """output = not((first or second) and third): two parallel NMOS in series with a third."""
    upper, lower = f"{name}Y", f"{name}X"
    return (Device(f"{name}PA", "pmos", upper, first, "VDD", pull_up),
            Device(f"{name}PB", "pmos", output, second, upper, pull_up),
            Device(f"{name}PC", "pmos", output, third, "VDD", pull_up),
            Device(f"{name}NA", "nmos", output, first, lower, pull_down),
            Device(f"{name}NB", "nmos", output, second, lower, pull_down),
            Device(f"{name}NC", "nmos", lower, third, "VSS", pull_down))


def _pass_gate(name, output, data, on_high, on_low):
    """A transmission gate that passes data to output while on_high is high and on_low low."""
    return (Device(f"{name}N", "nmos", output, on_high, data, "logic_n"),
            Device(f"{name}P", "pmos", output, on_low, data, "logic_p"))


DEVICES = (
    # Input complements
    *_inverter("IA", "AB", "A", "logic_p", "logic_n"),
    *_inverter("IB", "BB", "B", "logic_p", "logic_n"),

    # Pass-transistor decode: M = A xor B, P = A and B, N = neither
    *_pass_gate("TM1", "M", "AB", "B", "BB"),
    *_pass_gate("TM2", "M", "A", "BB", "B"),
    *_pass_gate("TP", "P", "A", "B", "BB"),
    Device("TPD", "nmos", "P", "BB", "VSS", "logic_n"),
    *_pass_gate("TN", "N", "AB", "BB", "B"),
    Device("TND", "nmos", "N", "B", "VSS", "logic_n"),

    # Row select
    *_nand("SM", "MB", "SEL", "M", "select_p", "select_n"),
    *_nand("SP", "PB", "SEL", "P", "select_p", "select_n"),
    *_nand("SN", "NB", "SEL", "N", "select_p", "select_n"),

    # Ramp drivers: slow to turn a level device on, fast to turn it off
    *_inverter("RM", "GM", "MB", "ramp_mid_p", "ramp_mid_n"),
    *_inverter("RPS", "GPS", "NB", "ramp_vss_p", "ramp_vss_n"),
    *_inverter("RNS", "GNS", "PB", "ramp_vss_p", "ramp_vss_n"),

    # On a selection for VMID the VDD devices hold the lines until the VMID gates pass a
    # threshold well under the VMID devices' own, so that the lines do not float while the
    # VMID gates ramp and couple into them. On a release they start back at once.
    *_inverter("WM", "GMB", "GM", "watch_p", "watch_n"),
    *_or_nand("RPD", "GPU", "MB", "GMB", "NB", "ramp_vdd_p", "ramp_vdd_n"),
    *_or_nand("RND", "GNU", "MB", "GMB", "PB", "ramp_vdd_p", "ramp_vdd_n"),

    # Level devices
    Device("LPD", "pmos", "LP", "GPU", "VDD", "level_vdd"),
    Device("LPM", "nmos", "LP", "GM", "VMID", "level_mid"),
    Device("LPS", "nmos", "LP", "GPS", "VSS", "level_vss"),
    Device("LND", "pmos", "LN", "GNU", "VDD", "level_vdd"),
    Device("LNM", "nmos", "LN", "GM", "VMID", "level_mid"),
    Device("LNS", "nmos", "LN", "GNS", "VSS", "level_vss"),
)
