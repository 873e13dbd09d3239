# ----------------------------------------------------------------------
# test_reference.py  ladder taps, codes and the device tables
# ----------------------------------------------------------------------

import pytest

from alrit import reference
from alrit.config import ConfigError, read_reference, read_spec

from . import benchrun

SPEC = read_spec(benchrun.ROOT / "specs/tcim.toml")
SIZES = benchrun.ROOT / "sizes/tcim.toml"


def spec_with(**reference_keys):
    read = {key: reference_keys.pop(key) for key in ("vmid_v", "vh_v", "vl_v") if key in reference_keys}
    return dict(SPEC, read=dict(SPEC["read"], **read), reference=dict(SPEC["reference"], **reference_keys))


# ----------------------------------------------------------------------
# Taps and codes
# ----------------------------------------------------------------------

def test_taps_of_the_specification():
    assert reference.taps(SPEC) == reference.Taps(units=48, vl=4, vh=36, vref=16)
    assert reference.codes(SPEC) == (4, 4)


def test_code_pins_follow_the_codes():
    levels = reference.code_levels(spec_with(vh_v=0.925, vl_v=0.275))
    assert [levels[f"tvh{bit}"] for bit in range(3)] == [1.2, 0.0, 0.0]
    assert [levels[f"tvl{bit}"] for bit in range(3)] == [1.2, 1.2, 1.2]


@pytest.mark.parametrize("keys", [dict(vl_low_v=0.11), dict(step_mv=24), dict(vh_low_v=0.3)])
def test_taps_refuse_a_broken_ladder(keys):
    with pytest.raises(ValueError):
        reference.taps(spec_with(**keys))


def test_taps_refuse_vl_codes_reaching_vmid():
    # Code 7 of VL one step under VMID stands; one step higher it would reach the VMID tap
    assert reference.taps(spec_with(vl_low_v=0.2, vl_v=0.2)).vl == 8
    with pytest.raises(ValueError):
        reference.taps(spec_with(vl_low_v=0.225))


@pytest.mark.parametrize("keys", [dict(vh_v=1.1), dict(vh_v=1.01), dict(vl_v=0.05)])
def test_codes_refuse_a_threshold_off_the_ladder(keys):
    with pytest.raises(ValueError):
        reference.codes(spec_with(**keys))


# ----------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------

def test_ladder_table():
    counts = read_reference(SIZES)["decoupling"]
    cell, string = reference.ladder(SPEC, counts)
    assert len(string) == 48
    assert string[0].a == "N0" and string[-1].b == "VDD" and string[15].b == "VREF"
    gates = {device.name: device for device in cell.devices if device.name.startswith("G")}
    assert gates["GH0N"].source == "N36" and gates["GH7P"].source == "N43"
    assert gates["GL0N"].source == "N4" and gates["GL7P"].source == "N11"
    assert all(gates[f"GH{code}N"].drain == "VH" for code in range(8))

    # Slice 5 of VH decodes 101
    nand = {device.gate for device in cell.devices if device.name.startswith("DH5N")}
    assert nand == {"TVH0", "TH1B", "TVH2"}
    assert sum(device.name.startswith("CH") for device in cell.devices) == counts["cap_vh"]


def test_regulator_table():
    cell, bias = reference.vmid({"cap_vmid": 3}, 4)
    devices = {device.name: device for device in cell.devices}
    assert [(item.a, item.b) for item in bias] == [("PB", "NR1"), ("NR1", "NR2"), ("NR2", "NR3"), ("NR3", "NB")]
    assert devices["MR"].drain == "NB" and devices["MR"].gate == "EN"
    assert devices["M1"].gate == "SENSE" and devices["M2"].gate == "VREF"
    assert devices["MS"].drain == "VMID" and devices["MS"].gate == devices["MD"].gate == "G"
    assert sum(name.startswith("CM") for name in devices) == 3
    assert cell.ports == ("EN", "VREF", "VMID", "SENSE", "VDD", "VSS")


def test_reference_sizes_refuse_a_bad_count(tmp_path):
    text = SIZES.read_text().replace("cap_vh     = 17", "cap_vh     = 16.5")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match="whole number"):
        read_reference(path)
    path.write_text(SIZES.read_text().replace("[decoupling]", "[decoupled]"))
    with pytest.raises(ConfigError, match="decoupling"):
        read_reference(path)
