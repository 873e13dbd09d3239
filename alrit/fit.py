# ----------------------------------------------------------------------
# fit.py  alpha-power drive and junction fits of the kit devices
# ----------------------------------------------------------------------

import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import ROOT, spice

CACHE = ROOT / "build/fit"
VDD = 1.2
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class FitError(Exception):
    """A fit that could not be made from the kit's models."""


@dataclass(frozen=True)
class Fit:
    """Drive of one device at one corner: an alpha-power saturation current (Sakurai and
    Newton, 1990) joined to a linear-region conductance by a tanh knee.

    Currents and voltages are magnitudes, so a PMOS reads like an NMOS. Widths are those
    of the fitted finger; scaled() gives a device of more fingers."""

    kind: str
    w_um: float
    l_um: float
    process: str
    temp: float
    vt0: float        # V, saturation threshold with the source on the bulk
    body: float       # its rise per volt of source-bulk bias
    k: float          # A / V**alpha, at a drain voltage of VDD
    alpha: float
    clm: float        # relative rise of the saturated current per volt of drain
    beta: float       # A / V**2, linear-region conductance per volt of drive
    vt_linear: float  # V, linear-region threshold
    body_linear: float
    cj_ff: float      # charge of the drain of an off device over a 0 to VDD swing, per VDD

    def saturated(self, vgs, vsb=0.0, vds=VDD):
        drive = vgs - self.vt0 - self.body * vsb
        return self.k * drive ** self.alpha * (1 + self.clm * (vds - VDD)) if drive > 0 else 0.0

    def conductance(self, vgs, vsb=0.0):
        drive = vgs - self.vt_linear - self.body_linear * vsb
        return self.beta * drive if drive > 0 else 0.0

    def current(self, vgs, vds, vsb=0.0):
        """Drain current in A; zero below threshold."""
        saturated = self.saturated(vgs, vsb, vds)
        conductance = self.conductance(vgs, vsb)
        if saturated <= 0 or conductance <= 0 or vds <= 0:
            return 0.0
        return saturated * math.tanh(conductance * vds / saturated)

    def resistance(self, vgs, vsb=0.0):
        """Channel resistance in ohm at a small drain voltage."""
        conductance = self.conductance(vgs, vsb)
        return 1 / conductance if conductance > 0 else math.inf

    def scaled(self, fingers):
        """The same finger repeated; currents, conductance and junction scale with the count."""
        return replace(self, w_um=self.w_um * fingers, k=self.k * fingers, beta=self.beta * fingers,
                       cj_ff=self.cj_ff * fingers)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

LOW, HIGH = 0.6, VDD    # V, gate drive of the strong-inversion points
BIAS = 0.4              # V, source-bulk bias of the body sweeps
LINEAR = 0.05           # V, drain voltage of the linear sweeps
HALF = 0.6              # V, drain voltage of the second saturation sweep


def _deck(kind, w_um, l_um, process, temp):
    """Gate sweeps of one device (saturation at two drain voltages and linear, each with the
    source on the bulk, and saturation and linear with the source lifted by BIAS) and a drain
    ramp of an off twin."""
    sign = 1 if kind == "nmos" else -1
    rail = 0 if kind == "nmos" else VDD

    def at(volts):
        return f"{rail + sign * volts:.4f}"

    def sweep(source, drain, name):
        return (f"alter Vs dc={at(source)}\nalter Vd dc={at(drain)}\n"
                f"dc Vg {at(source + LOW)} {at(min(source + HIGH, VDD))} {sign * 0.05}\n"
                f"wrdata {name}.txt {-sign}*i(Vd)\n")

    return f"""* fit  {MODELS[kind]} w={w_um}u l={l_um}u at {process} {temp} C
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
{spice.SEED_LINE}
Vd d 0 {at(VDD)}
Vg g 0 {at(0)}
Vs s 0 {at(0)}
Vb b 0 {at(0)}
XM d g s b {MODELS[kind]} w={w_um}u l={l_um}u ng=1
Vramp r 0 pwl(0 {at(0)} 0.1n {at(0)} 1.1n {at(VDD)})
XC r b b b {MODELS[kind]} w={w_um}u l={l_um}u ng=1
.control
{sweep(0, VDD, "saturation")}{sweep(0, HALF, "saturation_half")}{sweep(BIAS, VDD, "saturation_body")}{sweep(0, LINEAR, "linear")}{sweep(BIAS, BIAS + LINEAR, "linear_body")}alter Vs dc={at(0)}
tran 1p 1.2n
meas tran charge integ i(Vramp) from=0.1n to=1.1n
.endc
.end
"""


