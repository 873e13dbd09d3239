# ----------------------------------------------------------------------
# test_config.py  sizes and specification file checks
# ----------------------------------------------------------------------

import json
import tomllib

import pytest

from alrit import ROOT
from alrit.config import (DEVICES, ROWENC_DEVICES, SPEC_KEYS, WHOLE, ConfigError, Size, read_rowenc,
                          read_sizes, read_spec)

SIZES = ROOT / "sizes/tcim.toml"
SPEC = ROOT / "specs/tcim.toml"


def is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(entry, dict) for entry in value)


def toml_lines(table, prefix=""):
    """TOML text of a parsed file: scalars first, then tables and arrays of tables."""
    lines = [f"{key} = {json.dumps(value)}" for key, value in table.items()
             if not isinstance(value, dict) and not is_table_array(value)]
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            lines += ["", f"[{name}]", *toml_lines(value, name + ".")]
        elif is_table_array(value):
            for entry in value:
                lines += ["", f"[[{name}]]", *toml_lines(entry, name + ".")]
    return lines


def committed(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def written(folder, data, name="case.toml"):
    path = folder / name
    path.write_text("\n".join(toml_lines(data)) + "\n")
    return path


def sizes_with(folder, device, key, value):
    data = committed(SIZES)
    data["bitcell"][device][key] = value
    return written(folder, data)


def spec_with(folder, table, key, value):
    data = committed(SPEC)
    data[table][key] = value
    return written(folder, data)


def assert_names(error, path, key):
    message = str(error.value)
    assert str(path) in message
    assert key in message


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def test_committed_sizes_read():
    sizes = read_sizes(SIZES)
    data = committed(SIZES)["bitcell"]

    assert set(sizes) == set(DEVICES)
    for device in DEVICES:
        assert sizes[device] == Size(data[device]["w_um"], data[device]["l_um"])


def test_generated_copy_reads_like_committed(tmp_path):
    assert read_sizes(written(tmp_path, committed(SIZES))) == read_sizes(SIZES)


def test_missing_sizes_file(tmp_path):
    path = tmp_path / "absent.toml"

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert str(path) in str(error.value)


def test_garbled_sizes_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[bitcell.pu\nw_um = = 0.45\n")

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert str(path) in str(error.value)


def test_missing_bitcell_table(tmp_path):
    data = committed(SIZES)
    data["cell"] = data.pop("bitcell")
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, "[bitcell]")


@pytest.mark.parametrize("device", DEVICES)
def test_missing_device_table(tmp_path, device):
    data = committed(SIZES)
    del data["bitcell"][device]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, f"bitcell.{device}")


@pytest.mark.parametrize("key", ["w_um", "l_um"])
def test_missing_size_key(tmp_path, key):
    data = committed(SIZES)
    del data["bitcell"]["rs"][key]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, key)
    assert "bitcell.rs" in str(error.value)


@pytest.mark.parametrize("device, key, value", [
    ("pu", "w_um", 0.14),
    ("pg", "w_um", 0.14),
    ("pd", "l_um", 0.12),
    ("rs", "l_um", 0.12),
    ("rn", "w_um", 10.01),
    ("rp", "l_um", 10.01),
])
def test_size_outside_limits_fails(tmp_path, device, key, value):
    path = sizes_with(tmp_path, device, key, value)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, key)
    assert f"bitcell.{device}" in str(error.value)
    assert "outside" in str(error.value)


@pytest.mark.parametrize("device, key, value", [
    ("pu", "w_um", 0.15),
    ("pg", "w_um", 0.15),
    ("pd", "l_um", 0.13),
    ("rs", "l_um", 0.13),
    ("rn", "w_um", 10.0),
    ("rp", "l_um", 10.0),
])
def test_size_at_limit_passes(tmp_path, device, key, value):
    sizes = read_sizes(sizes_with(tmp_path, device, key, value))

    assert getattr(sizes[device], key) == value


