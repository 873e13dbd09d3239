# ----------------------------------------------------------------------
# test_logic.py  decoders, sense enable and control as gate netlists
# ----------------------------------------------------------------------

import pytest

from alrit import control, logicbenches, rowdec, sae, stdcell
from alrit.stdcell import Block, CellError, Gate

# ----------------------------------------------------------------------
# Logic of the kit cells, for a static evaluation of the blocks
# ----------------------------------------------------------------------

FUNCTIONS = {
    "inv":      lambda p: {"Y": not p["A"]},
    "buf":      lambda p: {"X": p["A"]},
    "dlygate4sd1": lambda p: {"X": p["A"]},
    "dlygate4sd3": lambda p: {"X": p["A"]},
    "and2":     lambda p: {"X": p["A"] and p["B"]},
    "and3":     lambda p: {"X": p["A"] and p["B"] and p["C"]},
    "or2":      lambda p: {"X": p["A"] or p["B"]},
    "nand2":    lambda p: {"Y": not (p["A"] and p["B"])},
    "nand4":    lambda p: {"Y": not (p["A"] and p["B"] and p["C"] and p["D"])},
    "nor2":     lambda p: {"Y": not (p["A"] or p["B"])},
    "nor2b":    lambda p: {"Y": not p["A"] and p["B_N"]},
    "mux2":     lambda p: {"X": p["A1"] if p["S"] else p["A0"]},
    "tiehi":    lambda p: {"L_HI": True},
}


def _function(cell):
    name = cell[len("sg13g2_"):].rsplit("_", 1)[0]
    return FUNCTIONS[name]


def evaluate(block, inputs, skip=()):
    """Settled net values of a block's combinational gates from inputs; gates named in skip are left out."""
    values = {"VSS": False, "VDD": True, **inputs}
    gates = [gate for gate in block.gates if gate.cell.startswith("sg13g2_") and gate.name not in skip]
    for _ in range(len(gates) + 1):
        changed = False
        for gate in gates:
            function = _function(gate.cell)
            pins = {pin: values.get(net) for pin, net in gate.pins.items()}
            outputs = {"Y", "X", "L_HI"} & set(pins)
            if any(value is None for pin, value in pins.items() if pin not in outputs):
                continue
            for pin, value in function(pins).items():
                net = gate.pins[pin]
                if values.get(net) != value:
                    values[net] = value
                    changed = True
        if not changed:
            return values
    raise AssertionError("the gates do not settle")


def _address(name, bits, value):
    return {f"{name}{bit}": bool(value >> bit & 1) for bit in range(bits)}


# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bits", [3, 4])
def test_decoders_select_one_row(bits):
    block = rowdec.block(bits)
    rows = 1 << bits
    for address in range(rows):
        other = rows - 1 - address
        inputs = {**_address("RA", bits, address), **_address("WA", bits, other),
                  "SEL_EN": True, "RWL_EN": True, "WWL_EN": True}
        values = evaluate(block, inputs)
        assert [row for row in range(rows) if values[f"RWL{row}"]] == [address]
        assert [row for row in range(rows) if values[f"SEL{row}"]] == [address]
        assert [row for row in range(rows) if values[f"WWL{row}"]] == [other]
        idle = evaluate(block, {**inputs, "SEL_EN": False, "RWL_EN": False, "WWL_EN": False})
        assert not any(idle[f"{line}{row}"] for row in range(rows) for line in ("RWL", "SEL", "WWL"))


def test_read_line_waits_for_its_enable():
    block = rowdec.block(3)
    values = evaluate(block, {**_address("RA", 3, 5), **_address("WA", 3, 0), "SEL_EN": True, "RWL_EN": False,
                              "WWL_EN": False})
    assert values["SEL5"] and not values["RWL5"]


def test_decoder_sizes_are_those_of_the_macros():
    with pytest.raises(ValueError):
        rowdec.block(5)
    assert rowdec.block(3).name == "tcim_rowdec8" and len(rowdec.block(4).rows) == 16


@pytest.mark.parametrize("code", range(8))
def test_sense_enable_follows_the_selected_tap(code):
    block = sae.block(9)
    settled = evaluate(block, {**_address("TSAE", 3, code), "RWL_R": True})
    assert settled["SAE"]

    # With every tap low but the selected one, SAE follows that tap alone
    for tap in range(8):
        inputs = {**_address("TSAE", 3, code), "RWL_R": True, **{f"U{index}": index <= tap for index in range(1, 8)}}
        values = evaluate(block, inputs, skip={f"D{index}" for index in range(1, 8)})
        assert values["SAE"] == (tap >= code)


