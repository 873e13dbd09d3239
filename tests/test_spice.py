# ----------------------------------------------------------------------
# test_spice.py  ngspice runs from the kit's start-up file
# ----------------------------------------------------------------------

import os

import pytest

from alrit import spice
from alrit.config import KITS

NMOS = """* nmos  drain current of one sg13_lv_nmos
.lib cornerMOSlv.lib mos_tt
.option seed=1
Vd d 0 1.2
Vg g 0 1.2
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.dc Vg 0 1.2 0.1
.meas dc idrain find i(Vd) at=1.2
@EXTRA@
.end
"""


def _nmos(extra=""):
    return NMOS.replace("@EXTRA@", extra)


# ----------------------------------------------------------------------
# Kit and environment
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_foreign_pdk_still_loads_the_kit_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    current = -spice.run(tmp_path, "nmos", _nmos())["idrain"]
    assert 100e-6 < current < 1e-3


def test_run_folder_starts_from_the_kit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    kit = (spice.kit_models().parent / ".spiceinit").read_text()
    environment = spice.prepare(tmp_path / "run")
    written = (tmp_path / "run/.spiceinit").read_text()
    assert written == kit + "set num_threads=1\n"
    assert written.splitlines()[len(kit.splitlines()):] == ["set num_threads=1"]
    assert environment["PDK"] == KITS[0]
    assert os.environ["PDK"] == "nokit"


def test_empty_pdk_root_names_folder_and_kit(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(tmp_path / "run", "nmos", _nmos())
    assert str(empty) in str(caught.value)
    assert KITS[0] in str(caught.value)


def test_unset_pdk_root_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(tmp_path, "nmos", _nmos())


# ----------------------------------------------------------------------
# One die per run
# ----------------------------------------------------------------------

DIE = """* die  one mismatch draw of a small sg13_lv_nmos across alterparam and reset
.lib cornerMOSlv.lib @LIBRARY@
@SEED@
.param gate=0.6
Vd d 0 1.2
Vg g 0 {gate}
XM1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.control
op
let first = -i(Vd)
print first
alterparam gate=0.7
reset
op
let raised = -i(Vd)
print raised
alterparam gate=0.6
reset
op
let again = -i(Vd)
print again
.endc
.end
"""


def _die(seed, library="mos_tt_mismatch"):
    return DIE.replace("@LIBRARY@", library).replace("@SEED@", seed)


@pytest.mark.slow
def test_mismatch_draw_survives_alterparam_and_reset(tmp_path):
    drawn = spice.run(tmp_path / "seven", "die", _die(".option seed=7"))
    other = spice.run(tmp_path / "eight", "die", _die(".option seed=8"))
    nominal = spice.run(tmp_path / "nominal", "die", _die(".option seed=7", "mos_tt"))

    # The same die after two resets, and a die of its own that is not the nominal device
    assert drawn["again"] == pytest.approx(drawn["first"], rel=1e-9)
    assert drawn["raised"] > 1.5 * drawn["first"]
    assert abs(drawn["first"] / nominal["first"] - 1) > 1e-3
    assert abs(drawn["first"] / other["first"] - 1) > 1e-3


@pytest.mark.parametrize("line", ["", "* .option seed=7", ".option seed=random", ".option rshunt=1e12"])
def test_deck_without_a_fixed_seed_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError, match=r"no '\.option seed'") as caught:
        spice.run(tmp_path, "die", _die(line))
    assert str(tmp_path / "die.sp") in str(caught.value)


def test_seed_among_other_options_is_taken():
    assert spice.SEEDED.search(_die(".options klu pivrel=0.1 seed=12"))
    assert spice.SEEDED.search(_die(spice.SEED_LINE))


# ----------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_ngspice_error_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt") as caught:
        spice.run(tmp_path, "broken", _nmos("X2 d 0 nosuchcell"))
    assert str(tmp_path / "broken.sp") in str(caught.value)


@pytest.mark.slow
def test_failed_measurement_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run(tmp_path, "unmet", _nmos(".meas dc never when v(g)=5 cross=1"))


# ----------------------------------------------------------------------
# Figures from the output
# ----------------------------------------------------------------------

FIGURES = """* figures  two measures and a garbled line
.option seed=1
Va a 0 0.3
Vb b 0 0.7
.control
dc Va 0.2 0.3 0.1
meas dc low find v(a) at=0.3
meas dc high max v(b)
echo "garbled = "
.endc
.end
"""


@pytest.mark.slow
def test_figures_are_read_by_name(tmp_path):
    figures = spice.run(tmp_path, "figures", FIGURES)
    assert figures == pytest.approx({"low": 0.3, "high": 0.7})


PLOTS = """* plots  a vector of the constant plot printed beside one of a transient
.option seed=1
Va a 0 0.3
.control
let kept = 2
tran 1n 2n
let late = 5
print kept late
.endc
.end
"""


@pytest.mark.slow
def test_figures_drop_the_plot_name(tmp_path):
    figures = spice.run(tmp_path, "plots", PLOTS)
    assert figures == pytest.approx({"kept": 2, "late": 5})
