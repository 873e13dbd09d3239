# ----------------------------------------------------------------------
# test_benches.py  bench figures against a second simulation
# ----------------------------------------------------------------------
# Each bench runs here on the schematic at tt, and its figure is held
# against an independent simulation of the same quantity. The sign-off
# runs the same decks on the extracted layout.

import math
import tomllib

import pytest

from alrit import config, measure

from . import benchrun

pytestmark = pytest.mark.slow

SPEC = tomllib.loads((benchrun.ROOT / "specs/tcim.toml").read_text())


def _params(deck):
    found = {}
    for line in deck.split("\n"):
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                found[name] = value
    return found


# ----------------------------------------------------------------------
# Decks against the specification
# ----------------------------------------------------------------------

def test_deck_levels_follow_the_specification():
    disturb = _params(benchrun.bench("disturb"))
    assert float(disturb["vdd"]) == SPEC["supply"]["vdd_v"]
    assert float(disturb["vmid"]) == SPEC["read"]["vmid_v"]
    assert disturb["edge"] == f"{SPEC['read']['edge_ps']}p"
    assert disturb["ramp"] == f"{SPEC['read']['line_ramp_ps']}p"
    for name in ("hold", "write"):
        assert float(_params(benchrun.bench(name))["vdd"]) == SPEC["supply"]["vdd_v"]


# ----------------------------------------------------------------------
# Hold: butterfly against series noise sources
# ----------------------------------------------------------------------

NOISE = """* noise  static noise margin by series noise sources
.param vdd=1.2 polarity=1
Vdd vdd 0 {vdd}
Vn  n 0 0
* Latch with a noise source in series with each inverter input
Eqb gqb 0 vol='v(qb) + polarity * v(n)'
Eq  gq  0 vol='v(q) - polarity * v(n)'
XPU1 q  gqb vdd vdd sg13_lv_pmos w=@PU_W@u l=@PU_L@u ng=1
XPD1 q  gqb 0   0   sg13_lv_nmos w=@PD_W@u l=@PD_L@u ng=1
XPU2 qb gq  vdd vdd sg13_lv_pmos w=@PU_W@u l=@PU_L@u ng=1
XPD2 qb gq  0   0   sg13_lv_nmos w=@PD_W@u l=@PD_L@u ng=1
.nodeset v(q)=@START_Q@ v(qb)=@START_QB@
.dc Vn 0 0.8 0.5m
.meas dc flip when v(q)=v(qb) cross=1
.end
"""


def _noise_margin(folder, polarity):
    sizes = config.read_sizes(benchrun.ROOT / "sizes/tcim.toml")
    start = ("1.2", "0") if polarity > 0 else ("0", "1.2")
    values = {"@PU_W@": sizes["pu"].w_um, "@PU_L@": sizes["pu"].l_um, "@PD_W@": sizes["pd"].w_um,
              "@PD_L@": sizes["pd"].l_um, "@START_Q@": start[0], "@START_QB@": start[1], "polarity=1": f"polarity={polarity}"}
    deck = NOISE
    for key, value in values.items():
        deck = deck.replace(key, str(value))
    return benchrun.run(folder, f"noise{polarity:+d}", deck)["flip"]


def test_hold_snm_matches_noise_sources(tmp_path):
    benchrun.run(tmp_path, "hold", benchrun.bench("hold"))
    lobes = measure.butterfly(*[measure.read_columns(tmp_path / "hold.txt", 8)[index] for index in (1, 3, 5, 7)])
    margins = (_noise_margin(tmp_path, 1), _noise_margin(tmp_path, -1))
    assert min(lobes) == pytest.approx(min(margins), rel=0.03)
    assert max(lobes) == pytest.approx(max(margins), rel=0.03)
    assert 0.2 < min(margins) < 0.6


# ----------------------------------------------------------------------
# Write: DC sweep against a slow transient ramp
# ----------------------------------------------------------------------

RAMP = """* ramp  write trip by a slow bitline ramp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vbl bl 0 pwl(0 {vdd} 10n {vdd} 2u 0)
xdut bl vdd vdd vdd 0 vdd vdd vdd 0 tcim_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0
.tran 1n 2u
.meas tran flip_at when v(xdut.q)=v(xdut.qb) cross=1
.meas tran trip_v find v(bl) when v(xdut.q)=v(xdut.qb) cross=1
.end
"""


def test_write_trip_matches_slow_ramp(tmp_path):
    bench = benchrun.run(tmp_path, "write", benchrun.bench("write"))
    ramp = benchrun.run(tmp_path, "ramp", RAMP)
    assert bench["trip_q_mv"] == pytest.approx(1000 * ramp["trip_v"], rel=0.03)
    assert bench["trip_mv"] == min(bench["trip_q_mv"], bench["trip_qb_mv"])
    assert 150 < bench["trip_mv"] < 1200


# ----------------------------------------------------------------------
# Disturb: the read sequence against one LP edge
# ----------------------------------------------------------------------

EDGE = """* edge  Q dip of a +1 cell under one falling LP ramp
.param vdd=1.2 ramp=200p
Vdd vdd 0 {vdd}
Vlp lp 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0)
xdut vdd vdd vdd 0 0 lp vdd vdd 0 tcim_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0
.tran 1p 3n
.control
run
wrdata edge.txt v(xdut.q) v(xdut.qb)
.endc
.end
"""


def test_read_disturb_matches_single_edge(tmp_path):
    bench = benchrun.run(tmp_path, "disturb", benchrun.bench("disturb"))
    benchrun.run(tmp_path, "edge", EDGE)
    time, q, _, qb = measure.read_columns(tmp_path / "edge.txt", 4)[:4]
    before = q[max(index for index, moment in enumerate(time) if moment < 0.9e-9)]
    dip = before - min(q)
    assert dip > 0
    assert bench["qp_lo"] < bench["qp0"]
    assert bench["plus_mv"] == pytest.approx(1000 * dip, rel=0.15)
    assert bench["delta_mv"] == max(bench["plus_mv"], bench["minus_mv"])
    assert math.isfinite(bench["delta_mv"]) and 0 < bench["delta_mv"] < 200
