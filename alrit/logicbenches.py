# ----------------------------------------------------------------------
# logicbenches.py  testbenches of the decoders, sense enable and cycle
# ----------------------------------------------------------------------

import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import config, control, energy, measure, netlist, rowdec, spice
from .benches import INPUTS, LEVELS, Wave, nested

EDGE_NS = 0.05


@dataclass(frozen=True)
class SenseBlock:
    rows: int
    load_ff: float


def _sae_load(spec, columns):
    column = spec["column"]
    return round(columns * (column["sae_ff"] + column["sae_wire_ff"]), 2)


# ----------------------------------------------------------------------
# Sense enable
# ----------------------------------------------------------------------

SAE_PULSE_NS   = 3.5    # RWL_EN high, longer than code 7 at ss_cold
SAE_PERIOD_NS  = 4.5
READ_PERIOD_NS = 5.0
READ_AT_NS     = 1.0


def sae(spec, out):
    read = spec["read"]
    vdd, vmid = spec["supply"]["vdd_v"], read["vmid_v"]
    rows = int(spec["column"]["rows"])
    row = rows - 1
    blocks = [SenseBlock(8, _sae_load(spec, 9)), SenseBlock(16, _sae_load(spec, 17))]

    # Codes, each set half a period before its pulse
    waves = {name: Wave(EDGE_NS) for name in ("en", "t0", "t1", "t2")}
    for code in range(8):
        start = 1.0 + code * SAE_PERIOD_NS
        for bit in range(3):
            waves[f"t{bit}"].to(start - 0.5, vdd * (code >> bit & 1))
        waves["en"].to(start, vdd).to(start + SAE_PULSE_NS, 0)

    # Column reads of +0 and -1 on a +1 cell
    column = {"rwl": Wave(EDGE_NS), "pchb": Wave(EDGE_NS), "lp": Wave(read["line_ramp_ps"] / 1000, vdd),
              "ln": Wave(read["line_ramp_ps"] / 1000, vdd)}
    levels = {"vdd": vdd, "mid": vmid, "vss": 0.0}
    for index, name in enumerate(("p0", "m1")):
        base = READ_AT_NS + index * READ_PERIOD_NS
        for line, level in zip(("lp", "ln"), LEVELS[name]):
            column[line].to(base, levels[level])
        column["pchb"].to(base + 0.4, vdd)
        column["rwl"].to(base + 0.5, vdd).to(base + 4.0, 0)
        column["pchb"].to(base + 4.1, 0)
        for line in ("lp", "ln"):
            column[line].to(base + 4.1, vdd)
    waves.update(column)

    steps = [f"d{code + 1}_{block.rows}_ps - d{code}_{block.rows}_ps" for block in blocks for code in range(7)]
    covers = [term for block in blocks for term in (f"dev_ps - d0_{block.rows}_ps", f"d7_{block.rows}_ps - dev_ps")]
    references = spec["reference"]
    return netlist.render(
        "benches/sae.sp.j2", out, vdd=vdd, vmid=vmid, vh=read["vh_v"], vl=read["vl_v"],
        margin=read["sense_margin_mv"] / 1000, blocks=blocks, columns=(9, 17), rows=rows, row=row,
        pulse_ns=SAE_PULSE_NS, waves={name: str(wave) for name, wave in waves.items()},
        step_ps=10, max_step_ps=10, stop_ns=round(1.0 + 8 * SAE_PERIOD_NS, 4),
        step=nested("min", steps), cover=nested("min", covers))




# ----------------------------------------------------------------------
# Decoders
# ----------------------------------------------------------------------

DECODE_START_NS  = 0.2
DECODE_PERIOD_NS = 3.0
OFF_AT_NS        = 0.6       # after the addresses change, every enable low
ENABLE_NS        = 0.7       # SEL_EN and WWL_EN rise
RWL_NS           = 1.2       # RWL_EN rises
ON_AT_NS         = 2.4
RELEASE_NS       = 2.5


class BenchError(Exception):
    """A bench that can't be built, run or read."""


@dataclass(frozen=True)
class Decoder:
    rows: int
    columns: int
    connections: tuple
    waves: dict


