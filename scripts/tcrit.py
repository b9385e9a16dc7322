# =============================================================================
# tcrit.py                      Write critical time by wordline bisection
# =============================================================================

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from ngshared import Session, SimulationError  # noqa: E402

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

FULL_WIDTH   = 4.5e-9     # clock high time at 100 MHz and 45% duty
STEPS        = 7
GUESS_WIDTH  = 0.45e-9    # near the critical wlen width at sf and at fs cold
EDGE         = 50e-12
PRE_OFF      = 0.10e-9
WEN_ON       = 0.20e-9
WLEN_ON      = 0.30e-9
WEN_LAG      = 0.15e-9
PRE_LAG      = 0.30e-9
SETTLE       = 0.8e-9
TSTEP        = 10e-12
TMAX         = 10e-12     # a 50 ps step moved short wordline widths by 9 ps
FULL_TMAX    = 25e-12     # moved the full pulse's wordline width by 1.2 ps at most
HIGH_SHARE   = 0.8
LOW_SHARE    = 0.2
ROW          = 15
LOAD_CELLS   = 15
WIRE_CAP     = "8f"

BITCELL      = ROOT / "cells" / "bitcell.sp"

WORDLINE = f"wl{ROW}"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist under test
# -----------------------------------------------------------------------------

def subcircuit_body(text, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if found is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def column_separator(text):
    """'_' for an extracted column, whose inner nets are flat, '.' for the schematic."""
    body = subcircuit_body(text, "column")
    if re.search(rf"(?<![\w.])xcell{ROW}_q(?![\w.])", body, re.IGNORECASE):
        return "_"
    if re.search(rf"^\s*xcell{ROW}\s", body, re.IGNORECASE | re.MULTILINE):
        return "."
    raise BenchError(f"the column holds neither a net xcell{ROW}_q nor an instance xcell{ROW}")


def defines_bitcell(text):
    return re.search(r"^\s*\.subckt\s+bitcell\s", text, re.IGNORECASE | re.MULTILINE) is not None


def cell_node(separator, row, side):
    return f"xcolumn.xcell{row}{separator}{side}"


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def crossing(times, values, level, edge, after=None):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    for index in range(len(times) - 1):
        if after is not None and times[index + 1] <= after:
            continue
        first, second = values[index], values[index + 1]
        if edge == "rise" and not first < level <= second:
            continue
        if edge == "fall" and not first > level >= second:
            continue
        share = (level - first) / (second - first)
        return times[index] + share * (times[index + 1] - times[index])
    return None


def pulse_width(times, values, level):
    if values[0] >= level:
        raise BenchError("the wordline is high at the start of the run")
    rise = crossing(times, values, level, "rise")
    if rise is None:
        return 0.0
    fall = crossing(times, values, level, "fall", after=rise)
    if fall is None:
        raise BenchError("the wordline pulse does not end within the run")
    return fall - rise


def cell_state(q, qb, vdd):
    if q > HIGH_SHARE * vdd and qb < LOW_SHARE * vdd:
        return 1
    if q < LOW_SHARE * vdd and qb > HIGH_SHARE * vdd:
        return 0
    return None


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def grid_search(flips, cells, guess):
    """Lowest grid index that flips, where index cells is known to flip and 0 never does.

    The search starts at the guess and widens its stride until the boundary is
    bracketed, then halves. With flips monotonic in width it lands on the same
    index as a bisection of 0 to cells, in two trials when the guess is right.
    """
    low, high = 0, cells
    probe, stride = min(max(guess, 1), cells - 1), 1

    if flips(probe):
        high = probe
        while probe > low + 1:
            probe = max(high - stride, low + 1)
            if not flips(probe):
                low = probe
                break
            high = probe
            stride *= 2
    else:
        low = probe
        while probe < high - 1:
            probe = min(low + stride, high - 1)
            if flips(probe):
                high = probe
                break
            low = probe
            stride *= 2

    while high - low > 1:
        middle = (low + high) // 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def direction_tcrit(trial, full_width, steps, guess):
    """Wordline width at the shortest grid pulse found to write, the full pulse's
    wordline width, and the grid index of that pulse (None when the full pulse fails)."""
    flipped, full_wordline = trial(full_width)
    if not flipped:
        return None, full_wordline, None

    cells = 2 ** steps
    spacing = full_width / cells
    wordline = {cells: full_wordline}

    def flips(index):
        flipped, wordline[index] = trial(index * spacing)
        return flipped

    index = grid_search(flips, cells, guess)
    return wordline[index], full_wordline, index


def figures(pulse, write0, write1):
    if not (isinstance(pulse, float) and math.isfinite(pulse) and pulse > 0):
        raise BenchError(f"wordline pulse width {pulse} is not a positive number")
    for value in (write0, write1):
        if value is not None and not (math.isfinite(value) and value >= 0):
            raise BenchError(f"critical time {value} is not a number")

    lines = [("pulse_ps", pulse * 1e12)]
    if write0 is not None:
        lines.append(("tcrit_write0_ps", write0 * 1e12))
    if write1 is not None:
        lines.append(("tcrit_write1_ps", write1 * 1e12))
    written = write0 is not None and write1 is not None
    if written:
        worst = max(write0, write1)
        lines.append(("tcrit_ps", worst * 1e12))
        lines.append(("tcrit_ratio", worst / pulse))
    lines.append(("written", int(written)))
    return lines


def format_figures(lines):
    text = []
    for name, value in lines:
        if isinstance(value, int):
            text.append(f"{name} = {value}")
        elif name.endswith("_ratio"):
            text.append(f"{name} = {value:.4f}")
        else:
            text.append(f"{name} = {value:.1f}")
    return "\n".join(text)


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def trapezoid(start, width, vdd, edge=EDGE):
    """Corner points of a pulse whose 50% width is exactly width."""
    if width <= 0:
        raise ValueError("pulse width must be positive")
    ramp = min(edge, 0.5 * width)
    return [
        (0.0, 0.0),
        (start, 0.0),
        (start + ramp, vdd),
        (start + width, vdd),
        (start + width + ramp, 0.0),
    ]


def schedule(width, vdd):
    """Sources for one write, wen and precharge following wlen, and the stop time."""
    wlen_fall = WLEN_ON + width
    wen_width = wlen_fall + WEN_LAG - WEN_ON
    pre_width = wlen_fall + PRE_LAG - PRE_OFF
    sources = {
        "vwlen": trapezoid(WLEN_ON, width, vdd),
        "vwen": trapezoid(WEN_ON, wen_width, vdd),
        "vpre": trapezoid(PRE_OFF, pre_width, vdd),
    }
    stop = max(points[-1][0] for points in sources.values()) + SETTLE
    return sources, stop


def pwl_text(points):
    return " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd, separator=".", bitcell=None):
    sources, _ = schedule(FULL_WIDTH, vdd)
    words = " ".join(f"wl{row}" for row in range(16))
    cell_q = cell_node(separator, ROW, "q")
    cell_qb = cell_node(separator, ROW, "qb")
    lines = [
        "tcrit write critical time, row 15 of one column",
        f".include {header}",
        f".include {netlist}",
    ]
    if bitcell is not None:
        lines += [
            "",
            "* load cells, since an extracted column brings no bitcell subcircuit",
            f".include {bitcell}",
        ]
    lines += [
        "",
        "* KLU ran this deck in 40% less CPU than Sparse, with equal figures. The",
        "* direct Newton solve of the operating point never converges with the cells",
        "* held by .ic, so noopiter goes straight to gmin stepping, to the same point.",
        ".option noinit klu noopiter",
        "",
        ".param data=1",
        "",
        "* supplies and static inputs",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "va0  a0  0 {vdd}",
        "va1  a1  0 {vdd}",
        "va2  a2  0 {vdd}",
        "va3  a3  0 {vdd}",
        "vrd  rd  0 0",
        "vdin din 0 {data*vdd}",
        "vsae sae 0 0",
        "",
        "* timed inputs, rewritten by alter before every run",
    ]
    for name, node in (("vwlen", "wlen"), ("vwen", "wen"), ("vpre", "pre_n")):
        lines.append(f"{name} {node} 0 pwl({pwl_text(sources[name])})")
    lines += [
        "",
        "* decoder and column under test, dwl carrying the decoder's own load",
        f"xdecoder a0 a1 a2 a3 wlen rd {words} dwl vdd vss row_decoder",
        f"xcolumn {words} pre_n wen sae din dout bl blb vdd vdd vdd vdd vss column",
        "",
        "* wordline load of the other 15 columns, their cells and lumped wire",
        f"cwire {WORDLINE} vss {WIRE_CAP}",
    ]
    for index in range(1, LOAD_CELLS + 1):
        lines.append(f"xload{index} vdd vdd {WORDLINE} vdd vss bitcell")
    lines += [
        "",
        "* cell under test starts opposite to din, the others hold a pattern",
        f".ic v({cell_q})={{(1-data)*vdd}} v({cell_qb})={{data*vdd}}",
    ]

    # Unselected cells with both bitlines high have a metastable operating
    # point, so every one is given a state.
    for row in range(16):
        if row != ROW:
            lines.append(ic_pair(f"xcolumn.xcell{row}", separator, row % 2))
    for index in range(1, LOAD_CELLS + 1):
        lines.append(ic_pair(f"xload{index}", ".", index % 2))
    lines += [
        "",
        f".save v({WORDLINE}) v({cell_q}) v({cell_qb})",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ic_pair(instance, separator, state):
    high, low = ("{vdd}", "0") if state else ("0", "{vdd}")
    return f".ic v({instance}{separator}q)={high} v({instance}{separator}qb)={low}"


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

class Bench:

    def __init__(self, session, vdd, separator="."):
        self.session = session
        self.vdd = vdd
        self.cell_q = cell_node(separator, ROW, "q")
        self.cell_qb = cell_node(separator, ROW, "qb")
        self.data = 1
        self.runs = 0

    def set_data(self, data):
        # reset rebuilds the circuit for the new .ic, and the sample's mismatch
        # draw was found unchanged by it
        if data != self.data:
            self.session.command(f"alterparam data={data}")
            self.session.command("reset")
            self.data = data

    def trial(self, width):
        sources, stop = schedule(width, self.vdd)
        for name, points in sources.items():
            self.session.command(f"alter @{name}[pwl] = [ {pwl_text(points)} ]")
        self.session.command("destroy all")
        step = FULL_TMAX if width >= FULL_WIDTH else TMAX
        self.session.command(f"tran {TSTEP:.3e} {stop:.6e} 0 {step:.3e}")
        self.runs += 1

        times = self.session.vector("time")
        wordline = self.session.vector(WORDLINE)
        q = self.session.vector(self.cell_q)
        qb = self.session.vector(self.cell_qb)
        if not len(times) == len(wordline) == len(q) == len(qb):
            raise BenchError("saved vectors differ in length")
        if times[-1] < stop * (1 - 1e-6):
            raise BenchError(f"the run stopped at {times[-1]:.4e} s, before {stop:.4e} s")

        if cell_state(q[0], qb[0], self.vdd) != 1 - self.data:
            raise BenchError(f"the cell did not start at {1 - self.data}")
        if wordline[-1] > LOW_SHARE * self.vdd:
            raise BenchError("the wordline has not fallen at the end of the run")

        flipped = cell_state(q[-1], qb[-1], self.vdd) == self.data
        return flipped, pulse_width(times, wordline, 0.5 * self.vdd)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this script as a signoff command bench")
    return value


def main():
    started = time.process_time()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))

    text = netlist.read_text()
    separator = column_separator(text)
    bitcell = None if defines_bitcell(text) else BITCELL

    deck_path = folder / "tcrit.sp"
    deck_path.write_text(deck(header, netlist, vdd, separator, bitcell))

    session = Session()
    try:
        session.command(f"source {deck_path}")
        bench = Bench(session, vdd, separator)
        # the second direction starts where the first one ended
        guess = round(GUESS_WIDTH / FULL_WIDTH * 2 ** STEPS)
        bench.set_data(1)
        write1, full1, index = direction_tcrit(bench.trial, FULL_WIDTH, STEPS, guess)
        bench.set_data(0)
        write0, full0, _ = direction_tcrit(bench.trial, FULL_WIDTH, STEPS, index or guess)
    finally:
        (folder / "ngspice.log").write_text("\n".join(session.log) + "\n")

    text = format_figures(figures(min(full0, full1), write0, write1))
    used = time.process_time() - started
    print(f"tcrit: {bench.runs} transient runs, {used:.1f} s of CPU", file=sys.stderr)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"tcrit: error: {error}", file=sys.stderr)
        sys.exit(1)
