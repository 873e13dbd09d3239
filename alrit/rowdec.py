# ----------------------------------------------------------------------
# rowdec.py  write and read word-line decoders of sg13g2_stdcell gates
# ----------------------------------------------------------------------

from .stdcell import Block, Gate, bus

ENABLES = ("SEL_EN", "RWL_EN", "WWL_EN")


def _split(bits):
    """Bits of the low and the high predecoder."""
    low = 1 if bits == 3 else 2
    return low, bits - low


def _literal(address, bit, value):
    return f"{address}{bit}" if value else f"{address}{bit}_B"


def _predecoder(prefix, address, bits, enable):
    """Complements, LOW lines and HIGH lines of one address; each HIGH line carries the enable."""
    low, high = _split(bits)
    gates = [Gate(f"{prefix}I{bit}", "sg13g2_inv_1", {"A": f"{address}{bit}", "Y": f"{address}{bit}_B"})
             for bit in range(bits) if not (low == 1 and bit == 0)]
    if low == 1:
        gates += [Gate(f"{prefix}L0", "sg13g2_inv_2", {"A": f"{address}0", "Y": f"{prefix}L0"}),
                  Gate(f"{prefix}L1", "sg13g2_buf_2", {"A": f"{address}0", "X": f"{prefix}L1"})]
    else:
        for line in range(1 << low):
            pins = {pin: _literal(address, bit, line >> bit & 1) for bit, pin in enumerate("AB")}
            gates.append(Gate(f"{prefix}L{line}", "sg13g2_and2_2", {**pins, "X": f"{prefix}L{line}"}))
    for line in range(1 << high):
        pins = {pin: _literal(address, low + bit, line >> bit & 1) for bit, pin in enumerate("AB")}
        gates.append(Gate(f"{prefix}H{line}", "sg13g2_and3_2", {**pins, "C": enable, "X": f"{prefix}H{line}"}))
    return gates


def _row(row, bits):
    low, _ = _split(bits)
    line, group = row % (1 << low), row >> low
    return [
        Gate(f"W{row}N", "sg13g2_nand2_1", {"A": f"WL{line}", "B": f"WH{group}", "Y": f"WWL{row}_B"}),
        Gate(f"W{row}D", "sg13g2_inv_4", {"A": f"WWL{row}_B", "Y": f"WWL{row}"}),
        Gate(f"S{row}N", "sg13g2_nand2_1", {"A": f"RL{line}", "B": f"RH{group}", "Y": f"SEL{row}_B"}),
        Gate(f"S{row}D", "sg13g2_inv_2", {"A": f"SEL{row}_B", "Y": f"SEL{row}"}),
        Gate(f"R{row}N", "sg13g2_nand2_1", {"A": f"SEL{row}", "B": "RWL_EN", "Y": f"RWL{row}_B"}),
        Gate(f"R{row}D", "sg13g2_inv_4", {"A": f"RWL{row}_B", "Y": f"RWL{row}"}),
    ]


def ports(bits):
    rows = 1 << bits
    outputs = [f"{net}{row}" for row in range(rows) for net in ("WWL", "SEL", "RWL")]
    return tuple(bus("RA", bits) + bus("WA", bits) + list(ENABLES) + outputs + ["VDD", "VSS"])


def block(bits):
    """Decoders of 2**bits rows; RA and WA come registered from the control block."""
    if bits not in (3, 4):
        raise ValueError(f"the row decoder has 3 or 4 address bits, not {bits}")
    rows = 1 << bits
    predecoders = _predecoder("R", "RA", bits, "SEL_EN") + _predecoder("W", "WA", bits, "WWL_EN")
    share = -(-len(predecoders) // rows)
    placed = []
    for row in range(rows):
        placed.append(tuple(predecoders[row * share:(row + 1) * share] + _row(row, bits)))
    all_ports = ports(bits)
    sides = {port: ("right" if port[:3] in ("WWL", "SEL", "RWL") and port[3:].isdigit() else "bottom")
             for port in all_ports if port not in ("VDD", "VSS")}
    return Block(f"tcim_rowdec{rows}", f"write and read word-line decoders of {rows} rows", all_ports,
                 tuple(placed), sides)