def _decoder(rows, columns, vdd):
    bits = rows.bit_length() - 1
    suffix = f"_{rows}"
    waves = {f"{name}{suffix}": Wave(EDGE_NS) for name in ["sel_en", "rwl_en", "wwl_en"]
             + [f"ra{bit}" for bit in range(bits)] + [f"wa{bit}" for bit in range(bits)]}
    for address in range(rows):
        base = DECODE_START_NS + address * DECODE_PERIOD_NS
        for bit in range(bits):
            waves[f"ra{bit}{suffix}"].to(base, vdd * (address >> bit & 1))
            waves[f"wa{bit}{suffix}"].to(base, vdd * ((rows - 1 - address) >> bit & 1))
        for name, rise in (("sel_en", ENABLE_NS), ("wwl_en", ENABLE_NS), ("rwl_en", RWL_NS)):
            waves[f"{name}{suffix}"].to(base + rise, vdd).to(base + RELEASE_NS, 0)
    connections = tuple(f"{port.lower()}{suffix}" if port not in ("VDD", "VSS") else port.lower()
                        for port in rowdec.ports(bits))
    return Decoder(rows, columns, connections, {name: str(wave) for name, wave in waves.items()})


def far_ends(netlist_text, columns):
    """Nodes of WWL0 and RWL0 at the far cell of the extracted row load tcim_bitcell_1x{columns}: the
    pieces on the gates of the last cell's write and select devices. A schematic has no pieces, and
    its far end is the port (None)."""
    cell = f"tcim_bitcell_1x{columns}"
    try:
        _, body = energy.subcircuit(netlist_text, cell)
    except energy.EnergyError:
        raise BenchError(f"the netlist holds no subcircuit {cell}") from None
    last = columns - 1
    found = {}
    for line, bitline in (("WWL0", f"BL{last}"), ("RWL0", f"RBL{last}")):
        piece = re.compile(rf"^{line}(__\w+)?$", re.I)
        terminal = re.compile(rf"^{bitline}(__\w+)?$", re.I)
        gates = {words[2] for words in (text.split() for text in body)
                 if len(words) > 4 and words[0][0] in "Xx" and piece.match(words[2])
                 and (terminal.match(words[1]) or terminal.match(words[3]))}
        text = "\n".join(body)
        if len(gates) == 1:
            found[line] = gates.pop()
        elif not gates and not re.search(rf"(?i)\b{line}__", text) and re.search(rf"(?i)\b{line}\b", text):
            found[line] = None
        else:
            raise BenchError(f"{cell}: {len(gates)} far-end pieces of {line} on the devices of column {last}")
    return found


def _value(times, values, at):
    """values at time at, by linear interpolation."""
    index = bisect.bisect_left(times, at)
    if index <= 0 or index >= len(times):
        raise BenchError(f"no sample around {at * 1e9:.3f} ns")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def _crossing(times, values, level, rising, after, before):
    """First time in (after, before) at which values cross level in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= after or times[index - 1] >= before:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) * (times[index] - times[index - 1]) / (high - low)
    raise BenchError(f"no {'rise' if rising else 'fall'} through {level:.3f} V between "
                     f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")


def decode_errors(times, traces, rows, vdd, suffix):
    """Rows wrongly high or low over every address, with every enable low and then high."""
    errors = 0
    for address in range(rows):
        base = (DECODE_START_NS + address * DECODE_PERIOD_NS) * 1e-9
        for check, at in (("off", OFF_AT_NS), ("on", ON_AT_NS)):
            for row in range(rows):
                for line, selected in (("rwl", address), ("sel", address), ("wwl", rows - 1 - address)):
                    name = f"{line}{row}{suffix}"
                    if name not in traces:
                        raise BenchError(f"no trace of {name}")
                    high = _value(times, traces[name], base + at * 1e-9) > vdd / 2
                    errors += high != (check == "on" and row == selected)
    return errors


def edges(times, values, vdd, after, before):
    """10 to 90% rise and 90 to 10% fall in ps of the pulse between after and before, in s."""
    low, high = 0.1 * vdd, 0.9 * vdd
    top = _crossing(times, values, high, True, after, before)
    up = top - _crossing(times, values, low, True, after, before)
    down = _crossing(times, values, low, False, top, before) - _crossing(times, values, high, False, top, before)
    return up * 1e12, down * 1e12


def decode_figures(times, traces, decoders, vdd):
    """{figure: value} of the decode bench from its traces, named as in the deck."""
    figures = {"errors": 0}
    rises, falls = [], []
    for decoder in decoders:
        suffix = f"_{decoder.rows}"
        count = decode_errors(times, traces, decoder.rows, vdd, suffix)
        figures[f"errors{suffix}"] = count
        figures["errors"] += count
        for line, address in (("rwl", 0), ("wwl", decoder.rows - 1)):
            base = DECODE_START_NS + address * DECODE_PERIOD_NS
            rise, fall = edges(times, traces[f"far_{line}{suffix}"], vdd, base * 1e-9,
                               (base + DECODE_PERIOD_NS) * 1e-9)
            figures[f"{line}{suffix}_rise_ps"] = round(rise, 2)
            figures[f"{line}{suffix}_fall_ps"] = round(fall, 2)
            rises.append(rise)
            falls.append(fall)
            enable = RWL_NS if line == "rwl" else ENABLE_NS
            start = (base + enable) * 1e-9
            far = _crossing(times, traces[f"far_{line}{suffix}"], vdd / 2, True, start - 0.1e-9,
                            (base + RELEASE_NS) * 1e-9)
            figures[f"{line}{suffix}_delay_ps"] = round((far - start - EDGE_NS * 0.5e-9) * 1e12, 2)
    figures["slowest_edge_ps"] = round(max(rises + falls), 2)
    return figures


def decode_deck(header, netlist_text_path, netlist_text, spec, data):
    """The deck of one run, and the decoders with the trace of each probe in order. The header's
    text goes into the deck, so that its seed line is the deck's own."""
    vdd = spec["supply"]["vdd_v"]
    row = spec["row"]
    decoders = [_decoder(8, 9, vdd), _decoder(16, 17, vdd)]
    probes, names = [], []
    for decoder in decoders:
        suffix = f"_{decoder.rows}"
        for line in ("wwl", "sel", "rwl"):
            for index in range(decoder.rows):
                probes.append(f"v({line}{index}{suffix})")
                names.append(f"{line}{index}{suffix}")
        ends = far_ends(netlist_text, decoder.columns)
        for line in ("WWL0", "RWL0"):
            port = f"{line[:3].lower()}0{suffix}"
            probes.append(f"v(xr{decoder.rows}.{ends[line].lower()})" if ends[line] else f"v({port})")
            names.append(f"far_{line[:3].lower()}{suffix}")
    text = netlist.render_text(
        "benches/decode.sp.j2", header=header.rstrip("\n"), netlist=netlist_text_path, vdd=vdd, decoders=decoders,
        wwl_cell_ff=row["wwl_cell_ff"], rwl_cell_ff=row["rwl_cell_ff"], sel_ff=row["sel_ff"], period_ns=DECODE_PERIOD_NS,
        step_ps=10, stop_ns=DECODE_START_NS + 16 * DECODE_PERIOD_NS, data=data, probes=probes)
    return text, decoders, names


