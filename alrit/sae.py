# ----------------------------------------------------------------------
# sae.py  self-timed sense enable with its replica row and TSAE taps
# ----------------------------------------------------------------------

from .stdcell import Block, Gate, bus

TAPS = 8
STEP_CELL = "sg13g2_dlygate4sd1_1"


def _dummy(columns):
    """A dummy row with its write word line and both source lines at VSS, so that every select
    device loads the replica line as in a read of -1."""
    pins = {f"{net}{column}": f"D{net}{column}" for column in range(columns) for net in ("BL", "BLB", "RBL")}
    pins.update({"WWL0": "VSS", "LP0": "VSS", "LN0": "VSS", "RWL0": "RWL_R"})
    return Gate("DUMMY", f"tcim_bitcell_1x{columns}", pins)


def ports():
    return tuple(["RWL_EN"] + bus("TSAE", 3) + ["SAE", "VDD", "VSS"])


def block(columns, step_cell=STEP_CELL):
    """The sense enable of a macro of columns columns, the replica included."""
    taps = [f"T{tap}" for tap in range(TAPS)]
    # Replica driver, the NAND and inverter of a decoder row
    gates = [
        Gate("HI", "sg13g2_tiehi", {"L_HI": "HI"}),
        Gate("RN", "sg13g2_nand2_1", {"A": "HI", "B": "RWL_EN", "Y": "RWL_R_B"}),
        Gate("RD", "sg13g2_inv_4", {"A": "RWL_R_B", "Y": "RWL_R"}),
        Gate("FAR", "sg13g2_buf_4", {"A": "RWL_R", "X": "T0"}),
    ]
    # Each tap is gated by the far end, so the whole chain clears within one
    # stage when RWL_EN falls and the next read finds it low.
    for tap in range(1, TAPS):
        gates += [Gate(f"D{tap}", step_cell, {"A": taps[tap - 1], "X": f"U{tap}"}),
                  Gate(f"G{tap}", "sg13g2_and2_1", {"A": "T0", "B": f"U{tap}", "X": taps[tap]})]

    # Selection: a static one-hot decode of TSAE, then NAND and NOR levels, so
    # that code 0 passes six stages after the far end
    gates += [Gate(f"I{bit}", "sg13g2_inv_1", {"A": f"TSAE{bit}", "Y": f"TSAE{bit}_B"}) for bit in range(3)]
    for tap in range(TAPS):
        pins = {pin: f"TSAE{bit}" if tap >> bit & 1 else f"TSAE{bit}_B" for bit, pin in enumerate("ABC")}
        gates.append(Gate(f"S{tap}", "sg13g2_and3_1", {**pins, "X": f"S{tap}"}))
    # Code 0 takes the replica's far end itself, ahead of the buffer that drives the chain
    for tap in range(TAPS):
        source = "RWL_R" if tap == 0 else taps[tap]
        gates.append(Gate(f"P{tap}", "sg13g2_nand2_1", {"A": source, "B": f"S{tap}", "Y": f"P{tap}"}))
    for half in range(2):
        pins = {pin: f"P{4 * half + index}" for index, pin in enumerate("ABCD")}
        gates.append(Gate(f"H{half}", "sg13g2_nand4_1", {**pins, "Y": f"H{half}"}))
    gates += [
        Gate("OR", "sg13g2_nor2_2", {"A": "H0", "B": "H1", "Y": "SAE_B"}),
        Gate("BUF", "sg13g2_inv_8", {"A": "SAE_B", "Y": "SAE"}),
    ]
    sides = {"RWL_EN": "left", "TSAE0": "bottom", "TSAE1": "bottom", "TSAE2": "bottom", "SAE": "right"}
    return Block(f"tcim_sae{columns - 1}", f"self-timed sense enable with a replica row of {columns} cells",
                 ports(), _rows(gates, _dummy(columns)), sides)


def _rows(gates, dummy):
    """The chain under the replica row, the NAND and NOR levels above it and the TSAE decode on top.
    One row of every gate would need twice the Metal3 tracks that a row holds."""
    named = {gate.name: gate for gate in gates}
    chain = ["HI", "RN", "RD", "P0", "FAR"] + [f"{kind}{tap}" for tap in range(1, TAPS) for kind in "DG"]
    levels = ["P1", "H0", "P2", "P3", "P4", "P5", "H1", "P6", "P7", "OR", "BUF"]
    decode = ["S0", "S1", "I0", "S2", "S3", "I1", "S4", "S5", "I2", "S6", "S7"]
    if sorted(chain + levels + decode) != sorted(named):
        raise ValueError("the rows of the sense enable do not hold its gates")
    return (tuple(named[name] for name in chain), (dummy,), tuple(named[name] for name in levels),
            tuple(named[name] for name in decode))
