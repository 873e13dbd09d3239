# ----------------------------------------------------------------------
# config.py  specification and sizes files
# ----------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)
DEVICES = ("pu", "pd", "pg", "rp", "rn", "rs")
ROWENC_DEVICES = ("logic_n", "logic_p", "select_n", "select_p", "ramp_mid_p", "ramp_mid_n", "ramp_vss_p", "ramp_vss_n",
                  "ramp_vdd_p", "ramp_vdd_n", "watch_p", "watch_n", "level_vdd", "level_mid", "level_vss")


class ConfigError(Exception):
    """A specification or sizes file that can't be used, with the file and key named."""


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


def number(table, key, path, low=None, high=None):
    """The value of key in table, checked to be a number within [low, high]."""
    if key not in table:
        raise ConfigError(f"{path}: missing key {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path}: {key} must be a number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ConfigError(f"{path}: {key} = {value} lies outside [{low}, {high}]")
    return float(value)


# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    ng: int = 1

    @property
    def finger_um(self):
        return self.w_um / self.ng


def read_block(path, block, devices, fingers=False, widest=10.0):
    """{device: Size} of one block's table in a sizes file."""
    data = read_toml(path)
    table = data.get(block)
    if not isinstance(table, dict):
        raise ConfigError(f"{path}: missing table [{block}]")
    keys = {"w_um", "l_um", "ng"} if fingers else {"w_um", "l_um"}
    sizes = {}
    for device in devices:
        entry = table.get(device)
        if not isinstance(entry, dict):
            raise ConfigError(f"{path}: missing table [{block}.{device}]")
        where = f"{path} [{block}.{device}]"
        if unknown := set(entry) - keys:
            raise ConfigError(f"{where}: unknown key {sorted(unknown)[0]}")
        width = number(entry, "w_um", where, 0.15, widest)
        length = number(entry, "l_um", where, 0.13, 10.0)
        count = 1
        if fingers:
            count = number(entry, "ng", where, 1, 200)
            if count != int(count):
                raise ConfigError(f"{where}: ng = {count} is not a whole number")
            count = int(count)
        for key, value in (("w_um", width), ("l_um", length), ("finger", width / count)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                what = f"a finger of {value:.4f} um" if key == "finger" else f"{key} = {value}"
                raise ConfigError(f"{where}: {what} is not on the 10 nm grid")
        if width / count < 0.15:
            raise ConfigError(f"{where}: a finger of {width / count:.3f} um is narrower than 0.15 um")
        sizes[device] = Size(width, length, count)
    if unknown := set(table) - set(devices):
        raise ConfigError(f"{path}: unknown device {sorted(unknown)[0]} in [{block}]")
    return sizes


def read_sizes(path):
    """{device: Size} of the bitcell, from a sizes file."""
    return read_block(path, "bitcell", DEVICES)


def read_rowenc(path):
    """{device: Size} of the row encoder, fingers included."""
    return read_block(path, "rowenc", ROWENC_DEVICES, fingers=True, widest=100.0)


def read_reference(path):
    """{table: ...} of the ladder and the regulator: their devices with fingers, the string's unit
    resistor and the capacitor units of each decoupled net."""
    from .reference import COUNTS, RESISTORS, SIZES
    blocks = {table: read_block(path, table, devices, fingers=True, widest=100.0) for table, devices in SIZES.items()}
    blocks["ladder_string"] = read_block(path, "ladder_string", RESISTORS)
    blocks["vmid_bias"] = read_block(path, "vmid_bias", RESISTORS, widest=100.0)
    table = read_toml(path).get("decoupling")
    if not isinstance(table, dict):
        raise ConfigError(f"{path}: missing table [decoupling]")
    if unknown := set(table) - set(COUNTS):
        raise ConfigError(f"{path} [decoupling]: unknown key {sorted(unknown)[0]}")
    counts = {}
    for key in COUNTS:
        value = number(table, key, f"{path} [decoupling]", 0, 1000)
        if value != int(value):
            raise ConfigError(f"{path} [decoupling]: {key} = {value} is not a whole number")
        counts[key] = int(value)
    blocks["decoupling"] = counts
    return blocks


def read_column(path):
    """{table: {device: Size}} of the column periphery, fingers included."""
    from .column import SIZES
    return {table: read_block(path, table, devices, fingers=True) for table, devices in SIZES.items()}


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

# Keys that the tools read: table, key, lowest, highest. A bound given as a
# name is the value of that key in the same table.
SPEC_KEYS = (
    ("supply", "vdd_v",             0.9,   1.5),
    ("read",   "vmid_min_v",        0.0,   1.2),
    ("read",   "vmid_max_v",        "vmid_min_v", 1.2),
    ("read",   "vmid_v",            "vmid_min_v", "vmid_max_v"),
    ("read",   "vh_v",              "vmid_v", 1.2),
    ("read",   "vl_v",              0.0,   "vmid_v"),
    ("read",   "sense_ns",          0.1,   20.0),
    ("read",   "sense_slow_ns",     "sense_ns", 20.0),
    ("read",   "sense_margin_mv",   0.0,   500.0),
    ("read",   "weak_sigma",        0.0,   8.0),
    ("read",   "edge_ps",           1.0,   1000.0),
    ("read",   "line_ramp_ps",      1.0,   2000.0),
    ("read",   "tsae_code",         0,     7),
    ("column", "rows",              1,     256),
    ("column", "rbl_wire_ff",       0.0,   100.0),
    ("column", "select_drain_ff",   0.0,   100.0),
    ("column", "precharge_w_um",    0.15,  10.0),
    ("column", "comparator_ff",     0.0,   100.0),
    ("column", "sae_ff",            0.0,   100.0),
    ("column", "sae_wire_ff",       0.0,   100.0),
    ("row",    "columns",           1,     256),
    ("row",    "lp_rise_max_mv",    0.0,   200.0),
    ("row",    "path_max_ohm",      1.0,   10000.0),
    ("row",    "line_ohm_per_cell", 0.0,   100.0),
    ("row",    "encoder_ohm",       0.0,   "path_max_ohm"),
    ("row",    "wwl_cell_ff",       0.0,   100.0),
    ("row",    "rwl_cell_ff",       0.0,   100.0),
    ("row",    "sel_ff",            0.0,   100.0),
    ("vmid",   "r_out_ohm",         0.0,   100000.0),
    ("vmid",   "c_pf",              0.0,   1000.0),
    ("reference", "step_mv",        1.0,   200.0),
    ("reference", "vl_low_v",       0.0,   1.2),
    ("reference", "vh_low_v",       0.0,   1.2),
    ("reference", "kickback_fc",    0.0,   1000.0),
    ("reference", "settle_ns",      0.0,   10000.0),
    ("reference", "cycle_ns",       0.1,   100.0),
    ("reference", "slow_cycle_ns",  0.1,   100.0),
    ("vmid",   "row_current_ua",    0.0,   10000.0),
    ("vmid",   "rbl_ff",            0.0,   1000.0),
    ("cell",   "height_um",         1.0,   20.0),
)
WHOLE = {("column", "rows"), ("row", "columns"), ("read", "tsae_code")}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def read_spec(path):
    """The specification as a dict, with the keys that the tools use checked."""
    data = read_toml(path)
    kit = data.get("kit")
    if kit not in KITS:
        raise ConfigError(f"{path}: kit {kit!r} is not on this machine; known: {', '.join(KITS)}")
    if not Path(os.environ.get("PDK_ROOT", "/nonexistent"), kit).is_dir():
        raise ConfigError(f"{path}: kit {kit} not found under PDK_ROOT")
    for table in ("supply", "read", "column", "row", "vmid", "reference", "cell", "limits"):
        if not isinstance(data.get(table), dict):
            raise ConfigError(f"{path}: missing table [{table}]")

    for table, key, low, high in SPEC_KEYS:
        values = data[table]
        bounds = [number(values, bound, f"{path} [{table}]") if isinstance(bound, str) else bound for bound in (low, high)]
        value = number(values, key, f"{path} [{table}]", *bounds)
        if (table, key) in WHOLE and value != int(value):
            raise ConfigError(f"{path} [{table}]: {key} = {value} is not a whole number")

    # Corners
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ConfigError(f"{path}: missing [[corner]] entries")
    for index, corner in enumerate(corners, 1):
        where = f"{path} [[corner]] {index}"
        if not isinstance(corner.get("name"), str):
            raise ConfigError(f"{where}: missing key name")
        if corner.get("process") not in PROCESSES:
            raise ConfigError(f"{where}: process {corner.get('process')!r} is not one of {', '.join(PROCESSES)}")
        number(corner, "temp_c", where, -55, 150)
    names = [corner["name"] for corner in corners]
    if data["row"].get("rise_corner") not in names:
        raise ConfigError(f"{path} [row]: rise_corner {data['row'].get('rise_corner')!r} is not a corner of the file")
    return data
