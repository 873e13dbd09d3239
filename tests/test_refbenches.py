# ----------------------------------------------------------------------
# test_refbenches.py  reference benches on stand-in circuits of known figures
# ----------------------------------------------------------------------
# Each rendered bench runs with the ladder, the regulator or the comparators
# replaced by behavioural subcircuits whose levels, time constants or poles
# are set here, so every figure has a hand value.

import math
import re

import numpy as np
import pytest
from scipy import signal

from alrit import refbenches, reference, spice
from alrit.config import read_spec

from . import benchrun

pytestmark = pytest.mark.slow

SPEC = read_spec(benchrun.ROOT / "specs/tcim.toml")
VDD = SPEC["supply"]["vdd_v"]
TAPS = reference.taps(SPEC)
STEP = SPEC["reference"]["step_mv"] / 1000


def ideal(side, code):
    first = TAPS.vh if side == "h" else TAPS.vl
    return VDD * (first + code) / TAPS.units


def table(node, levels):
    """A nested choice of levels[k] by the code on node."""
    choice = f"{levels[-1]}"
    for code in range(len(levels) - 2, -1, -1):
        choice = f"(v({node}) < {code + 0.5} ? {levels[code]} : {choice})"
    return choice


def fake_ladder(high=None, low=None, tau_high_ns=0.0, tau_low_ns=0.0, current_ua=40.0, floating=False):
    """tcim_ladder as sources: VH and VL take the given levels per code while EN is high and VDD while
    it is low, behind an RC of the given time constants, and the string draws current_ua from VDD
    while EN is high."""
    high = high or [ideal("h", code) for code in range(reference.CODES)]
    low = low or [ideal("l", code) for code in range(reference.CODES)]
    lines = [".subckt tcim_ladder EN TVH0 TVH1 TVH2 TVL0 TVL1 TVL2 VH VL VREF VDD VSS",
             "Bch ch VSS v=(v(TVH0) + 2 * v(TVH1) + 4 * v(TVH2)) / v(VDD)",
             "Bcl cl VSS v=(v(TVL0) + 2 * v(TVL1) + 4 * v(TVL2)) / v(VDD)",
             f"Bh h VSS v=v(EN) > {VDD / 2} ? {table('ch', high)} : v(VDD)",
             f"Bl l VSS v=v(EN) > {VDD / 2} ? {table('cl', low)} : v(VDD)",
             f"Bref VREF VSS v={VDD * TAPS.vref / TAPS.units}",
             f"Bi VDD VSS i={current_ua}u * v(EN) / {VDD}"]
    for node, tau in (("h", tau_high_ns), ("l", tau_low_ns)):
        out = f"V{node.upper()}"
        if floating and node == "h":
            lines.append(f"C{node} {out} VSS 1p")
            continue
        lines += [f"R{node} {node} {out} 1k", f"C{node} {out} VSS {max(tau, 1e-3)}p"]
    return "\n".join(lines + [".ends tcim_ladder"])


def run(tmp_path, bench, *cells):
    title, _, rest = bench.partition("\n")
    head = f".lib {spice.kit_models()}/cornerMOSlv.lib mos_tt\n.temp 27\n{spice.SEED_LINE}"
    return spice.run(tmp_path, "bench", "\n".join([title, head, *cells, rest]))


# ----------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------

def ladder(tmp_path, **levels):
    return run(tmp_path, refbenches.ladder(SPEC, tmp_path / "ladder.sp"), fake_ladder(**levels))


def shifted(side, code, millivolts):
    levels = [ideal(side, each) for each in range(reference.CODES)]
    levels[code] += millivolts / 1000
    return levels


