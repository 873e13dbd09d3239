# ----------------------------------------------------------------------
# test_equations.py  fits and first-cut equations against ngspice
# ----------------------------------------------------------------------

import dataclasses
import math

import pytest

from alrit import config, equations, fit, spice
from alrit.config import read_rowenc, read_sizes, read_spec

from . import benchrun

SPEC = read_spec(benchrun.ROOT / "specs/tcim.toml")
SIZES = read_sizes(benchrun.ROOT / "sizes/tcim.toml")
ENCODER = read_rowenc(benchrun.ROOT / "sizes/tcim.toml")
VDD = SPEC["supply"]["vdd_v"]
VMID = SPEC["read"]["vmid_v"]
SLOW = ("ss", -40)


def fake(kind="nmos", **values):
    """A fit with round numbers, for the arithmetic alone."""
    base = dict(kind=kind, w_um=1.0, l_um=0.13, process="tt", temp=27, vt0=0.4, body=0.1, k=1e-4, alpha=2.0,
                clm=0.0, beta=2e-4, vt_linear=0.4, body_linear=0.1, cj_ff=1.0)
    return fit.Fit(**(base | values))


# ----------------------------------------------------------------------
# Model arithmetic
# ----------------------------------------------------------------------

def test_current_joins_linear_and_saturated_regions():
    device = fake()
    assert device.current(1.2, 2.0) == pytest.approx(1e-4 * 0.8 ** 2, rel=1e-3)
    small = device.current(1.2, 1e-4)
    assert small == pytest.approx(2e-4 * 0.8 * 1e-4, rel=1e-3)
    assert device.resistance(1.2) == pytest.approx(1 / (2e-4 * 0.8))
    assert device.current(0.3, 1.0) == 0.0
    assert device.current(1.2, 1.0, vsb=0.4) < device.current(1.2, 1.0)


def test_scaled_multiplies_drive_and_junction():
    device = fake().scaled(4)
    assert (device.w_um, device.k, device.beta, device.cj_ff) == (4.0, 4e-4, 8e-4, 4.0)
    assert device.resistance(1.2) == pytest.approx(fake().resistance(1.2) / 4)


def test_discharge_of_a_constant_current_is_a_ramp():
    """A stack whose pass device is far stronger carries the select device's saturated current."""
    select = fake(k=1e-5, alpha=1.0, vt0=0.0, body=0.0, beta=1.0, vt_linear=0.0, body_linear=0.0)
    strong = fake(k=1.0, beta=1.0)
    stack = equations.Stack(select, strong, VDD)
    current = 1e-5 * VDD
    # 12 uA into 20 fF for 0.5 ns is 0.3 V, by hand
    assert equations.discharge(stack, 20.0, 0.0, 0.5) == pytest.approx(VDD - current * 0.5e-9 / 20e-15, abs=0.01)


def test_stack_current_is_zero_without_drop():
    device = fake()
    assert equations.Stack(device, device, VDD).current(0.4, 0.4) == 0.0


# ----------------------------------------------------------------------
# Fits against direct ngspice runs
# ----------------------------------------------------------------------

POINT = """* point  one operating point of a kit device
.lib cornerMOSlv.lib mos_ss
.temp -40
.option seed=1
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
XM d g s 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
.control
op
let drain = -i(Vd)
print drain
.endc
.end
"""


def direct_current(tmp_path, vd, vg, vs, w, l, ng=1):
    figures = spice.run(tmp_path, "point", POINT.format(vd=vd, vg=vg, vs=vs, w=w, l=l, ng=ng))
    return figures["drain"]


@pytest.mark.slow
def test_fitted_saturation_point_matches_ngspice(tmp_path):
    device = fit.fit("nmos", 0.5, 0.13, *SLOW)
    model = device.current(0.9, 0.8, 0.0)
    assert model == pytest.approx(direct_current(tmp_path, 0.8, 0.9, 0.0, 0.5, 0.13), rel=0.15)


@pytest.mark.slow
def test_fitted_body_biased_linear_point_matches_ngspice(tmp_path):
    device = fit.fit("nmos", 1.25, 0.13, *SLOW)
    model = device.scaled(8).current(VDD - VMID, 0.02, VMID)
    measured = direct_current(tmp_path, VMID + 0.02, VDD, VMID, 10.0, 0.13, 8)
    assert model == pytest.approx(measured, rel=0.15)


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(fit.FitError, match="nokind"):
        fit.fit("nokind", 0.5, 0.13, cache=tmp_path)


