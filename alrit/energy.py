# ----------------------------------------------------------------------
# energy.py  C V squared count of the comparators' energy
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from . import spice

FREQUENCY = 1e9       # of the admittance that gives each node's capacitance
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


class EnergyError(Exception):
    """A netlist or run that the count can't use."""


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def subcircuit(text, cell):
    """Ports and body lines of one .subckt of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if match is None:
        raise EnergyError(f"no .subckt {cell} in the netlist")
    body = []
    for line in match[2].split("\n"):
        if line.startswith("+"):
            if not body:
                raise EnergyError(f"{cell}: continuation line before any element")
            body[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line.strip())
    return match[1].split(), body


def flatten(text, cell, prefix, connections):
    """The body of cell as top-level lines, its ports tied to connections and every inner node
    renamed with prefix."""
    ports, body = subcircuit(text, cell)
    if sorted(connections) != sorted(ports):
        raise EnergyError(f"{cell}: ports {' '.join(ports)} against {' '.join(connections)}")

    def node(name):
        return connections.get(name, f"{prefix}{name}")

    lines = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model = next((index for index, word in enumerate(words) if KIT_DEVICE.match(word)), None)
            if model != 5:
                raise EnergyError(f"{cell}: {words[0]} is not a four-terminal kit device")
            nodes = words[1:5]
        elif kind in "RC":
            if len(words) < 4:
                raise EnergyError(f"{cell}: {words[0]} has no value")
            nodes, model = words[1:3], 3
        else:
            raise EnergyError(f"{cell}: element {words[0]} can't be flattened")
        lines.append(" ".join([f"{words[0]}_{prefix}", *map(node, nodes), *words[model:]]))
    return lines


# ----------------------------------------------------------------------
# Node capacitance and swing
# ----------------------------------------------------------------------

def capacitances(text, cell, bias, nodes, folder, header, states=None):
    """{node: farad} of nodes at the DC state that bias ({port: volts}) sets, from the imaginary
    part of each node's admittance to an AC current of its own. Ports left out of bias float;
    states ({node: volts}) sets the side on which a latch is taken."""
    ports, _ = subcircuit(text, cell)
    rails = {volts: f"rail{index}" for index, volts in enumerate(sorted(set(bias.values())))}
    lines = [f"* node capacitance of {cell}", header]
    lines += [f"V{net} {net} 0 {volts}" for volts, net in rails.items()]
    for index, node in enumerate(nodes):
        prefix = f"n{index}_"
        connections = {port: rails[bias[port]] if port in bias else f"{prefix}{port}" for port in ports}
        lines += flatten(text, cell, prefix, connections)
        lines.append(f"I{index} 0 {prefix}{node} dc 0 ac 1")
        if states:
            lines.append(".nodeset " + " ".join(f"v({prefix}{name})={volts}" for name, volts in states.items()))
    lines += [".option rshunt=1e12", ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index, node in enumerate(nodes):
        lines.append(f"let c{index} = imag(1 / v(n{index}_{node})) / {2 * math.pi * FREQUENCY}")
        lines.append(f"print c{index}")
    lines += [".endc", ".end"]
    found = spice.run(folder, "capacitance", "\n".join(lines) + "\n")
    missing = [node for index, node in enumerate(nodes) if f"c{index}" not in found]
    if missing:
        raise EnergyError(f"{cell}: no capacitance of {', '.join(missing)}")
    return {node: found[f"c{index}"] for index, node in enumerate(nodes)}


def rises(path, start, stop):
    """Total upward travel of each column of a wrdata file between start and stop."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EnergyError(f"{path}: {error}") from None
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise EnergyError(f"{path}: expected pairs of time and value columns, found {data.shape[1]}")
    time = data[:, 0]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise EnergyError(f"{path}: no points between {start} and {stop}")
    values = data[inside][:, 1::2]
    steps = np.diff(values, axis=0)
    return np.clip(steps, 0, None).sum(axis=0)


def count(capacitance, travel, vdd, decisions):
    """Energy in J per decision drawn from VDD to lift each node by its upward travel."""
    return vdd * sum(capacitance[node] * travel[node] for node in capacitance) / decisions


def compare(extracted, bench, folder, header, vdd=1.2):
    """The bench's energy of each comparator on the extracted netlists, and the C V squared count
    of the same run; extracted is the folder of the extracted netlists."""
    from . import benches

    folder = Path(folder)
    results = {}
    # The nodes inside the latch's stacks are left out: an on device joins each to its output, so its
    # admittance would count the output's capacitance again
    nodes = {"tcim_cmp_high": ("t", "x1", "x2", "d1", "d2", "QH", "qhb"),
             "tcim_cmp_low": ("saeb", "t", "x1", "x2", "d1", "d2", "QL", "qlb")}
    bias = {"tcim_cmp_high": {"SAE": 0.0, "RBL": 1.0, "VH": 1.0, "VDD": vdd, "VSS": 0.0},
            "tcim_cmp_low": {"SAE": 0.0, "RBL": 0.2, "VL": 0.2, "VDD": vdd, "VSS": 0.0}}
    texts = {}
    for cell in nodes:
        path = Path(extracted) / f"{cell}.spice"
        try:
            texts[cell] = path.read_text()
        except OSError as error:
            raise EnergyError(f"{path}: {error.strerror or error}") from None

    # Swings from the bench's own run on the extracted cells
    deck = Path(bench).read_text()
    title, _, rest = deck.partition("\n")
    probes = [f"v({node.lower()})" if node in ("QH", "QL") else f"v(x{side}.{node})"
              for cell, side in (("tcim_cmp_high", "h"), ("tcim_cmp_low", "l")) for node in nodes[cell]]
    # The bench ends in the run of its decisions, so the swings are written from that run
    if rest.count("\n.endc") != 1:
        raise EnergyError(f"{bench}: expected one control section")
    written = "\nwrdata swings.txt " + " ".join(probes) + "\n.endc"
    body = "\n".join([title, header, *(texts[cell] for cell in nodes), rest.replace("\n.endc", written)])
    figures = spice.run(folder / "bench", "comparator", body)
    start, stop = (float(value) for value in re.search(r"charge_high integ i\(Vdh\) from=([\d.]+)n to=([\d.]+)n",
                                                       deck).groups())
    travel = rises(folder / "bench" / "swings.txt", start * 1e-9, stop * 1e-9)
    for index, (cell, side) in enumerate((("tcim_cmp_high", "high"), ("tcim_cmp_low", "low"))):
        names = nodes[cell]
        offset = 0 if index == 0 else len(nodes["tcim_cmp_high"])
        moved = dict(zip(names, travel[offset:offset + len(names)]))
        output = names[-2]
        found = capacitances(texts[cell], cell, bias[cell], names, folder / cell, header,
                             states={output: 0.0, names[-1]: vdd})

        # The bench loads the output with its wiring to the macro
        found[output] += benches.LOAD_FF * 1e-15
        results[side] = (figures[f"energy_{side}_fj"], count(found, moved, vdd, benches.DECISIONS) * 1e15,
                         {node: found[node] * 1e15 for node in names})
    return results