def test_ladder_on_its_ratios(tmp_path):
    figures = ladder(tmp_path)
    assert figures["error_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(25, abs=1e-3)
    assert figures["current_ua"] == pytest.approx(40, abs=1e-3)
    assert figures["column_energy_fj"] == pytest.approx(40e-6 * VDD * 3e-9 / 17 * 1e15, rel=1e-4)


@pytest.mark.parametrize("millivolts", [6.0, 7.0])
def test_ladder_error_of_one_code(tmp_path, millivolts):
    # Code 2 of VH lifted: the step into it grows and the step out of it shrinks by as much
    figures = ladder(tmp_path, high=shifted("h", 2, millivolts))
    assert figures["error_mv"] == pytest.approx(millivolts, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(25 - millivolts, abs=1e-3)


@pytest.mark.parametrize("first, second", [(5.0, 6.5), (6.5, 5.0)])
def test_ladder_takes_the_larger_error_of_either_side(tmp_path, first, second):
    figures = ladder(tmp_path, high=shifted("h", 2, first), low=shifted("l", 5, -second))
    assert figures["error_mv"] == pytest.approx(max(first, second), abs=1e-3)
    assert figures["step_mv"] == pytest.approx(25 - max(first, second), abs=1e-3)


def test_ladder_sees_a_code_stuck_on_its_neighbour(tmp_path):
    high = [ideal("h", code) for code in range(reference.CODES)]
    high[4] = high[3]
    figures = ladder(tmp_path, high=high)
    assert figures["step_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["error_mv"] == pytest.approx(25, abs=1e-3)


def test_ladder_fails_on_a_floating_threshold(tmp_path):
    # A net held by its capacitor alone leaves the operating point singular
    with pytest.raises(spice.SpiceError, match="singular"):
        ladder(tmp_path, floating=True)


def test_ladder_fails_without_its_outputs(tmp_path):
    cell = fake_ladder().replace("TVL2 VH VL VREF", "TVL2 VH VREF", 1)
    with pytest.raises(spice.SpiceError):
        run(tmp_path, refbenches.ladder(SPEC, tmp_path / "ladder.sp"), cell)


# ----------------------------------------------------------------------
# Settling and wake-up
# ----------------------------------------------------------------------

def settled_ns(tau_ns, distance_v):
    band = refbenches.BAND_STEPS * STEP
    return tau_ns * math.log(distance_v / band)


@pytest.mark.parametrize("tau_high, tau_low", [(40.0, 30.0), (30.0, 40.0)])
def test_settle_against_the_time_constants(tmp_path, tau_high, tau_low):
    bench = refbenches.settle(SPEC, tmp_path / "settle.sp")
    figures = run(tmp_path, bench, fake_ladder(tau_high_ns=tau_high, tau_low_ns=tau_low))
    full = (reference.CODES - 1) * STEP
    assert figures["h_up_ns"] == pytest.approx(settled_ns(tau_high, full), abs=1.0)
    assert figures["l_down_ns"] == pytest.approx(settled_ns(tau_low, full), abs=1.0)
    assert figures["settle_ns"] == pytest.approx(settled_ns(max(tau_high, tau_low), full), abs=1.0)
    assert figures["tail_mv"] < 0.1


def fake_regulator(tau_ns):
    """tcim_vmid as a source of VREF behind an RC while EN is high, at VDD while it is low."""
    return "\n".join([".subckt tcim_vmid EN VREF VMID SENSE VDD VSS",
                      f"Bm m VSS v=v(EN) > {VDD / 2} ? v(VREF) : v(VDD)",
                      f"Rm m VMID 1k", f"Cm VMID VSS {tau_ns}p", ".ends tcim_vmid"])


@pytest.mark.parametrize("tau_high, tau_low, tau_mid", [(50.0, 20.0, 30.0), (20.0, 40.0, 30.0)])
def test_wakeup_against_the_time_constants(tmp_path, tau_high, tau_low, tau_mid):
    bench = refbenches.wakeup(SPEC, tmp_path / "wakeup.sp")
    figures = run(tmp_path, bench, fake_ladder(tau_high_ns=tau_high, tau_low_ns=tau_low), fake_regulator(tau_mid))
    expected = {"h_ns": settled_ns(tau_high, VDD - ideal("h", 4)), "l_ns": settled_ns(tau_low, VDD - ideal("l", 4)),
                "m_ns": settled_ns(tau_mid, VDD - VDD * TAPS.vref / TAPS.units)}
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, abs=1.0)
    assert figures["wakeup_ns"] == pytest.approx(max(expected.values()), abs=1.0)


# ----------------------------------------------------------------------
# Kickback, VMID load and standby, on their measures alone
# ----------------------------------------------------------------------

def measures(text):
    return "\n".join(line for line in text.splitlines() if line.startswith((".param", ".tran", ".meas", ".ic")))


def pulses(text):
    """(before, start) of each SAE pulse, read back from the deck's measures."""
    found = []
    for line in text.splitlines():
        if "_at  find v(vh)" in line:
            found.append(float(line.split("at=")[1][:-1]))
    return found


def bumped(node, base, times_ns, bumps):
    """A source at base that moves by each bump for 0.5 ns at each time."""
    points = [f"0 {base}"]
    for time, bump in zip(times_ns, bumps):
        points += [f"{time:.3f}n {base}", f"{time + 0.1:.3f}n {base + bump}", f"{time + 0.5:.3f}n {base + bump}",
                   f"{time + 0.6:.3f}n {base}"]
    return f"V{node} {node} 0 pwl({' '.join(points)})"


@pytest.mark.parametrize("high, low", [(-0.010, 0.013), (-0.013, 0.010)])
def test_kickback_takes_the_larger_move(tmp_path, high, low):
    text = refbenches.kickback(SPEC, tmp_path / "kickback.sp")
    befores = pulses(text)
    starts = [before + 0.3 for before in befores]
    latched = [before + 1.5 for before in befores]
    sources = [bumped("vh", 1.0, starts, [high, 0.0]), bumped("vl", 0.2, starts, [0.0, low]),
               f"Vqh qh0 0 pwl(0 0 {latched[0] - 1:.3f}n 0 {latched[0] - 0.9:.3f}n {VDD} "
               f"{latched[1] - 1:.3f}n {VDD} {latched[1] - 0.9:.3f}n 0)",
               f"Vql ql0 0 pwl(0 0 {latched[0] - 1:.3f}n 0 {latched[0] - 0.9:.3f}n {VDD} "
               f"{latched[1] - 1:.3f}n {VDD} {latched[1] - 0.9:.3f}n 0)"]
    deck = f"* kickback measures\n{spice.SEED_LINE}\n" + "\n".join(sources) + "\n" + measures(text) + "\n.end\n"
    figures = spice.run(tmp_path / "run", "kick", deck)
    assert figures["kick_vh_mv"] == pytest.approx(1000 * abs(high), abs=0.05)
    assert figures["kick_vl_mv"] == pytest.approx(1000 * abs(low), abs=0.05)
    assert figures["kickback_mv"] == pytest.approx(1000 * max(abs(high), abs(low)), abs=0.05)
    assert figures["decided"] == 4


def sense_times(text):
    return [float(line.split("at=")[1][:-1]) for line in text.splitlines()
            if re.match(r"\.meas tran s\d+ find v\(vmid\)", line)]


@pytest.mark.parametrize("order", [(0.012, 0.018, 0.015), (0.018, 0.012, 0.015)])
def test_vmid_rise_is_the_highest_sense_level(tmp_path, order):
    text = refbenches.vmid_load(SPEC, tmp_path / "vmid_load.sp")
    times = sense_times(text)
    rises = list(order) + [0.010] * (len(times) - len(order))
    base = 0.4
    points = [f"0 {base}"]
    for time, rise in zip(times, rises):
        points += [f"{time - 0.6:.3f}n {base}", f"{time - 0.2:.3f}n {base + rise}", f"{time + 0.2:.3f}n {base + rise}",
                   f"{time + 0.6:.3f}n {base}"]
    sources = [f"Vm vmid 0 pwl({' '.join(points)})", f"Vb bank 0 pwl(0 {VDD} {times[0] - 2:.3f}n {VDD} "
               f"{times[0]:.3f}n 0.8 {times[0] + 0.3:.3f}n 0.75)"]
    deck = (f"* vmid_load measures\n{spice.SEED_LINE}\n" + "\n".join(sources) + "\n"
            + measures(text).replace(".ic v(bank)={vdd}", "") + "\n.end\n")
    figures = spice.run(tmp_path / "run", "load", deck)
    assert figures["rise_mv"] == pytest.approx(18, abs=0.05)
    assert figures["first_mv"] == pytest.approx(1000 * order[0], abs=0.05)

    # 425 fF from 1.2 V to 0.8 V by the sense time
    assert figures["sensed_pc"] == pytest.approx(0.425 * 0.4, abs=1e-3)


def test_standby_reads_the_supply_current(tmp_path):
    bench = refbenches.standby(SPEC, tmp_path / "standby.sp")
    ladder = fake_ladder(current_ua=40.0)
    regulator = "\n".join([".subckt tcim_vmid EN VREF VMID SENSE VDD VSS", "Rleak VDD VSS 4meg",
                           "Rm VMID VSS 1meg", ".ends tcim_vmid"])
    figures = run(tmp_path, bench, ladder, regulator)
    assert figures["standby_ua"] == pytest.approx(VDD / 4e6 * 1e6, rel=1e-3)


# ----------------------------------------------------------------------
# Regulator loop against a two-pole model
# ----------------------------------------------------------------------

LOOP = dict(gm1=1e-3, r1=10e3, c1=0.5e-12, gm2=2e-3, r2=5e3, c2=9e-12)


def two_pole(gm1, r1, c1, gm2, r2, c2):
    """tcim_vmid as an OTA into r1 and c1 and a sink of gm2 on a VMID of r2 to VREF and c2."""
    return "\n".join([".subckt tcim_vmid EN VREF VMID SENSE VDD VSS",
                      f"G1 VSS g SENSE VREF {gm1}", f"R1 g VSS {r1}", f"C1 g VSS {c1}",
                      f"G2 VMID VSS g VSS {gm2}", f"R2 VMID VREF {r2}", f"C2 VMID VSS {c2}",
                      ".ends tcim_vmid"])


def loop_by_hand(gm1, r1, c1, gm2, r2, c2):
    """Phase margin, unity-gain frequency and the VMID step of the model, the last by its own
    transient of the closed loop."""
    frequency = np.logspace(3, 11, 200001)
    s = 2j * np.pi * frequency
    gain = gm1 * r1 * gm2 * r2 / ((1 + s * r1 * c1) * (1 + s * r2 * c2))
    unity = np.argmax(np.abs(gain) < 1)
    margin = 180 + np.degrees(np.angle(gain[unity]))

    # VMID per load current: r2 and c2 to ground, closed by the loop, as one rational function
    numerator = np.polymul([r2], [r1 * c1, 1])
    denominator = np.polyadd(np.polymul([r1 * c1, 1], [r2 * c2, 1]), [gm1 * r1 * gm2 * r2])
    time = np.linspace(0, 80e-9, 80001)
    _, response = signal.step((numerator, denominator), T=time)
    return margin, frequency[unity], response * SPEC["vmid"]["row_current_ua"] * 1e-6


@pytest.mark.parametrize("c1", [0.5e-12, 2e-12])
def test_loop_against_the_model(tmp_path, c1):
    values = dict(LOOP, c1=c1)
    bench = refbenches.vmid_loop(SPEC, tmp_path / "vmid_loop.sp")
    figures = run(tmp_path, bench, two_pole(**values))
    margin, unity, response = loop_by_hand(**values)
    assert figures["phase_margin"] == pytest.approx(margin, abs=1.0)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(values["gm1"] * values["r1"] * values["gm2"] * values["r2"]),
                                               abs=0.05)
    peak, final = response.max(), response[-1]
    lowest = response[np.argmax(response):].min()
    assert figures["step_rise_mv"] == pytest.approx(1000 * peak, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(100 * (final - lowest) / (peak - final), abs=1.5)


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.08, 1.2])
def test_crossing_scales_the_ladder_with_the_supply(tmp_path, capsys, vdd):
    from alrit import cli

    # A stand-in whose taps are fractions of its own supply, as the string's are
    scale = vdd / VDD
    cell = fake_ladder(high=[ideal("h", code) * scale for code in range(reference.CODES)],
                       low=[ideal("l", code) * scale for code in range(reference.CODES)]).replace(
        f"? {VDD * TAPS.vref / TAPS.units}", f"? {VDD * TAPS.vref / TAPS.units * scale}")
    (tmp_path / "tcim_ladder.spice").write_text(cell + "\n")
    code = cli.main(["crossing", "--process", "tt", "--temp", "27", "--vdd", str(vdd), "--res", "typ",
                     "--benches", "ladder", "--netlists", str(tmp_path), "--out", str(tmp_path / "out")])
    printed = dict(line.split()[1:3] for line in capsys.readouterr().out.splitlines() if line.startswith("ladder"))
    assert code == 0
    assert float(printed["error_mv"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["step_mv"]) == pytest.approx(25 * scale, abs=1e-3)
