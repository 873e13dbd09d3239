# ----------------------------------------------------------------------
# test_rows.py  configurations that hold chosen rows of another
# ----------------------------------------------------------------------

import tomllib

import pytest

from alrit import rows

LIMITS = '''kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = -40

[[spec]]
name   = "locked"
figure = "hold.snm_mv"
min    = 220
'''

CONFIG = '''include = "limits.toml"

[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name  = "tcim_column"
ports = "BL BLB"

[[bench]]
name = "hold"
deck = "benches/hold.sp"

[[bench]]
name = "column"
deck = "benches/column.sp"

[[spec]]
name    = "latch"
figure  = "column.latch_pct"
max     = 10
samples = 16
corners = ["ss_cold"]
about   = "QH and QL \\"sampled\\""
'''


@pytest.fixture
def root(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def test_chosen_row_keeps_its_bench_corners_and_cells(root):
    data = tomllib.loads(rows.dump(rows.select("config.toml", ["latch"], root)))
    assert [row["name"] for row in data["spec"]] == ["latch"]
    assert [bench["name"] for bench in data["bench"]] == ["column"]
    assert data["corner"][0]["name"] == "ss_cold" and data["kit"] == "ihp-sg13g2"
    assert data["cell"][0]["name"] == "tcim_column"
    assert data["spec"][0]["about"] == 'QH and QL "sampled"'


def test_locked_row_is_found_in_the_included_limits(root):
    data = rows.select("config.toml", ["locked"], root)
    assert [bench["name"] for bench in data["bench"]] == ["hold"]


def test_unknown_row_fails(root):
    with pytest.raises(rows.RowsError, match="no row other"):
        rows.select("config.toml", ["latch", "other"], root)


def test_row_without_its_bench_fails(root):
    (root / "config.toml").write_text(CONFIG.replace('name = "column"', 'name = "columns"'))
    with pytest.raises(rows.RowsError, match="no bench column"):
        rows.select("config.toml", ["latch"], root)


def test_garbled_configuration_fails(root):
    (root / "config.toml").write_text("[[spec]\nname = ")
    with pytest.raises(rows.RowsError, match="config.toml"):
        rows.select("config.toml", ["latch"], root)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.select("none.toml", ["latch"], tmp_path)


def test_command_without_rows_fails(capsys):
    assert rows.main(["signoff/tcim_cell_full.toml"]) == 2
