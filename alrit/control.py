# ----------------------------------------------------------------------
# control.py  input registers and the phases of a read and a write cycle
# ----------------------------------------------------------------------

from .stdcell import Block, Gate, bus, kit_widths

SETTLE_CELLS = ("sg13g2_dlygate4sd3_1",) * 5    # LP and LN settling before RWL
LATCH_CELLS  = ("sg13g2_dlygate4sd3_1",) * 3    # comparator decision after SAE
TIMER_CELLS  = ("sg13g2_dlygate4sd3_1",)        # bitlines driven before a write-only WWL
PULSE_CELLS  = ("sg13g2_dlygate4sd3_1",) * 2    # WWL pulse


def _delay(prefix, source, output, cells):
    """output rises len(cells) delays after source. Every stage is gated by source, so the whole
    chain clears within one stage when source falls."""
    gates, net = [], source
    for index, cell in enumerate(cells):
        stage = output if index == len(cells) - 1 else f"{prefix}_{index}"
        gates += [Gate(f"{prefix}D{index}", cell, {"A": net, "X": f"{prefix}_D{index}"}),
                  Gate(f"{prefix}A{index}", "sg13g2_and2_1", {"A": source, "B": f"{prefix}_D{index}", "X": stage})]
        net = stage
    return gates


def _register(name, data, output, clock="CLK_B"):
    return Gate(name, "sg13g2_dfrbp_1", {"D": data, "CLK": clock, "RESET_B": "HI", "Q": output,
                                         "Q_N": f"{output}_N"})


def ports(bits, width):
    inputs = ["CLK", "EN", "WE", "RE"] + bus("RADDR", bits) + bus("WADDR", bits) + ["A", "B"] + bus("DIN", width)
    outputs = (bus("RA", bits) + bus("WA", bits) + ["AQ", "BQ"] + bus("DQ", width) +
               ["RDIN", "PCH_B", "SEL_EN", "RWL_EN", "WWL_EN", "WEN"])
    return tuple(inputs + ["SAE"] + outputs + ["VDD", "VSS"])


def block(bits, width):
    """Control of a macro with bits address bits and width data columns."""
    registers = [_register(f"RR{bit}", f"RADDR{bit}", f"RA{bit}") for bit in range(bits)]
    registers += [_register(f"RW{bit}", f"WADDR{bit}", f"WA{bit}") for bit in range(bits)]
    registers += [_register("RIA", "A", "AQ"), _register("RIB", "B", "BQ"),
                  _register("RWE", "WE", "WE_Q"), _register("RRE", "RE", "RE_Q")]
    registers += [_register(f"RD{bit}", f"DIN{bit}", f"DQ{bit}") for bit in range(width)]

    # Clock gating and the cycle flag, cleared by the end of the last phase
    clock = [
        Gate("HI", "sg13g2_tiehi", {"L_HI": "HI"}),
        Gate("CG", "sg13g2_and2_1", {"A": "CLK", "B": "EN", "X": "CLK_G"}),
        Gate("CB", "sg13g2_buf_8", {"A": "CLK_G", "X": "CLK_B"}),
        Gate("ACT", "sg13g2_dfrbp_1", {"D": "HI", "CLK": "CLK_B", "RESET_B": "CLEAR_B", "Q": "ACT",
                                       "Q_N": "ACT_N"}),
        Gate("CLR", "sg13g2_nor2b_1", {"A": "DONE", "B_N": "EN", "Y": "CLEAR_B"}),
    ]
    # Read phases
    read = [
        Gate("RDA", "sg13g2_and2_1", {"A": "ACT", "B": "RE_Q", "X": "READ"}),
        Gate("SELB", "sg13g2_buf_4", {"A": "READ", "X": "SEL_EN"}),
        *_delay("ST", "READ", "RWL_GO", SETTLE_CELLS),
        Gate("RWLB", "sg13g2_buf_4", {"A": "RWL_GO", "X": "RWL_EN"}),

        # The precharge returns only once RWL_EN has fallen, so that it never
        # fights a selected cell for RBL.
        Gate("PCO", "sg13g2_or2_1", {"A": "READ", "B": "RWL_EN", "X": "PCH_OR"}),
        Gate("PCD", "sg13g2_dlygate4sd1_1", {"A": "PCH_OR", "X": "PCH_D"}),
        Gate("PCHB", "sg13g2_buf_4", {"A": "PCH_D", "X": "PCH_B"}),
        Gate("SNS", "sg13g2_and2_1", {"A": "SAE", "B": "READ", "X": "SENSED"}),
        *_delay("LT", "SENSED", "LATCHED", LATCH_CELLS),
    ]
    # Write phases: after the read's latch when RE is high, after the timer when it is low
    write = [
        *_delay("WT", "ACT", "TIMED", TIMER_CELLS),
        Gate("WS", "sg13g2_mux2_1", {"A0": "TIMED", "A1": "LATCHED", "S": "RE_Q", "X": "W_START"}),
        Gate("WG", "sg13g2_and2_1", {"A": "W_START", "B": "WE_Q", "X": "W_GO"}),
        *_delay("WP", "W_GO", "W_END", PULSE_CELLS),
        Gate("WW", "sg13g2_nor2b_1", {"A": "W_END", "B_N": "W_GO", "Y": "WWL_GO"}),
        Gate("WWLB", "sg13g2_buf_4", {"A": "WWL_GO", "X": "WWL_EN"}),
        Gate("WEA", "sg13g2_and2_1", {"A": "ACT", "B": "WE_Q", "X": "WEN_I"}),
        Gate("WENB", "sg13g2_buf_4", {"A": "WEN_I", "X": "WEN"}),
        Gate("RDI", "sg13g2_inv_1", {"A": "WA0", "Y": "RDIN"}),
    ]
    # End of cycle
    done = [
        Gate("DR", "sg13g2_mux2_1", {"A0": "ACT", "A1": "LATCHED", "S": "RE_Q", "X": "R_DONE"}),
        Gate("DW", "sg13g2_mux2_1", {"A0": "R_DONE", "A1": "W_END", "S": "WE_Q", "X": "DONE"}),
    ]
    rows = _rows(registers, clock + read + write + done)
    all_ports = ports(bits, width)
    sides = {port: "bottom" for port in all_ports[:all_ports.index("SAE")]}
    sides.update({port: "top" for port in all_ports[all_ports.index("SAE"):] if port not in ("VDD", "VSS")})
    return Block(f"tcim_control{1 << bits}", f"registers and cycle phases of the {1 << bits}-row macro",
                 all_ports, rows, sides)


def _rows(registers, logic, per_row=4):
    """Registers four to a row under the phase logic, which fills rows of the same width."""
    rows = [tuple(registers[index:index + per_row]) for index in range(0, len(registers), per_row)]
    widths = kit_widths()
    width = per_row * widths["sg13g2_dfrbp_1"]
    row, used = [], 0.0
    for gate in logic:
        size = widths[gate.cell]
        if used + size > width and row:
            rows.append(tuple(row))
            row, used = [], 0.0
        row.append(gate)
        used += size
    if row:
        rows.append(tuple(row))
    return tuple(rows)
