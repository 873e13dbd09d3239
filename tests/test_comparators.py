# ----------------------------------------------------------------------
# test_comparators.py  designs, statistics and tables of the comparator study
# ----------------------------------------------------------------------

import math
import shutil

import pytest

from alrit import ROOT, column, comparators


def _rows(design="neutralised", corner="tt", **figures):
    return [(design, "comparator", corner, 1, name, value, "") for name, value in figures.items()]


# ----------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("design", comparators.DESIGNS, ids=lambda design: design.name)
def test_design_netlist_holds_both_comparators(tmp_path, design):
    text = comparators.write_design(design, ROOT, tmp_path / "cells.spice").read_text()
    for cell in design.cells:
        assert f".subckt tcim_cmp_{cell.name[9:]} SAE RBL " in text
        for device in cell.devices:
            assert f"\nX{device.name} " in text
    source = "alrit/column.py" if design.name == "chosen" else "alrit/comparators.py"
    assert text.count(source) == 2


def test_chosen_design_is_the_column_s():
    chosen = [design for design in comparators.DESIGNS if design.cells == (column.CMP_HIGH, column.CMP_LOW)]
    assert [design.name for design in chosen] == ["chosen"]


@pytest.mark.parametrize("cell", [comparators.DOUBLE_TAIL_HIGH, comparators.DOUBLE_TAIL_LOW])
def test_double_tail_stages_meet_at_the_release_devices(cell):
    devices = {device.name: device for device in cell.devices}
    assert (devices["E1"].gate, devices["E1"].drain) == ("F1", "O1")
    assert (devices["E2"].gate, devices["E2"].drain) == ("F2", "O2")
    assert devices["M1"].gate == "RBL"


def test_missing_size_table_fails(tmp_path):
    shutil.copytree(ROOT / "sizes", tmp_path / "sizes")
    path = tmp_path / comparators.SIZES_PATH
    path.write_text(path.read_text().replace("[double_tail_low.release]", "[double_tail_low.unused]"))
    with pytest.raises(Exception, match="double_tail_low"):
        comparators.write_design(comparators.DESIGNS[1], tmp_path, tmp_path / "cells.spice")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_every_design_runs_both_benches_at_each_corner_and_sample():
    planned = comparators.runs(comparators.DESIGNS, ROOT, 3)
    assert len(planned) == len(comparators.DESIGNS) * 2 * (5 + 3)
    samples = [run for run in planned if run.corner == "sample"]
    assert {run.seed for run in samples} == {1, 2, 3}
    assert {run.lib for run in samples} == {"mos_tt_mismatch"}
    cold = [run for run in planned if run.corner == "ss_cold"]
    assert {(run.lib, run.temp) for run in cold} == {("mos_ss", -40.0)}


def test_limits_without_corners_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / comparators.LIMITS_PATH).write_text('kind = "analog"\n')
    with pytest.raises(comparators.StudyError, match="no corners"):
        comparators.corners(tmp_path)


def test_corner_without_a_process_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / comparators.LIMITS_PATH).write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(comparators.StudyError, match="without a name, process or temperature"):
        comparators.corners(tmp_path)


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-30.0, 20.0], [20.0, -30.0]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert comparators.worst(values) == -30.0


@pytest.mark.parametrize("values", [[350.0, 351.0], [351.0, 350.0]])
def test_worst_decision_just_past_the_other(values):
    assert comparators.worst(values) == 351.0


def test_a_failed_run_is_the_worst():
    assert math.isnan(comparators.worst([1.0, math.nan, 5.0]))


def test_worst_of_nothing_fails():
    with pytest.raises(comparators.StudyError):
        comparators.worst([])


def test_spread_against_a_hand_calculation():
    # Samples 1, 2, 3 and 4: mean 2.5, sample sigma sqrt(5/3) = 1.2910
    mean, sigma, low, high = comparators.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2910, abs=1e-4)
    assert (low, high) == pytest.approx((2.5 - 3 * 1.2910, 2.5 + 3 * 1.2910), abs=1e-3)


def test_spread_of_one_sample_fails():
    with pytest.raises(comparators.StudyError, match="two or more"):
        comparators.spread([1.0])


def test_a_failed_sample_spoils_the_spread():
    assert all(math.isnan(value) for value in comparators.spread([1.0, math.nan, 2.0]))


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