def run_decode(spec_path):
    """The decode bench under signoff: reads its header and netlist, runs ngspice, prints figures."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the decode bench runs under signoff") from None
    spec = config.read_spec(spec_path)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spec["supply"]["vdd_v"])
    spec["supply"]["vdd_v"] = vdd
    text, decoders, names = decode_deck(Path(header).read_text(), cells, Path(cells).read_text(), spec,
                                          "decode.txt")
    spice.run(folder, "decode", text)
    return read_decode(folder / "decode.txt", decoders, names, vdd)


def read_decode(path, decoders, names, vdd):
    """The decode figures from the traces that the deck wrote, one column per probe name."""
    columns = measure.read_columns(path, 1 + len(names))
    return decode_figures(columns[0], dict(zip(names, columns[1:])), decoders, vdd)


# ----------------------------------------------------------------------
# Cycle
# ----------------------------------------------------------------------

CYCLE_PERIOD_NS = 12.0
CYCLE_START_NS  = 1.0
CYCLE_ROW       = 5
CYCLE_ROWS      = 8
CYCLE_COLUMNS   = 9
RESTORED_MV     = 50
SETTLED_V       = 0.01      # a line within this of its level has settled


@dataclass(frozen=True)
class Cycle:
    about: str
    clock_ns: float
    read: str = None      # input of the read
    write: int = None     # data written
    qh: int = 0
    ql: int = 0
    line: str = None
    latch: str = None
    latch_sense: str = "rise"

    @property
    def data(self):
        return self.write


@dataclass(frozen=True)
class Spacing:
    name: str
    earlier: str
    later: str


@dataclass(frozen=True)
class Ready:
    name: str
    cycle: int
    term: str


def _cycles():
    """Write +1, read 0, read +1 and write -1 in one cycle (the old +1), read -1, then +1 from the -1 input."""
    clock = [CYCLE_START_NS + index * CYCLE_PERIOD_NS for index in range(5)]
    return [
        Cycle("write +1 into the row with RE low", clock[0], write=1),
        Cycle("read the row with the input +0: a 0", clock[1], read="p0", qh=0, ql=1, line="ln_mid"),
        Cycle("read with +1 and write -1 in one cycle: the old +1", clock[2], read="p1", write=0, qh=1, ql=1,
              line="ln", latch="qh"),
        Cycle("read with +1: the new -1", clock[3], read="p1", qh=0, ql=0, line="ln", latch="ql",
              latch_sense="fall"),
        Cycle("read with -1: +1", clock[4], read="m1", qh=1, ql=1, line="lp", latch="qh"),
    ]


def cycle(spec, out):
    read, column, row = spec["read"], spec["column"], spec["row"]
    vdd, vmid = spec["supply"]["vdd_v"], read["vmid_v"]
    cycles = _cycles()
    half = CYCLE_PERIOD_NS / 2

    # Pins, changed at the falling edge before each cycle
    names = (["clk", "en", "we", "re", "a", "b"] + [f"raddr{bit}" for bit in range(3)]
             + [f"waddr{bit}" for bit in range(3)] + [f"din{bit}" for bit in range(8)])
    waves = {name: Wave(EDGE_NS) for name in names}
    waves["en"].to(0.1, vdd)
    for index, item in enumerate(cycles):
        change = item.clock_ns - half
        waves["we"].to(change, vdd if item.write is not None else 0)
        waves["re"].to(change, vdd if item.read else 0)
        if item.read:
            a, b = INPUTS[item.read]
            waves["a"].to(change, a * vdd)
            waves["b"].to(change, b * vdd)
        for bit in range(3):
            level = vdd * (CYCLE_ROW >> bit & 1)
            waves[f"raddr{bit}"].to(change, level)
            waves[f"waddr{bit}"].to(change, level)
        if item.write is not None:
            waves["din0"].to(change, vdd * item.write)
        waves["clk"].to(item.clock_ns, vdd).to(item.clock_ns + half, 0)

    # Spacings and ready times
    spacings, readies = [], []
    for index, item in enumerate(cycles):
        following = f"clk{index + 1}" if index + 1 < len(cycles) else None
        if item.read:
            spacings += [Spacing(f"line_rwl{index}", f"line{index}", f"rwl{index}"),
                         Spacing(f"precharge_rwl{index}", f"pch{index}", f"rwl{index}"),
                         Spacing(f"sae_release{index}", f"sae{index}", f"rwloff{index}"),
                         Spacing(f"release_precharge{index}", f"rwloff{index}", f"pchon{index}")]
        if item.read and item.write is not None:
            spacings.append(Spacing(f"latch_wwl{index}", f"latch{index}", f"wwl{index}"))
        if item.write is not None and following:
            spacings.append(Spacing(f"wwl_clock{index}", f"wwloff{index}", following))
        if following:
            spacings.append(Spacing(f"clear_clock{index}", f"clear{index}", following))
    readies = [Ready("write_ready", 0, "clear0"), Ready("read_ready", 1, "max(clear1, restored1)"),
               Ready("read_write_ready", 2, "max(clear2, restored2)")]
    errors = [f"e{index}" for index, item in enumerate(cycles) if item.read]
    errors += [f"w{index}" for index, item in enumerate(cycles) if item.write is not None]

    control_pins = [port.lower() for port in control.ports(3, 8)]
    decoder = [port.lower() for port in rowdec.ports(3)]
    other_rbl = (CYCLE_ROWS - 1) * (column["rbl_wire_ff"] + column["select_drain_ff"])
    return netlist.render(
        "benches/cycle.sp.j2", out, vdd=vdd, vh=read["vh_v"], vl=read["vl_v"], vmid=vmid,
        r_out_ohm=spec["vmid"]["r_out_ohm"], c_pf=spec["vmid"]["c_pf"], row=CYCLE_ROW, rows=CYCLE_ROWS,
        columns=CYCLE_COLUMNS, period_ns=CYCLE_PERIOD_NS, cycles=cycles, restored_mv=RESTORED_MV,
        control=control_pins, decoder=decoder, tsae_bits=[int(read["tsae_code"]) >> bit & 1 for bit in range(3)],
        sae_ff=_sae_load(spec, CYCLE_COLUMNS - 1), rbl_ff=round(other_rbl, 2), load_ff=5,
        precharge_w_um=column["precharge_w_um"], wwl_ff=round(CYCLE_COLUMNS * row["wwl_cell_ff"], 2),
        rwl_ff=round(CYCLE_COLUMNS * row["rwl_cell_ff"], 2), sel_ff=row["sel_ff"],
        waves={name: str(wave) for name, wave in waves.items()}, start=-1, settled_v=SETTLED_V, step_ps=10, max_step_ps=10,
        stop_ns=round(CYCLE_START_NS + len(cycles) * CYCLE_PERIOD_NS - 0.2, 4), spacings=spacings,
        least=nested("min", [f"{spacing.name}_ps" for spacing in spacings]), errors=" + ".join(errors),
        readies=readies)


RENDERED = (sae, cycle)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] != ["decode"]:
        print("usage: python -m alrit.logicbenches decode [SPEC]", file=sys.stderr)
        return 2
    try:
        figures = run_decode(arguments[1] if len(arguments) > 1 else "specs/tcim.toml")
    except Exception as error:          # every failure voids the run
        print(f"decode: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