def _sweep(path, rail, source):
    """Gate drive and current of one sweep, with the points that carry current."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if rows.shape[0] < 3 or rows.shape[1] < 2 or not np.all(np.isfinite(rows)):
        raise FitError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, or values not finite")
    drive = np.abs(rows[:, 0] - rail) - source
    current = rows[:, 1]
    keep = current > 1e-8
    if keep.sum() < 3:
        raise FitError(f"{path}: fewer than three points above 10 nA")
    return drive[keep], current[keep]


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def _fit_saturation(gates, currents):
    """vt0, k and alpha of the saturation sweep."""
    def error(values):
        vt, logk, alpha = values
        return np.log(currents) - (logk + alpha * np.log(np.maximum(gates - vt, 1e-6)))

    start = [LOW - 0.25, math.log(currents[-1]), 1.5]
    result = least_squares(error, start, bounds=([0.0, -40, 1.0], [LOW - 0.01, 0, 2.5]))
    if not result.success:
        raise FitError(f"saturation fit did not converge: {result.message}")
    vt, logk, alpha = result.x
    return float(vt), math.exp(logk), float(alpha)


def _fit_line(gates, conductances):
    """Slope and zero crossing of conductance against gate drive."""
    slope, offset = np.polyfit(gates, conductances, 1)
    if slope <= 0:
        raise FitError("linear-region conductance does not rise with the gate")
    return float(slope), float(-offset / slope)


def fit(kind, w_um, l_um, process="tt", temp=27, cache=CACHE):
    """The fit of one finger at one corner, from the cache under build/ or from ngspice."""
    if kind not in MODELS:
        raise FitError(f"unknown device kind {kind!r}; known: {', '.join(MODELS)}")
    key = f"{kind}_{w_um:.3f}_{l_um:.3f}_{process}_{temp:g}"
    stored = Path(cache) / f"{key}.json"
    if stored.is_file():
        # A cache written by another version of Fit, or cut short, is fitted again
        try:
            return Fit(**json.loads(stored.read_text()))
        except (TypeError, ValueError):
            stored.unlink()

    folder = Path(cache) / "runs" / key
    figures = spice.run(folder, "fit", _deck(kind, w_um, l_um, process, temp))
    rail = 0 if kind == "nmos" else VDD

    # Saturation, then its threshold with the source lifted
    vt0, k, alpha = _fit_saturation(*_sweep(folder / "saturation.txt", rail, 0))
    gates, currents = _sweep(folder / "saturation_half.txt", rail, 0)
    ratio = currents[-1] / (k * (gates[-1] - vt0) ** alpha)
    clm = float(1 - ratio) / (VDD - HALF)
    gates, currents = _sweep(folder / "saturation_body.txt", rail, BIAS)
    lifted = float(np.median(gates - (currents / k) ** (1 / alpha)))
    body = (lifted - vt0) / BIAS

    # Linear region, then its threshold with the source lifted
    gates, currents = _sweep(folder / "linear.txt", rail, 0)
    beta, vt_linear = _fit_line(gates, currents / LINEAR)
    gates, currents = _sweep(folder / "linear_body.txt", rail, BIAS)
    lifted = float(np.median(gates - currents / LINEAR / beta))
    body_linear = (lifted - vt_linear) / BIAS

    if "charge" not in figures:
        raise FitError("the drain ramp gave no charge")
    cj_ff = abs(figures["charge"]) / VDD * 1e15

    result = Fit(kind, w_um, l_um, process, temp, vt0, body, k, alpha, clm, beta, vt_linear, body_linear, cj_ff)
    stored.parent.mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps(asdict(result), indent=1))
    return result


# ----------------------------------------------------------------------
# Mismatch card
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Pelgrom:
    """Local mismatch of one device kind: sigma = coefficient / sqrt(W L) in um."""

    vt_mv_um: float
    beta_pct_um: float

    def sigma_vt(self, w_um, l_um):
        return self.vt_mv_um / 1000 / math.sqrt(w_um * l_um)

    def sigma_beta(self, w_um, l_um):
        return self.beta_pct_um / 100 / math.sqrt(w_um * l_um)


def pelgrom(kind, kit_models=None):
    """The kit's mismatch coefficients of sg13g2_lv_{kind}."""
    path = Path(kit_models or spice.kit_models()) / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror or error}") from None
    values = {}
    for name in ("delvto", "factuo"):
        match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([-+.\deE]+)\s*$", text)
        if match is None:
            raise FitError(f"{path}: no sg13g2_lv_{kind}_{name}_mm")
        values[name] = float(match[1])
    return Pelgrom(values["delvto"] * 1000, values["factuo"] * 100)


def solve(function, low, high):
    """The root of function between low and high, or FitError."""
    try:
        return brentq(function, low, high, xtol=1e-7)
    except ValueError as error:
        raise FitError(f"no root between {low:.3f} and {high:.3f}: {error}") from None
