# ----------------------------------------------------------------------
# test_measure.py  butterfly and wrdata reading
# ----------------------------------------------------------------------

import math

import pytest

from alrit.measure import MeasureError, butterfly, main, read_columns, snm

VDD = 1.2
SWEEP = [VDD * step / 600 for step in range(601)]


def step_inverter(threshold):
    return lambda volts: VDD if volts < threshold else 0.0


def linear_inverter(threshold, gain=10.0):
    return lambda volts: min(VDD, max(0.0, VDD / 2 - gain * (volts - threshold)))


def smooth_inverter(threshold, steepness=20.0):
    return lambda volts: VDD / 2 * (1 - math.tanh(steepness * (volts - threshold)))


def curves(inverter_a, inverter_b):
    """Forced QB, Q out, forced Q, QB out: curve A from inverter_a, curve B from inverter_b."""
    return SWEEP, [inverter_a(volts) for volts in SWEEP], SWEEP, [inverter_b(volts) for volts in SWEEP]


def lobes(inverter_a, inverter_b):
    return butterfly(*curves(inverter_a, inverter_b))


def wrdata(path, forced_qb, out_q, forced_q, out_qb):
    """A hold.txt as ngspice wrdata writes it, the sweep before each vector."""
    rows = zip(SWEEP, forced_qb, SWEEP, out_q, SWEEP, forced_q, SWEEP, out_qb)
    path.write_text("".join(" ".join(f"{value: .6e}" for value in row) + "\n" for row in rows))
    return path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ----------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------

def test_ideal_inverters_give_half_supply_lobes():
    above, below = lobes(step_inverter(VDD / 2), step_inverter(VDD / 2))

    assert above == pytest.approx(0.6, rel=0.01)
    assert below == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("inverter", [linear_inverter, smooth_inverter, step_inverter])
def test_unequal_thresholds_swap_lobes(inverter):
    first = lobes(inverter(0.5), inverter(0.7))
    swapped = lobes(inverter(0.7), inverter(0.5))

    assert abs(first[0] - first[1]) > 0.1
    assert swapped[0] == pytest.approx(first[1], abs=1e-9)
    assert swapped[1] == pytest.approx(first[0], abs=1e-9)
    assert min(swapped) == pytest.approx(min(first), abs=1e-9)


def test_step_thresholds_give_expected_lobes():
    # lobe a is the state with Q high
    above, below = lobes(step_inverter(0.5), step_inverter(0.7))

    assert above == pytest.approx(0.5, rel=0.01)
    assert below == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.2, 1.0), (1.0, 0.2)])
def test_monostable_pair_has_no_second_lobe(first, second):
    values = lobes(linear_inverter(first, gain=2.0), linear_inverter(second, gain=2.0))

    assert min(values) <= 0
    assert max(values) > 0.5


@pytest.mark.parametrize("first, second", [(0.2, 1.0), (1.0, 0.2)])
def test_monostable_smooth_pair_has_no_second_lobe(first, second):
    values = lobes(smooth_inverter(first, steepness=3.0), smooth_inverter(second, steepness=3.0))

    assert max(values) > 0.4
    assert min(values) <= 0


def test_curve_along_v_axis_raises():
    forced_qb, out_q, forced_q, out_qb = curves(step_inverter(0.6), step_inverter(0.6))

    with pytest.raises(MeasureError, match="folds back"):
        butterfly(forced_qb, list(forced_qb), forced_q, out_qb)


def test_curve_folding_back_raises():
    forced_qb, out_q, forced_q, out_qb = curves(smooth_inverter(0.6), smooth_inverter(0.6))
    bumped = [volts + 0.4 * math.exp(-((forced - 0.9) / 0.03) ** 2) for volts, forced in zip(out_q, forced_qb)]
    turned = [(q - qb) / math.sqrt(2) for q, qb in zip(bumped, forced_qb)]
    assert any(later > earlier for earlier, later in zip(turned, turned[1:]))
    assert len(set(turned)) == len(turned)

    with pytest.raises(MeasureError, match="folds back"):
        butterfly(forced_qb, bumped, forced_q, out_qb)


def test_columns_of_unequal_length_raise():
    forced_qb, out_q, forced_q, out_qb = curves(step_inverter(0.6), step_inverter(0.6))

    with pytest.raises(MeasureError, match="length"):
        butterfly(forced_qb, out_q, forced_q[:-1], out_qb)


def test_curves_without_overlap_raise():
    forced_qb, out_q, forced_q, out_qb = curves(step_inverter(0.6), step_inverter(0.6))
    far = [volts + 10 for volts in forced_q]

    with pytest.raises(MeasureError, match="overlap"):
        butterfly(forced_qb, out_q, far, out_qb)


# ----------------------------------------------------------------------
# wrdata reading
# ----------------------------------------------------------------------