FIGURES = dict(decision_high_ps=300.0, decision_low_ps=400.0, kickback_fc=0.5, energy_high_fj=60.0,
               energy_low_fj=70.0, offset_high_mv=1.0, offset_low_mv=-2.0)


def _study(design="neutralised"):
    rows = []
    for corner in ("tt", "ss_cold"):
        rows += _rows(design, corner, **FIGURES)
    for seed, offset in enumerate((3.0, -1.0, 4.0), 1):
        rows += [(design, "offset", "sample", seed, "offset_high_mv", offset, ""),
                 (design, "offset", "sample", seed, "offset_low_mv", -offset, ""),
                 (design, "comparator", "sample", seed, "decision_high_ps", 300.0 + seed, ""),
                 (design, "comparator", "sample", seed, "decision_low_ps", 400.0 - seed, ""),
                 (design, "comparator", "sample", seed, "kickback_fc", 0.1 * seed, "")]
    return rows


def test_tables_give_each_corner_and_the_sample_spread():
    design = comparators.DESIGNS[2]
    text = comparators.tables(_study(), (design,))
    assert "| neutralised | ss_cold | 300.0 | 400.0 | 0.50 | 60.0 | 70.0 | 1.00 | -2.00 |" in text
    assert "| neutralised | 3 | 2.0 / 2.6 | -5.9 to 9.9 | -2.0 / 2.6 | -9.9 to 5.9 | 303.0 | 399.0 | 0.30 |" in text


def test_tables_without_a_figure_fail():
    rows = [row for row in _study() if not (row[2] == "ss_cold" and row[4] == "kickback_fc")]
    with pytest.raises(comparators.StudyError, match="no kickback_fc at ss_cold"):
        comparators.tables(rows, (comparators.DESIGNS[2],))


def test_failed_run_shows_in_the_table():
    rows = [row if not (row[2] == "tt" and row[4] == "decision_low_ps") else row[:5] + (math.nan, "no decision")
            for row in _study()]
    assert "| neutralised | tt | 300.0 | failed |" in comparators.tables(rows, (comparators.DESIGNS[2],))


def test_csv_round_trip(tmp_path):
    rows = _study()
    comparators.write_csv(rows, tmp_path / "study.csv")
    assert comparators.read_csv(tmp_path / "study.csv") == rows


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "study.csv"
    comparators.write_csv(_study(), path)
    path.write_text(path.read_text() + "neutralised,comparator,tt,one,decision_high_ps,300,\n")
    with pytest.raises(comparators.StudyError, match="cannot read"):
        comparators.read_csv(path)


def test_csv_with_another_header_fails(tmp_path):
    path = tmp_path / "study.csv"
    path.write_text("design,value\n")
    with pytest.raises(comparators.StudyError, match="first line"):
        comparators.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(comparators.StudyError):
        comparators.read_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("cell, threshold", [(comparators.NEUTRALISED_HIGH, "VH"), (comparators.NEUTRALISED_LOW, "VL")])
def test_neutralisers_sit_on_the_tail_side_of_each_input(cell, threshold):
    devices = {device.name: device for device in cell.devices}
    assert (devices["KA"].gate, devices["KB"].gate) == ("RBL", threshold)
    for name in ("KA", "KB"):
        assert devices[name].kind == devices["M1"].kind
        assert devices[name].drain == devices[name].source


def test_command_tables_an_earlier_run(tmp_path, capsys):
    from alrit import cli

    comparators.write_csv(_study("strongarm") + _study("double_tail") + _study("neutralised") + _study("chosen"),
                          tmp_path / "study.csv")
    code = cli.main(["comparators", "--rows", str(tmp_path / "study.csv"), "--table", str(tmp_path / "out.md")])
    assert code == 0
    assert "| chosen | ss_cold | 300.0 | 400.0 |" in (tmp_path / "out.md").read_text()


def test_command_with_a_garbled_csv_fails(tmp_path, capsys):
    from alrit import cli

    (tmp_path / "study.csv").write_text("design,value\n")
    assert cli.main(["comparators", "--rows", str(tmp_path / "study.csv"), "--table", str(tmp_path / "out.md")]) == 2
    assert "first line" in capsys.readouterr().err