@pytest.mark.parametrize("key, value", [("w_um", 0.455), ("l_um", 0.135), ("w_um", 0.301)])
def test_size_off_grid_fails(tmp_path, key, value):
    path = sizes_with(tmp_path, "pd", key, value)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, key)
    assert "grid" in str(error.value)


@pytest.mark.parametrize("value", ["0.45", True, [0.45]])
def test_size_not_a_number_fails(tmp_path, value):
    path = sizes_with(tmp_path, "pu", "w_um", value)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, "w_um")
    assert "number" in str(error.value)


def test_unknown_device_fails(tmp_path):
    data = committed(SIZES)
    data["bitcell"]["px"] = {"w_um": 0.3, "l_um": 0.13}
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, "px")


@pytest.mark.parametrize("key", ["ng", "W_um"])
def test_unknown_key_in_device_table_fails(tmp_path, key):
    path = sizes_with(tmp_path, "pg", key, 2)

    with pytest.raises(ConfigError) as error:
        read_sizes(path)

    assert_names(error, path, key)


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

def test_committed_spec_read():
    spec = read_spec(SPEC)

    assert spec == committed(SPEC)


def test_missing_spec_file(tmp_path):
    path = tmp_path / "absent.toml"

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert str(path) in str(error.value)


def test_garbled_spec_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('kit = "unterminated\n[supply]\n')

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert str(path) in str(error.value)


def test_unknown_kit_fails(tmp_path):
    data = committed(SPEC)
    data["kit"] = "nokit"
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "kit")
    assert "nokit" in str(error.value)


def test_missing_kit_key_fails(tmp_path):
    data = committed(SPEC)
    del data["kit"]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "kit")


@pytest.mark.parametrize("table", ["supply", "read", "column", "row", "vmid", "reference", "cell", "limits"])
def test_missing_spec_table(tmp_path, table):
    data = committed(SPEC)
    del data[table]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, f"[{table}]")


@pytest.mark.parametrize("value", [0.29, 0.51])
def test_vmid_just_outside_window_fails(tmp_path, value):
    data = committed(SPEC)
    assert (data["read"]["vmid_min_v"], data["read"]["vmid_max_v"]) == (0.30, 0.50)
    path = spec_with(tmp_path, "read", "vmid_v", value)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "vmid_v")


@pytest.mark.parametrize("value", [0.30, 0.50])
def test_vmid_at_window_edge_passes(tmp_path, value):
    assert read_spec(spec_with(tmp_path, "read", "vmid_v", value))["read"]["vmid_v"] == value


def test_vmid_window_upside_down_fails(tmp_path):
    data = committed(SPEC)
    data["read"]["vmid_min_v"], data["read"]["vmid_max_v"] = 0.45, 0.35
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "vmid_max_v")


@pytest.mark.parametrize("value", [0.89, 1.51])
def test_vdd_just_past_range_fails(tmp_path, value):
    path = spec_with(tmp_path, "supply", "vdd_v", value)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "vdd_v")


@pytest.mark.parametrize("value", [0.9, 1.5])
def test_vdd_at_range_edge_passes(tmp_path, value):
    assert read_spec(spec_with(tmp_path, "supply", "vdd_v", value))["supply"]["vdd_v"] == value


@pytest.mark.parametrize("table, key", [("supply", "vdd_v"), ("read", "vmid_v"), ("cell", "height_um")])
def test_spec_string_for_number_fails(tmp_path, table, key):
    path = spec_with(tmp_path, table, key, "1.0")

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, key)


def test_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    path = written(tmp_path, committed(SPEC))

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "PDK_ROOT")
    assert committed(SPEC)["kit"] in str(error.value)


def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = written(tmp_path, committed(SPEC))

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "PDK_ROOT")



# ----------------------------------------------------------------------
# Every limited key of the specification, just inside and just past
# ----------------------------------------------------------------------