def test_three_rows_read(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("0 1 2\n3 4 5\n\n6 7 8\n")

    assert read_columns(path, 3) == [[0, 3, 6], [1, 4, 7], [2, 5, 8]]


def test_missing_file_raises(tmp_path):
    path = tmp_path / "hold.txt"

    with pytest.raises(MeasureError, match="hold.txt"):
        read_columns(path, 8)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("\n\n")

    with pytest.raises(MeasureError, match="0 rows"):
        read_columns(path, 2)


def test_two_rows_raise(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("0 1\n2 3\n")

    with pytest.raises(MeasureError, match="2 rows"):
        read_columns(path, 2)


@pytest.mark.parametrize("line", ["0 1 2", "0 1 2 3 4"])
def test_wrong_column_count_raises(tmp_path, line):
    path = tmp_path / "hold.txt"
    path.write_text(f"0 1 2 3\n{line}\n0 1 2 3\n")

    with pytest.raises(MeasureError, match=r"hold.txt:2: .* expected 4"):
        read_columns(path, 4)


@pytest.mark.parametrize("word", ["x1.0", "1,5", "v(q)"])
def test_non_number_raises(tmp_path, word):
    path = tmp_path / "hold.txt"
    path.write_text(f"0 1\n2 {word}\n4 5\n")

    with pytest.raises(MeasureError, match="hold.txt:2: not a number"):
        read_columns(path, 2)


@pytest.mark.parametrize("word", ["nan", "NaN", "inf", "-inf"])
def test_value_not_finite_raises(tmp_path, word):
    path = tmp_path / "hold.txt"
    path.write_text(f"0 1\n2 3\n4 {word}\n")

    with pytest.raises(MeasureError, match="hold.txt:3: .*not finite"):
        read_columns(path, 2)


# ----------------------------------------------------------------------
# snm and main
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_snm_is_smaller_lobe(tmp_path, first, second):
    columns = curves(linear_inverter(first), linear_inverter(second))
    path = wrdata(tmp_path / "hold.txt", *columns)
    above, below = butterfly(*columns)

    values = figures(snm(path))

    assert values["lobe_a_mv"] == pytest.approx(above * 1000, abs=0.01)
    assert values["lobe_b_mv"] == pytest.approx(below * 1000, abs=0.01)
    assert values["snm_mv"] == pytest.approx(min(above, below) * 1000, abs=0.01)
    assert values["snm_mv"] == pytest.approx(min(values["lobe_a_mv"], values["lobe_b_mv"]))
    assert 400 < values["snm_mv"] < 500


def test_snm_of_ideal_cell(tmp_path):
    path = wrdata(tmp_path / "hold.txt", *curves(step_inverter(0.6), step_inverter(0.6)))

    assert figures(snm(path))["snm_mv"] == pytest.approx(600, rel=0.01)


def test_main_prints_snm(tmp_path, capsys):
    wrdata(tmp_path / "hold.txt", *curves(linear_inverter(0.5), linear_inverter(0.7)))

    assert main(["snm", str(tmp_path)]) == 0

    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("snm_mv = ")]
    assert figures(out)["snm_mv"] > 400


def test_main_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    wrdata(tmp_path / "hold.txt", *curves(step_inverter(0.6), step_inverter(0.6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert main(["snm"]) == 0
    assert "snm_mv = " in capsys.readouterr().out


def test_main_without_hold_file(tmp_path, capsys):
    assert main(["snm", str(tmp_path)]) == 1

    captured = capsys.readouterr()
    assert captured.err.startswith("error:")
    assert "hold.txt" in captured.err
    assert "snm_mv" not in captured.out


@pytest.mark.parametrize("text", [
    "",
    "Index v(s) v(fqb)\n" + "0 0 0 0 0 0 0 0\n" * 3,
    "0 0 0 0 0 0 0\n" * 3,
    "0 0 0 0 0 0 0 nan\n" * 3,
])
def test_main_with_garbled_hold_file(tmp_path, capsys, text):
    (tmp_path / "hold.txt").write_text(text)

    assert main(["snm", str(tmp_path)]) == 1

    captured = capsys.readouterr()
    assert captured.err.startswith("error:")
    assert "snm_mv" not in captured.out


def test_main_with_flat_curves(tmp_path, capsys):
    zeros = [0.0] * len(SWEEP)
    wrdata(tmp_path / "hold.txt", SWEEP, zeros, SWEEP, zeros)

    assert main(["snm", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_main_with_binary_hold_file(tmp_path, capsys):
    (tmp_path / "hold.txt").write_bytes(b"\xff\xfe\x00\x01\x80 garbage\n" * 3)

    assert main(["snm", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error:")


@pytest.mark.parametrize("argv", [[], ["hold"], ["snm", "a", "b"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert capsys.readouterr().err.startswith("usage:")
