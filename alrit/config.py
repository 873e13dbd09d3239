# ----------------------------------------------------------------------
# config.py  specification and sizes files
# ----------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)
DEVICES = ("pu", "pd", "pg", "rp", "rn", "rs")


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


def read_sizes(path):
    """{device: Size} of the bitcell, from a sizes file."""
    data = read_toml(path)
    cell = data.get("bitcell")
    if not isinstance(cell, dict):
        raise ConfigError(f"{path}: missing table [bitcell]")
    sizes = {}
    for device in DEVICES:
        entry = cell.get(device)
        if not isinstance(entry, dict):
            raise ConfigError(f"{path}: missing table [bitcell.{device}]")
        where = f"bitcell.{device}"
        if unknown := set(entry) - {"w_um", "l_um"}:
            raise ConfigError(f"{path} [{where}]: unknown key {sorted(unknown)[0]}")
        width = number(entry, "w_um", f"{path} [{where}]", 0.15, 10.0)
        length = number(entry, "l_um", f"{path} [{where}]", 0.13, 10.0)
        for key, value in (("w_um", width), ("l_um", length)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ConfigError(f"{path} [{where}]: {key} = {value} is not on the 10 nm grid")
        sizes[device] = Size(width, length)
    if unknown := set(cell) - set(DEVICES):
        raise ConfigError(f"{path}: unknown device {sorted(unknown)[0]} in [bitcell]")
    return sizes


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

def read_spec(path):
    """The specification as a dict, with the keys that the build uses checked."""
    data = read_toml(path)
    kit = data.get("kit")
    if kit not in KITS:
        raise ConfigError(f"{path}: kit {kit!r} is not on this machine; known: {', '.join(KITS)}")
    if not Path(os.environ.get("PDK_ROOT", "/nonexistent"), kit).is_dir():
        raise ConfigError(f"{path}: kit {kit} not found under PDK_ROOT")
    for table in ("supply", "read", "cell", "limits"):
        if not isinstance(data.get(table), dict):
            raise ConfigError(f"{path}: missing table [{table}]")
    number(data["supply"], "vdd_v", f"{path} [supply]", 0.9, 1.5)
    read = data["read"]
    low = number(read, "vmid_min_v", f"{path} [read]", 0.0, 1.2)
    high = number(read, "vmid_max_v", f"{path} [read]", low, 1.2)
    number(read, "vmid_v", f"{path} [read]", low, high)
    number(data["cell"], "height_um", f"{path} [cell]", 1.0, 20.0)
    return data