def test_sense_enable_falls_with_the_replica():
    values = evaluate(sae.block(17), {**_address("TSAE", 3, 7), "RWL_R": False,
                                      **{f"U{index}": True for index in range(1, 8)}},
                      skip={f"D{index}" for index in range(1, 8)})
    assert not values["SAE"] and not any(values[f"T{tap}"] for tap in range(8))


def _phases(**registers):
    inputs = {"EN": True, "CLK": False, "WE_Q": False, "RE_Q": False, "WA0": False, **registers}
    return evaluate(control.block(3, 8), inputs, skip={gate.name for gate in control.block(3, 8).gates
                                                        if gate.cell == "sg13g2_dfrbp_1"})


def test_write_waits_for_the_latch_when_reading():
    waiting = _phases(ACT=True, WE_Q=True, RE_Q=True, SAE=False)
    assert waiting["SEL_EN"] and waiting["RWL_EN"] and not waiting["WWL_EN"]
    latched = _phases(ACT=True, WE_Q=True, RE_Q=True, SAE=True)
    assert latched["W_GO"] and latched["DONE"]


def test_write_only_cycle_starts_its_timer():
    values = _phases(ACT=True, WE_Q=True, RE_Q=False, SAE=False)
    assert values["W_GO"] and not values["SEL_EN"] and not values["RWL_EN"] and not values["PCH_B"]


def test_phases_clear_with_act():
    values = _phases(ACT=False, WE_Q=True, RE_Q=True, SAE=True)
    assert not any(values[net] for net in ("SEL_EN", "RWL_EN", "WWL_EN", "PCH_B", "LATCHED", "DONE", "WEN"))
    assert values["CLEAR_B"]


def test_replica_write_data_is_the_inverse_of_the_row_bit():
    assert _phases(ACT=False, WA0=True)["RDIN"] is False
    assert _phases(ACT=False, WA0=False)["RDIN"] is True


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_netlist_takes_the_kit_port_order():
    text = stdcell.spice(rowdec.block(3), "alrit/rowdec.py")
    assert "XW0N        WWL0_B WL0 WH0 VDD VSS sg13g2_nand2_1" in text
    assert text.splitlines()[0].startswith("* ---")


def test_unknown_cell_fails():
    block = Block("bad", "test", ("A", "VDD", "VSS"), ((Gate("G", "sg13g2_nokit_1", {"A": "A"}),),))
    with pytest.raises(CellError, match="no standard cell"):
        stdcell.check(block)


def test_open_pin_fails():
    block = Block("bad", "test", ("A", "VDD", "VSS"), ((Gate("G", "sg13g2_nand2_1", {"A": "A", "Y": "Y"}),),))
    with pytest.raises(CellError, match="open pins"):
        stdcell.check(block)


def test_unused_port_and_twin_gate_fail():
    gate = Gate("G", "sg13g2_inv_1", {"A": "A", "Y": "Y"})
    with pytest.raises(CellError, match="reach no gate"):
        stdcell.check(Block("bad", "test", ("A", "Z", "VDD", "VSS"), ((gate,),)))
    with pytest.raises(CellError, match="twice"):
        stdcell.check(Block("bad", "test", ("A", "VDD", "VSS"), ((gate, gate),)))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CellError, match="standard cells are missing"):
        stdcell.kit_root()


# ----------------------------------------------------------------------
# Decode bench measures
# ----------------------------------------------------------------------

EXTRACTED = """.subckt tcim_bitcell_1x2 BL0 BLB0 RBL0 BL1 BLB1 RBL1 WWL0 RWL0 LP0 LN0 VDD VSS
X0 x0_0_q WWL0__a BL0__p VSS sg13_lv_nmos w=0.3u l=0.13u
X1 x0_1_q WWL0__b BL1__p VSS sg13_lv_nmos w=0.3u l=0.13u
X2 BLB1 WWL0__b x0_1_qb VSS sg13_lv_nmos w=0.3u l=0.13u
X3 RBL1__q RWL0__c x0_1_x VSS sg13_lv_nmos w=0.5u l=0.13u
X4 RBL0 RWL0__d x0_0_x VSS sg13_lv_nmos w=0.5u l=0.13u
R0 WWL0 WWL0__a 3
.ends
"""