def _bound(data, table, bound):
    return data[table][bound] if isinstance(bound, str) else bound


def _past_cases():
    data = committed(SPEC)
    cases = []
    for table, key, low, high in SPEC_KEYS:
        step = 1 if (table, key) in WHOLE else 0.001
        cases.append((table, key, _bound(data, table, low) - step))
        cases.append((table, key, _bound(data, table, high) + step))
    return cases


@pytest.mark.parametrize("table, key, value", _past_cases())
def test_spec_key_just_past_limit_fails(tmp_path, table, key, value):
    path = spec_with(tmp_path, table, key, value)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, key)


@pytest.mark.parametrize("table, key", [(table, key) for table, key, _, _ in SPEC_KEYS])
def test_spec_key_missing_fails(tmp_path, table, key):
    data = committed(SPEC)
    del data[table][key]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, key)


@pytest.mark.parametrize("table, key", sorted(WHOLE))
def test_spec_count_must_be_whole(tmp_path, table, key):
    path = spec_with(tmp_path, table, key, committed(SPEC)[table][key] + 0.5)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, key)


def test_corner_of_unknown_process_fails(tmp_path):
    data = committed(SPEC)
    data["corner"][1]["process"] = "xx"
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "process")


@pytest.mark.parametrize("value", [-55.1, 150.1])
def test_corner_temperature_just_past_range_fails(tmp_path, value):
    data = committed(SPEC)
    data["corner"][0]["temp_c"] = value
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "temp_c")


def test_rise_corner_must_be_listed(tmp_path):
    path = spec_with(tmp_path, "row", "rise_corner", "nocorner")

    with pytest.raises(ConfigError) as error:
        read_spec(path)

    assert_names(error, path, "rise_corner")


# ----------------------------------------------------------------------
# Row encoder sizes
# ----------------------------------------------------------------------

def encoder_with(folder, device, key, value):
    data = committed(SIZES)
    data["rowenc"][device][key] = value
    return written(folder, data)


def test_committed_encoder_sizes_read():
    sizes = read_rowenc(SIZES)
    data = committed(SIZES)["rowenc"]

    assert set(sizes) == set(ROWENC_DEVICES)
    for device in ROWENC_DEVICES:
        assert sizes[device] == Size(data[device]["w_um"], data[device]["l_um"], data[device]["ng"])


@pytest.mark.parametrize("key, value", [("w_um", 100.01), ("w_um", 0.14), ("l_um", 0.12), ("ng", 0), ("ng", 201)])
def test_encoder_size_just_past_limit_fails(tmp_path, key, value):
    path = encoder_with(tmp_path, "level_mid", key, value)

    with pytest.raises(ConfigError) as error:
        read_rowenc(path)

    assert_names(error, path, key)


def test_encoder_fingers_must_be_whole(tmp_path):
    path = encoder_with(tmp_path, "level_mid", "ng", 32.5)

    with pytest.raises(ConfigError) as error:
        read_rowenc(path)

    assert_names(error, path, "ng")


def test_encoder_finger_off_grid_fails(tmp_path):
    path = encoder_with(tmp_path, "level_mid", "ng", 31)

    with pytest.raises(ConfigError) as error:
        read_rowenc(path)

    assert_names(error, path, "level_mid")
    assert "10 nm grid" in str(error.value)


def test_encoder_finger_too_narrow_fails(tmp_path):
    data = committed(SIZES)
    data["rowenc"]["logic_n"].update(w_um=0.3, ng=3)
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_rowenc(path)

    assert_names(error, path, "logic_n")


def test_encoder_missing_fingers_fails(tmp_path):
    data = committed(SIZES)
    del data["rowenc"]["level_vss"]["ng"]
    path = written(tmp_path, data)

    with pytest.raises(ConfigError) as error:
        read_rowenc(path)

    assert_names(error, path, "ng")