@pytest.mark.parametrize("text", ["", "0.6 1e-5\n0.65 garbled\n", "0.6 1e-5\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit._sweep(path, 0.0, 0.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit._sweep(tmp_path / "absent.txt", 0.0, 0.0)


def test_mismatch_card_read():
    card = fit.pelgrom("nmos")
    assert card.vt_mv_um == pytest.approx(3.9)
    assert card.sigma_vt(0.5, 0.13) == pytest.approx(0.0039 / math.sqrt(0.065))


def test_mismatch_card_missing_entry_fails(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(fit.FitError, match="factuo"):
        fit.pelgrom("nmos", tmp_path)


# ----------------------------------------------------------------------
# Read port against a simulated column
# ----------------------------------------------------------------------

STACK = """* stack  a 0 read of one read stack into a lumped RBL
.lib cornerMOSlv.lib mos_ss
.temp -40
.option seed=1
Vdd vdd 0 {vdd}
Vline line 0 {line}
Ers gs 0 vol='v(rwl) - {select_vt}'
Vrp gp 0 {pass_gate}
XRS rbl gs x 0 sg13_lv_nmos w={select_w}u l=0.13u ng=1
XRP x gp line 0 sg13_lv_nmos w={pass_w}u l=0.13u ng=1
C rbl 0 {c_ff}f
Vrwl rwl 0 pwl(0 0 0.1n 0 0.101n {vdd})
.ic v(rbl)={vdd}
.tran 2p {stop}n
.meas tran rbl find v(rbl) at={stop}n
.end
"""


def simulated(tmp_path, name, width, c_ff, line, time_ns, shifts=None):
    """RBL of the stack after time_ns, with threshold shifts as gate offsets and drive as width."""
    shifts = shifts or {}
    deck = STACK.format(vdd=VDD, line=line, select_vt=shifts.get("select_vt", 0.0),
                        pass_gate=VDD - shifts.get("pass_vt", 0.0),
                        select_w=round(width * shifts.get("select_beta", 1.0), 4),
                        pass_w=round(width * shifts.get("pass_beta", 1.0), 4),
                        c_ff=c_ff, stop=round(time_ns + 0.1005, 4))
    return spice.run(tmp_path / name, "stack", deck)["rbl"]


@pytest.mark.slow
def test_read_port_discharge_matches_simulation(tmp_path):
    width = SIZES["rs"].w_um
    device = fit.fit("nmos", width, 0.13, *SLOW)
    precharge = fit.fit("pmos", SPEC["column"]["precharge_w_um"], 0.13, *SLOW)
    c_ff = equations.rbl_capacitance(SPEC, device, precharge)
    line = VMID + SPEC["row"]["lp_rise_max_mv"] / 1000
    predicted = equations.discharge(equations.Stack(device, device, VDD), c_ff, line, SPEC["read"]["sense_ns"])
    # The lumped capacitor stands for all but the select device's own drain
    measured = simulated(tmp_path, "nominal", width, round(c_ff - device.cj_ff, 3), line, SPEC["read"]["sense_ns"])
    assert VDD - predicted == pytest.approx(VDD - measured, rel=0.2)


@pytest.mark.slow
def test_weak_stack_matches_simulation_of_its_shifts(tmp_path, monkeypatch):
    width = SIZES["rs"].w_um
    device = fit.fit("nmos", width, 0.13, *SLOW)
    stack = equations.Stack(device, device, VDD)
    line = VMID
    c_ff = 25.0
    time_ns = SPEC["read"]["sense_slow_ns"]
    seen = {}
    original = equations.Stack.shifted

    def recording(self, **shifts):
        seen.update(shifts) if len(shifts) == 4 else None
        return original(self, **shifts)

    monkeypatch.setattr(equations.Stack, "shifted", recording)
    weak, nominal = equations.weak(stack, c_ff, line, time_ns, 4.0, fit.pelgrom("nmos"))
    assert weak > nominal
    assert seen["select_vt"] > 0 and seen["pass_vt"] > 0
    assert seen["select_beta"] < 1 and seen["pass_beta"] < 1
    measured = simulated(tmp_path, "weak", width, round(c_ff - device.cj_ff, 3), line, time_ns, seen)
    assert VDD - weak == pytest.approx(VDD - measured, rel=0.2)


@pytest.mark.slow
def test_committed_read_port_is_at_least_the_first_cut():
    port = equations.read_port(SPEC)
    for device in ("rp", "rn", "rs"):
        assert SIZES[device].w_um >= port.width_um
        assert SIZES[device].l_um == port.length_um


def test_read_port_picks_the_worst_corner_in_either_order(monkeypatch):
    """Two corners of unequal strength, listed in both orders, give the same worst corner."""
    strength = {"strong": 4e-4, "weak": 2e-4}

    def fitted(kind, width, length, process, temp, cache=None):
        scale = width / 0.5
        if kind == "pmos":
            return fake("pmos", cj_ff=0.8)
        return fake(w_um=width, k=strength[process] * scale, beta=4 * strength[process] * scale)

    monkeypatch.setattr(fit, "fit", fitted)
    monkeypatch.setattr(fit, "pelgrom", lambda kind: fit.Pelgrom(3.9, 0.5))
    for order in (("strong", "weak"), ("weak", "strong")):
        spec = dict(SPEC, corner=[{"name": name, "process": name, "temp_c": 27} for name in order])
        port = equations.read_port(spec)
        assert port.corner == "weak"


def test_unreachable_sense_margin_fails():
    spec = dict(SPEC, read=dict(SPEC["read"], sense_ns=0.1, sense_slow_ns=0.1))
    with pytest.raises(equations.SizingError, match="VH - margin"):
        equations.read_port(spec)


# ----------------------------------------------------------------------
# Encoder paths against simulated devices and a simulated row
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_level_device_resistance_matches_ngspice(tmp_path):
    size = ENCODER["level_mid"]
    device = fit.fit("nmos", size.finger_um, size.l_um, *SLOW).scaled(size.ng)
    predicted = device.resistance(VDD - VMID, VMID)
    current = direct_current(tmp_path, VMID + 0.01, VDD, VMID, size.w_um, size.l_um, size.ng)
    assert predicted == pytest.approx(0.01 / current, rel=0.15)


ROW = """* row  peak read current of a row of cells through one level device
.lib cornerMOSlv.lib mos_ss
.temp -40
.option seed=1
.include {cells}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
{level}
{row}
Vrwl rwl 0 pwl(0 0 0.2n 0 0.25n {vdd})
.ic {ic}
.tran 2p 0.45n
.meas tran current find i(Vmid) at=0.35n
.meas tran far find v(lp{last}) at=0.35n
.end
"""


@pytest.mark.slow
def test_row_current_and_lp_rise_match_simulation(tmp_path):
    columns = SPEC["row"]["columns"]
    size = ENCODER["level_mid"]
    lines = []
    for column in range(columns):
        lines.append(f"x{column} vdd vdd rbl{column} 0 rwl lp{column} vdd vdd 0 tcim_bitcell")
        lines.append(f"C{column} rbl{column} 0 25f")
        if column + 1 < columns:
            lines.append(f"R{column} lp{column} lp{column + 1} {SPEC['row']['line_ohm_per_cell']}")
    ic = " ".join(f"v(rbl{column})={VDD} v(x{column}.q)={VDD} v(x{column}.qb)=0" for column in range(columns))

    # Current with the row line held at VMID, 100 ps after RWL's edge, then the rise through the level device
    runs = {}
    for name, level in (("held", "Vlp lp0 vmid 0"),
                        ("device", f"XL lp0 vdd vmid 0 sg13_lv_nmos w={size.w_um}u l={size.l_um}u ng={size.ng}")):
        deck = ROW.format(cells=benchrun.ROOT / "cells/tcim_bitcell.spice", vdd=VDD, vmid=VMID, level=level,
                          row="\n".join(lines), ic=ic, last=columns - 1)
        runs[name] = spice.run(tmp_path / name, "row", deck)

    predicted_current = equations.row_current(SPEC, SIZES["rs"].w_um, SIZES["rs"].l_um, *SLOW)
    assert predicted_current == pytest.approx(abs(runs["held"]["current"]), rel=0.15)

    device = fit.fit("nmos", size.finger_um, size.l_um, *SLOW).scaled(size.ng)
    # No encoder wiring in this deck, only the device and the row line
    path = device.resistance(VDD - VMID, VMID) + equations.line_ohm(SPEC)
    assert predicted_current * path == pytest.approx(runs["device"]["far"] - VMID, rel=0.3)


@pytest.mark.slow
@pytest.mark.parametrize("level, entry", [("mid", "level_mid"), ("vss", "level_vss"), ("vdd", "level_vdd")])
def test_committed_level_devices_are_at_least_the_first_cut(level, entry):
    size = ENCODER[entry]
    path = equations.level_path(SPEC, level, size.finger_um, SIZES["rs"].w_um, SIZES["rs"].l_um)
    assert size.ng >= path.fingers
    assert path.path_ohm <= path.budget_ohm


def test_level_path_picks_the_most_fingers_in_either_order(monkeypatch):
    drive = {"strong": 4e-3, "weak": 1e-3}

    def fitted(kind, width, length, process, temp, cache=None):
        return fake(kind, beta=drive[process], vt_linear=0.4, body_linear=0.0)

    monkeypatch.setattr(fit, "fit", fitted)
    for order in (("strong", "weak"), ("weak", "strong")):
        spec = dict(SPEC, corner=[{"name": name, "process": name, "temp_c": 27} for name in order])
        path = equations.level_path(spec, "vss", 1.0, 0.5, 0.13)
        assert path.corner == "weak"


def test_level_path_without_budget_fails():
    spec = dict(SPEC, row=dict(SPEC["row"], encoder_ohm=SPEC["row"]["path_max_ohm"]))
    with pytest.raises(equations.SizingError, match="budget"):
        equations.level_path(spec, "vss", 1.25, 0.5, 0.13)


def test_select_drain_of_the_specification_matches_the_fit():
    device = fit.fit("nmos", SIZES["rs"].w_um, SIZES["rs"].l_um, "tt", 27)
    assert SPEC["column"]["select_drain_ff"] == pytest.approx(device.cj_ff, rel=0.1)


@pytest.mark.slow
@pytest.mark.parametrize("text", ['{"kind": "nmos"}', "{garbled"])
def test_stale_or_garbled_cache_is_fitted_again(tmp_path, text):
    fresh = fit.fit("nmos", 0.5, 0.13, "tt", 27, cache=tmp_path)
    stored = tmp_path / "nmos_0.500_0.130_tt_27.json"
    assert stored.is_file()
    stored.write_text(text)
    assert fit.fit("nmos", 0.5, 0.13, "tt", 27, cache=tmp_path) == fresh


# ----------------------------------------------------------------------
# Comparator pairs
# ----------------------------------------------------------------------

def test_committed_input_pairs_meet_their_offset_budget():
    spec = config.read_spec(benchrun.ROOT / "specs/tcim.toml")
    column = config.read_column(benchrun.ROOT / "sizes/tcim.toml")
    pairs = equations.comparator_pairs(spec, config.read_sizes(benchrun.ROOT / "sizes/tcim.toml"), column)
    for pair in pairs:
        size = column[f"cmp_{pair.side}"]["input"]
        assert size.w_um * size.l_um >= pair.least_wl_um2
        assert pair.sigma_mv <= pair.sigma_budget_mv * equations.PAIR_SHARE ** 0.5
    high = {pair.side: pair for pair in pairs}["high"]
    assert high.window_mv == pytest.approx(1000 * (spec["supply"]["vdd_v"] - 0.906), abs=5)


def test_a_narrower_window_asks_for_a_larger_pair():
    spec = config.read_spec(benchrun.ROOT / "specs/tcim.toml")
    sizes, column = config.read_sizes(benchrun.ROOT / "sizes/tcim.toml"), config.read_column(benchrun.ROOT / "sizes/tcim.toml")
    wide = {pair.side: pair for pair in equations.comparator_pairs(spec, sizes, column)}
    spec["read"]["vmid_v"] = spec["read"]["vmid_v"] / 2
    narrow = {pair.side: pair for pair in equations.comparator_pairs(spec, sizes, column)}
    assert narrow["low"].sigma_budget_mv == pytest.approx(wide["low"].sigma_budget_mv / 2, abs=0.01)
    assert narrow["low"].least_wl_um2 == pytest.approx(4 * wide["low"].least_wl_um2, rel=0.02)


# ----------------------------------------------------------------------
# Threshold decoupling
# ----------------------------------------------------------------------

def test_decoupling_against_a_hand_calculation():
    # 17 x 4.19 fC on 12.5 mV; the VH code-0 tap, 36 of 48 units, has the largest share 36 x 12 / 48^2
    found = equations.decoupling(SPEC, 17)
    charge = 17 * SPEC["reference"]["kickback_fc"] * 1e-15
    assert found.c_pf == pytest.approx(charge / 12.5e-3 * 1e12, rel=1e-9)
    assert found.thevenin_share == pytest.approx(36 * 12 / 48 ** 2)
    assert found.string_ua == pytest.approx(1.2 / (2e-9 / (found.c_pf * 1e-12) / 0.1875) * 1e6, rel=1e-9)
    assert found.tau_ns == pytest.approx(0.1875 * 1.2 / 40e-6 * found.c_pf * 1e-12 * 1e9, rel=1e-9)
    assert found.wait_ns == pytest.approx(found.tau_ns * math.log(70), rel=1e-9)


def test_decoupling_follows_the_row_and_the_step():
    base = equations.decoupling(SPEC, 17)
    assert equations.decoupling(SPEC, 34).c_pf == pytest.approx(2 * base.c_pf)
    wider = dict(SPEC, read=dict(SPEC["read"], vmid_v=0.45),
                 reference=dict(SPEC["reference"], step_mv=50, vl_low_v=0.05, vh_low_v=0.8))
    assert equations.decoupling(wider, 17).c_pf == pytest.approx(base.c_pf / 2)


@pytest.mark.parametrize("kickback", [0.0, -1.0])
def test_decoupling_refuses_no_kickback(kickback):
    with pytest.raises(equations.SizingError):
        equations.decoupling(dict(SPEC, reference=dict(SPEC["reference"], kickback_fc=kickback)), 17)