def test_far_ends_are_the_last_cells_gates():
    assert logicbenches.far_ends(EXTRACTED, 2) == {"WWL0": "WWL0__b", "RWL0": "RWL0__c"}


def test_schematic_far_end_is_the_port():
    schematic = """.subckt tcim_bitcell_1x2 BL0 BLB0 RBL0 BL1 BLB1 RBL1 WWL0 RWL0 LP0 LN0 VDD VSS
X0_0 BL0 BLB0 RBL0 WWL0 RWL0 LP0 LN0 VDD VSS tcim_bitcell
X0_1 BL1 BLB1 RBL1 WWL0 RWL0 LP0 LN0 VDD VSS tcim_bitcell
.ends
"""
    assert logicbenches.far_ends(schematic, 2) == {"WWL0": None, "RWL0": None}


def test_far_end_that_is_not_one_piece_fails():
    twice = EXTRACTED.replace("X2 BLB1 WWL0__b", "X2 BL1__p WWL0__e")
    with pytest.raises(logicbenches.BenchError, match="2 far-end pieces"):
        logicbenches.far_ends(twice, 2)
    with pytest.raises(logicbenches.BenchError, match="no subcircuit"):
        logicbenches.far_ends(EXTRACTED, 9)


def _decoded_traces(rows, suffix, stuck=None):
    """Ideal decoder outputs sampled at each check, with one line stuck high if asked."""
    times, traces = [], {f"{line}{row}{suffix}": [] for row in range(rows) for line in ("rwl", "sel", "wwl")}
    for address in range(rows):
        base = logicbenches.DECODE_START_NS + address * logicbenches.DECODE_PERIOD_NS
        for at, on in ((logicbenches.OFF_AT_NS, False), (logicbenches.ON_AT_NS, True)):
            for offset in (-0.05, 0.05):
                times.append((base + at + offset) * 1e-9)
                for row in range(rows):
                    for line, selected in (("rwl", address), ("sel", address), ("wwl", rows - 1 - address)):
                        high = (on and row == selected) or stuck == f"{line}{row}"
                        traces[f"{line}{row}{suffix}"].append(1.2 if high else 0.0)
    return times, traces


def test_ideal_decoder_has_no_errors():
    times, traces = _decoded_traces(8, "_8")
    assert logicbenches.decode_errors(times, traces, 8, 1.2, "_8") == 0


def test_stuck_line_counts_every_wrong_check():
    times, traces = _decoded_traces(8, "_8", stuck="wwl3")
    # High at all 16 checks, of which one is the selection of row 3 for the write
    assert logicbenches.decode_errors(times, traces, 8, 1.2, "_8") == 15


def test_missing_trace_fails():
    times, traces = _decoded_traces(8, "_8")
    del traces["sel7_8"]
    with pytest.raises(logicbenches.BenchError, match="sel7_8"):
        logicbenches.decode_errors(times, traces, 8, 1.2, "_8")


def _pulse(rise_ps, fall_ps):
    """A trapezoid from 0 to 1.2 V: rising at 1 ns, falling at 2 ns, each edge linear."""
    rise, fall = rise_ps / 0.8e12, fall_ps / 0.8e12
    times = [0.0, 1e-9, 1e-9 + rise, 2e-9, 2e-9 + fall, 3e-9]
    return times, [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]


def test_edges_against_hand_values():
    times, values = _pulse(80, 40)
    rise, fall = logicbenches.edges(times, values, 1.2, 0.5e-9, 2.9e-9)
    assert rise == pytest.approx(80, abs=0.01) and fall == pytest.approx(40, abs=0.01)


def test_slowest_edge_in_either_order():
    for first, second in ((30, 90), (90, 30)):
        times, values = _pulse(first, second)
        assert max(logicbenches.edges(times, values, 1.2, 0.5e-9, 2.9e-9)) == pytest.approx(90, abs=0.01)


def test_pulse_that_never_rises_fails():
    with pytest.raises(logicbenches.BenchError, match="no rise"):
        logicbenches.edges([0.0, 1e-9, 2e-9], [0.0, 0.1, 0.0], 1.2, 0.0, 2e-9)


def test_decode_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicbenches.main(["decode"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert logicbenches.main(["nothing"]) == 2
