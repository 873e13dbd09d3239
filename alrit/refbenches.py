# ----------------------------------------------------------------------
# refbenches.py  testbenches of the threshold ladder and the VMID regulator
# ----------------------------------------------------------------------

from dataclasses import dataclass

from . import netlist, reference
from .benches import Wave, nested

EDGE_NS = 0.05
BAND_STEPS = 0.1      # settled within this fraction of a trim step


def largest(terms):
    """The greatest of terms in a control block, whose max() reads a single vector."""
    found = terms[0]
    for term in terms[1:]:
        found = f"(({found}) + ({term}) + abs(({found}) - ({term}))) / 2"
    return found


def _common(spec):
    vdd = spec["supply"]["vdd_v"]
    return dict(vdd=vdd, taps=reference.taps(spec), codes=reference.code_levels(spec), bits=reference.CODE_BITS,
                set_bit=lambda code, bit: code >> bit & 1, largest=largest)


def _band_mv(spec):
    return round(BAND_STEPS * spec["reference"]["step_mv"], 4)


# ----------------------------------------------------------------------
# Ladder and settling
# ----------------------------------------------------------------------

def ladder(spec, out):
    high, _ = reference.codes(spec)
    return netlist.render("benches/ladder.sp.j2", out, **_common(spec), nominal=high, count=reference.CODES,
                          cycle_ns=spec["reference"]["cycle_ns"], columns=int(spec["row"]["columns"]))


SETTLE_HALF = 1.5     # each half of the settling run against the datasheet wait
SETTLE_STEP_NS = 0.5


def settle(spec, out):
    vdd = spec["supply"]["vdd_v"]
    half = round(SETTLE_HALF * spec["reference"]["settle_ns"], 4)
    up, down = 1.0, 1.0 + half
    wave = Wave(EDGE_NS).to(up, vdd).to(down, 0)
    return netlist.render("benches/settle.sp.j2", out, **_common(spec), top=reference.CODES - 1, up_ns=up,
                          down_ns=down, stop_ns=round(down + half, 4), step_ns=SETTLE_STEP_NS, wave=str(wave),
                          band_mv=_band_mv(spec))


# ----------------------------------------------------------------------
# Kickback of a row of comparators
# ----------------------------------------------------------------------

KICK_PERIOD_NS = 4.0
KICK_START_NS = 1.0
KICK_HELD_NS = 1.5
KICK_OVERDRIVE_MV = 50
KICK_STEP_PS = 10
KICK_MAX_STEP_PS = 20


@dataclass(frozen=True)
class Pulse:
    before_ns: float
    start_ns: float
    stop_ns: float
    latched_ns: float


def kickback(spec, out):
    vdd, read = spec["supply"]["vdd_v"], spec["read"]
    sae, pulses = Wave(EDGE_NS), []
    for index in range(2):
        start = KICK_START_NS + index * KICK_PERIOD_NS
        sae.to(start, vdd).to(start + KICK_HELD_NS, 0)
        pulses.append(Pulse(round(start - 0.1, 4), start, round(start + KICK_HELD_NS + 1.0, 4),
                            round(start + KICK_HELD_NS - 0.05, 4)))
    overdrive = KICK_OVERDRIVE_MV / 1000
    switch = KICK_START_NS + KICK_PERIOD_NS / 2 + KICK_HELD_NS / 2
    rblh = Wave(EDGE_NS, read["vh_v"] + overdrive).to(switch, read["vh_v"] - overdrive)
    rbll = Wave(EDGE_NS, read["vl_v"] + overdrive).to(switch, read["vl_v"] - overdrive)

    def moves(side):
        terms = []
        for index in (1, 2):
            terms += [f"({side}{index}_max - {side}{index}_at)", f"({side}{index}_at - {side}{index}_min)"]
        return nested("max", terms)

    return netlist.render("benches/kickback.sp.j2", out, **_common(spec), loads=int(spec["row"]["columns"]),
                          overdrive_mv=KICK_OVERDRIVE_MV, sae=str(sae), rblh=str(rblh), rbll=str(rbll),
                          pulses=pulses, moves=moves, step_ps=KICK_STEP_PS, max_step_ps=KICK_MAX_STEP_PS,
                          stop_ns=round(KICK_START_NS + 2 * KICK_PERIOD_NS, 4))


# ----------------------------------------------------------------------
# VMID under a row's zero reads, its loop, wake-up and standby
# ----------------------------------------------------------------------

LOAD_READS = 6
LOAD_START_NS = 5.0
RWL_HELD_NS = 0.3     # RWL held past the sense instant
PRECHARGE_OHM = 500
KNEE_V = 0.1          # RBL distance from VMID where the cells' current falls off
LOAD_STEP_PS = 20


def vmid_load(spec, out):
    vdd, read, load = spec["supply"]["vdd_v"], spec["read"], spec["vmid"]
    period, sense = spec["reference"]["slow_cycle_ns"], read["sense_slow_ns"]
    columns = int(spec["row"]["columns"])
    rwl, pch, reads = Wave(EDGE_NS), Wave(EDGE_NS, vdd), []
    for index in range(LOAD_READS):
        start = LOAD_START_NS + index * period
        pch.to(start - 0.2, 0)
        rwl.to(start, vdd).to(start + sense + RWL_HELD_NS, 0)
        pch.to(start + sense + RWL_HELD_NS + 0.1, vdd)
        reads.append(round(start + sense, 4))
    names = [f"s{index}" for index in range(1, LOAD_READS + 1)]
    return netlist.render("benches/vmid_load.sp.j2", out, **_common(spec), columns=columns,
                          bank_ff=round(columns * load["rbl_ff"], 4), row_ua=load["row_current_ua"],
                          period_ns=period, sense_ns=sense, rwl=str(rwl), pch=str(pch), reads=reads,
                          knee_v=KNEE_V, precharge_ohm=PRECHARGE_OHM, step_ps=LOAD_STEP_PS,
                          stop_ns=round(LOAD_START_NS + LOAD_READS * period, 4), before_ns=LOAD_START_NS - 0.5,
                          highest=nested("max", names), first_end_ns=round(LOAD_START_NS + sense + RWL_HELD_NS, 4))


LOOP_LOAD_NS = 20.0
LOOP_STOP_NS = 100.0
LOOP_STEP_PS = 100


def vmid_loop(spec, out):
    load = spec["vmid"]
    step = load["row_current_ua"]
    wave = Wave(EDGE_NS).to(LOOP_LOAD_NS, step * 1e-6)
    return netlist.render("benches/vmid_loop.sp.j2", out, **_common(spec), step_ua=step, load_ns=LOOP_LOAD_NS,
                          stop_ns=LOOP_STOP_NS, step_ps=LOOP_STEP_PS, load=str(wave),
                          standing_ua=0)


WAKE_ENABLE_NS = 5.0
WAKE_STEP_NS = 0.5


def wakeup(spec, out):
    vdd = spec["supply"]["vdd_v"]
    stop = WAKE_ENABLE_NS + SETTLE_HALF * spec["reference"]["settle_ns"]
    return netlist.render("benches/wakeup.sp.j2", out, **_common(spec), enable_ns=WAKE_ENABLE_NS,
                          enable=str(Wave(EDGE_NS).to(WAKE_ENABLE_NS, vdd)), step_ns=WAKE_STEP_NS,
                          stop_ns=round(stop, 4), band_mv=_band_mv(spec))


def standby(spec, out):
    return netlist.render("benches/standby.sp.j2", out, **_common(spec))


RENDERED = (ladder, settle, kickback, vmid_load, vmid_loop, wakeup, standby)
