# ----------------------------------------------------------------------
# test_solvers.py  KLU against the default solver, and bench costs
# ----------------------------------------------------------------------

import os

import pytest

from alrit import ROOT, solvers

DECK = """* bench  a deck with its solver line
.option rshunt=1e12
.option klu pivrel=0.1
.tran 20p 48n
.meas tran level find v(rbl) at=2n
.meas tran crossing when v(sae)=0.6 rise=1
.meas tran charge integ i(vth) from=1n to=2n
.meas tran m_level param='level - 0.2'
.meas dc flip when v(q)=v(qb) cross=1
.end
"""


# ----------------------------------------------------------------------
# Solver line
# ----------------------------------------------------------------------

def test_klu_line_is_taken_out_once():
    text = solvers.default_solver(DECK, "deck")
    assert ".option klu" not in text
    assert ".option rshunt=1e12" in text
    assert text.count("\n") == DECK.count("\n")


@pytest.mark.parametrize("text", [DECK.replace(".option klu pivrel=0.1\n", ""),
                                  DECK.replace(".option klu pivrel=0.1\n", ".option klu\n"),
                                  DECK + ".option klu pivrel=0.1\n"])
def test_deck_without_exactly_one_klu_line_fails(text):
    with pytest.raises(solvers.SolverError, match="one '.option klu pivrel=0.1' line"):
        solvers.default_solver(text, "deck")


def test_every_bench_runs_klu_with_pivrel():
    decks = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "templates/benches").glob("*.j2"))
    assert len(decks) >= 19
    for deck in decks:
        assert len(solvers.KLU_LINE.findall(deck.read_text())) == 1, deck.name


# ----------------------------------------------------------------------
# Units and judgement
# ----------------------------------------------------------------------

def test_units_of_measures():
    units = solvers.printed_units(DECK)
    assert units == {"level": "V", "crossing": "s"}
    assert solvers.unit_of("margin_mv", units) == "mV"
    assert solvers.unit_of("crossing", units) == "s"
    assert solvers.unit_of("charge", units) == ""


def test_judged_units_come_from_the_rows():
    units = solvers.judged_units("signoff/tcim_cell.toml")
    assert units["column"]["margin_mv"] == "mV"
    assert units["column"]["errors"] == ""
    assert units["edge"]["min_ps"] == "ps"
    assert units["comparator"]["kickback_fc"] == "fC"


def _row(unit, klu, default, judged=True):
    return solvers.Row("bench", "figure", unit, klu, default, judged)


@pytest.mark.parametrize("unit, bound", [("mV", 2.0), ("ps", 5.0), ("ns", 0.005), ("V", 0.002), ("s", 5e-12)])
def test_moved_just_past_each_bound_in_both_orders(unit, bound):
    for sign in (1, -1):
        assert not _row(unit, 1.0, 1.0 + sign * bound * 0.99).moved
        assert _row(unit, 1.0, 1.0 + sign * bound * 1.01).moved


def test_a_count_moves_by_one_and_others_by_a_percent():
    assert _row("", 0, 1).moved
    assert _row("", 1, 0).moved
    assert not _row("", 2, 2).moved
    assert not _row("fC", 4.0, 4.039).moved
    assert _row("fC", 4.0, 4.041).moved
    assert _row("fC", 4.041, 4.0).moved
    assert not _row("", 1.0, 1.009, judged=False).moved
    assert _row("", 1.0, 1.011, judged=False).moved


def test_comparison_puts_judged_figures_first():
    rows = solvers.compare("column", {"a": 1.0, "margin_mv": 20.0}, {"a": 1.0, "margin_mv": 21.0},
                           {"column": {"margin_mv": "mV"}}, {"a": "V"})
    assert [(row.figure, row.judged, row.unit, row.difference) for row in rows] == [
        ("margin_mv", True, "mV", 1.0), ("a", False, "V", 0.0)]


def test_figure_of_one_solver_only_fails():
    with pytest.raises(solvers.SolverError, match="one run only"):
        solvers.compare("column", {"a": 1.0, "b": 2.0}, {"a": 1.0}, {}, {})


def test_judged_figure_not_printed_fails():
    with pytest.raises(solvers.SolverError, match="margin_mv not printed"):
        solvers.compare("column", {"a": 1.0}, {"a": 1.0}, {"column": {"margin_mv": "mV"}}, {})


def test_garbled_post_line_fails():
    assert solvers.line_figures(["snm_mv = 483.841"]) == {"snm_mv": 483.841}
    with pytest.raises(solvers.SolverError, match="not a figure line"):
        solvers.line_figures(["snm_mv = lost"])


def test_run_folder_without_its_deck_fails(tmp_path):
    with pytest.raises(solvers.SolverError, match="no such deck"):
        solvers.run_bench({"name": "truth", "deck": "benches/truth.sp"}, tmp_path, tmp_path / ".spiceinit",
                          tmp_path / "copy", {}, solvers.default_solver)


# ----------------------------------------------------------------------
# Bench costs
# ----------------------------------------------------------------------

def _run_folder(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))


def test_bench_seconds_sum_runs_largest_first(tmp_path):
    _run_folder(tmp_path / "truth/tt", 100.0, 130.0)
    _run_folder(tmp_path / "truth/ss_cold", 200.0, 240.0)
    _run_folder(tmp_path / "column/tt", 100.0, 150.0)
    assert solvers.bench_seconds(tmp_path) == {"truth": (2, 70.0), "column": (1, 50.0)}
    assert list(solvers.bench_seconds(tmp_path)) == ["truth", "column"]
    _run_folder(tmp_path / "column/ss_cold", 0.0, 25.0)
    assert list(solvers.bench_seconds(tmp_path)) == ["column", "truth"]


def test_bench_seconds_of_a_missing_or_empty_run_fail(tmp_path):
    with pytest.raises(solvers.SolverError, match="no such folder"):
        solvers.bench_seconds(tmp_path / "absent")
    with pytest.raises(solvers.SolverError, match="no bench folder"):
        solvers.bench_seconds(tmp_path)
    (tmp_path / "truth").mkdir()
    with pytest.raises(solvers.SolverError, match="no run folder"):
        solvers.bench_seconds(tmp_path)
    (tmp_path / "truth/tt").mkdir()
    (tmp_path / "truth/tt/run.sp").write_text("")
    with pytest.raises(solvers.SolverError, match="fewer than two files"):
        solvers.bench_seconds(tmp_path)


# ----------------------------------------------------------------------
# Reference transient
# ----------------------------------------------------------------------

def test_transient_arguments_are_replaced():
    text = solvers.with_tran(DECK, "20p 48n 0 100p", "deck")
    assert ".tran 20p 48n 0 100p\n" in text
    assert ".meas tran level find v(rbl) at=2n" in text
    control = ".control\ntran 0.5n 901.0n\nmeas tran a find v(x) at=1n\n.endc\n"
    assert "tran 0.1n 901.0n\n" in solvers.with_tran(control, "0.1n 901.0n", "deck")


@pytest.mark.parametrize("text", [DECK.replace(".tran 20p 48n\n", ""), DECK + "tran 1p 2n\n"])
def test_deck_without_exactly_one_transient_fails(text):
    with pytest.raises(solvers.SolverError, match="one transient"):
        solvers.with_tran(text, "20p 48n", "deck")
