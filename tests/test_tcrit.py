# =============================================================================
# test_tcrit.py                 Known answers for the TCRIT bench
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ngshared  # noqa: E402
import tcrit  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.62
STEP = tcrit.FULL_WIDTH / 2 ** tcrit.STEPS


def sampled(points, spacing=1 * PS):
    """A piecewise-linear waveform sampled finely, as ngspice would save it."""
    moments = [moment for moment, _ in points]
    levels = [level for _, level in points]
    times = np.arange(0.0, moments[-1] + spacing / 2, spacing)
    return list(times), list(np.interp(times, moments, levels))


# trapezoid, rise 1.0 to 1.1 ns, fall 3.0 to 3.4 ns
TRAPEZOID = [(0.0, 0.0), (1.0 * NS, 0.0), (1.1 * NS, 1.8), (3.0 * NS, 1.8), (3.4 * NS, 0.0), (4.0 * NS, 0.0)]


# -----------------------------------------------------------------------------
# Edges and widths
# -----------------------------------------------------------------------------

def test_crossing_on_each_edge():
    times, values = sampled(TRAPEZOID)
    rise = tcrit.crossing(times, values, 0.9, "rise")
    fall = tcrit.crossing(times, values, 0.9, "fall")
    assert rise == pytest.approx(1.05 * NS, abs=0.1 * PS)
    assert fall == pytest.approx(3.2 * NS, abs=0.1 * PS)


def test_swapped_edge_gives_another_answer():
    times, values = sampled(TRAPEZOID)
    rise = tcrit.crossing(times, values, 0.9, "rise")
    fall = tcrit.crossing(times, values, 0.9, "fall")
    assert abs(fall - rise) > 2 * NS
    with pytest.raises(ValueError):
        tcrit.crossing(times, values, 0.9, "up")


def test_crossing_interpolates_between_samples():
    times, values = sampled(TRAPEZOID, spacing=30 * PS)
    assert tcrit.crossing(times, values, 0.45, "rise") == pytest.approx(1.025 * NS, abs=0.1 * PS)


def test_crossing_after_a_given_time():
    times, values = sampled(TRAPEZOID + [(4.5 * NS, 1.8), (5.0 * NS, 1.8)])
    second = tcrit.crossing(times, values, 0.9, "rise", after=2 * NS)
    assert second == pytest.approx(4.25 * NS, abs=0.1 * PS)


def test_pulse_width_of_trapezoid():
    times, values = sampled(TRAPEZOID)
    assert tcrit.pulse_width(times, values, 0.9) == pytest.approx(2.15 * NS, abs=0.1 * PS)
    assert tcrit.pulse_width(times, values, 0.45) == pytest.approx(2.275 * NS, abs=0.1 * PS)


def test_pulse_width_of_an_inverted_pulse_fails():
    times, values = sampled(TRAPEZOID)
    inverted = [1.8 - value for value in values]
    with pytest.raises(tcrit.BenchError, match="high at the start"):
        tcrit.pulse_width(times, inverted, 0.9)


def test_pulse_below_half_counts_as_no_pulse():
    times, values = sampled([(0.0, 0.0), (1 * NS, 0.0), (1.05 * NS, 0.7), (1.1 * NS, 0.0), (2 * NS, 0.0)])
    assert tcrit.pulse_width(times, values, 0.9) == 0.0


def test_pulse_that_never_ends_fails():
    times, values = sampled([(0.0, 0.0), (1 * NS, 0.0), (1.1 * NS, 1.8), (2 * NS, 1.8)])
    with pytest.raises(tcrit.BenchError, match="does not end"):
        tcrit.pulse_width(times, values, 0.9)


@pytest.mark.parametrize("width", [20 * PS, 70 * PS, 100 * PS, 1.234 * NS, 4.5 * NS])
def test_trapezoid_source_has_its_width(width):
    times, values = sampled(tcrit.trapezoid(0.3 * NS, width, VDD) + [(6 * NS, 0.0)], spacing=0.1 * PS)
    assert tcrit.pulse_width(times, values, VDD / 2) == pytest.approx(width, abs=0.2 * PS)


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_wen_and_precharge_bracket_wlen():
    for width in (35 * PS, 1 * NS, tcrit.FULL_WIDTH):
        sources, stop = tcrit.schedule(width, VDD)
        wlen, wen, pre = sources["vwlen"], sources["vwen"], sources["vpre"]
        assert pre[1][0] < wen[1][0] < wlen[1][0]
        assert wlen[-1][0] < wen[-1][0] < pre[-1][0]
        assert stop == pytest.approx(pre[-1][0] + tcrit.SETTLE)
        assert all(later[0] > earlier[0] for points in sources.values()
                   for earlier, later in zip(points, points[1:]))


# -----------------------------------------------------------------------------
# Cell state
# -----------------------------------------------------------------------------

def test_cell_state_bands():
    assert tcrit.cell_state(1.60, 0.01, VDD) == 1
    assert tcrit.cell_state(0.01, 1.60, VDD) == 0
    assert tcrit.cell_state(0.81, 0.80, VDD) is None
    assert tcrit.cell_state(1.60, 1.60, VDD) is None
    assert tcrit.cell_state(float("nan"), 0.0, VDD) is None


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

def plain_bisection(flips, cells):
    low, high = 0, cells
    while high - low > 1:
        middle = (low + high) // 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("guess", [1, 13, 64, 127, 128, 500])
def test_search_lands_where_bisection_does(guess):
    cells = 2 ** tcrit.STEPS
    for threshold in range(1, cells + 1):
        calls = []

        def flips(index):
            calls.append(index)
            return index >= threshold

        assert tcrit.grid_search(flips, cells, guess) == threshold
        assert len(calls) == len(set(calls)) <= 2 * tcrit.STEPS
        assert cells not in calls
        assert plain_bisection(flips, cells) == threshold


@pytest.mark.parametrize("threshold, guess, trials", [(13, 13, [13, 12]), (14, 13, [13, 14]),
                                                      (12, 13, [13, 12, 10, 11])])
def test_search_near_the_guess_is_short(threshold, guess, trials):
    calls = []

    def flips(index):
        calls.append(index)
        return index >= threshold

    assert tcrit.grid_search(flips, 2 ** tcrit.STEPS, guess) == threshold
    assert calls == trials


def test_direction_reports_wordline_width_at_the_boundary():
    offset = 40 * PS
    calls = []

    def trial(width):
        calls.append(width)
        return width >= 1.234 * NS, width + offset

    found, full, index = tcrit.direction_tcrit(trial, tcrit.FULL_WIDTH, tcrit.STEPS, 13)
    assert full == pytest.approx(tcrit.FULL_WIDTH + offset)
    assert index == 36
    assert found == pytest.approx(36 * STEP + offset)
    assert 1.234 * NS + offset <= found <= 1.234 * NS + offset + STEP
    assert calls[0] == tcrit.FULL_WIDTH
    assert all(width / STEP == pytest.approx(round(width / STEP)) for width in calls)


def test_cell_that_never_flips_is_not_written():
    calls = []

    def trial(width):
        calls.append(width)
        return False, width + 40 * PS

    found, full, index = tcrit.direction_tcrit(trial, tcrit.FULL_WIDTH, tcrit.STEPS, 13)
    assert found is None and index is None
    assert calls == [tcrit.FULL_WIDTH]
    names = dict(tcrit.figures(full, 0.2 * NS, found))
    assert names["written"] == 0
    assert "tcrit_ps" not in names and "tcrit_ratio" not in names
    assert "tcrit_write1_ps" not in names


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_worst_direction_is_picked_when_write0_is_worse():
    names = dict(tcrit.figures(4.5 * NS, 0.3 * NS, 0.2 * NS))
    assert names["tcrit_write0_ps"] == pytest.approx(300)
    assert names["tcrit_write1_ps"] == pytest.approx(200)
    assert names["tcrit_ps"] == pytest.approx(300)
    assert names["tcrit_ratio"] == pytest.approx(0.3 / 4.5)
    assert names["written"] == 1


def test_worst_direction_is_picked_when_write1_is_worse():
    names = dict(tcrit.figures(4.5 * NS, 0.2 * NS, 0.3 * NS))
    assert names["tcrit_write0_ps"] == pytest.approx(200)
    assert names["tcrit_write1_ps"] == pytest.approx(300)
    assert names["tcrit_ps"] == pytest.approx(300)
    assert names["tcrit_ratio"] == pytest.approx(0.3 / 4.5)


@pytest.mark.parametrize("pulse, write0, write1", [
    (float("nan"), 0.2 * NS, 0.3 * NS),
    (0.0, 0.2 * NS, 0.3 * NS),
    (4.5 * NS, float("nan"), 0.3 * NS),
    (4.5 * NS, 0.2 * NS, float("inf")),
])
def test_figures_refuse_bad_numbers(pulse, write0, write1):
    with pytest.raises(tcrit.BenchError):
        tcrit.figures(pulse, write0, write1)


def test_printed_lines():
    text = tcrit.format_figures(tcrit.figures(4.5 * NS, 0.2 * NS, 0.3 * NS))
    assert text.splitlines() == [
        "pulse_ps = 4500.0",
        "tcrit_write0_ps = 200.0",
        "tcrit_write1_ps = 300.0",
        "tcrit_ps = 300.0",
        "tcrit_ratio = 0.0667",
        "written = 1",
    ]


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_clean_log_has_no_failure():
    assert ngshared.failures((CASES / "tcrit_clean.log").read_text().splitlines()) == []


@pytest.mark.parametrize("case, words", [
    ("tcrit_timestep.log", "Timestep too small"),
    ("tcrit_unknown_subckt.log", "unknown subckt"),
])
def test_failed_log_is_caught(case, words):
    bad = ngshared.failures((CASES / case).read_text().splitlines())
    assert any(words in line for line in bad)


@pytest.mark.parametrize("values, words", [
    (None, "missing"),
    ([], "empty"),
    ([0.0, float("nan"), 1.0], "not finite"),
    (["0.0", "1.6\x00garbage"], "not a number"),
])
def test_bad_vector_is_refused(values, words):
    with pytest.raises(ngshared.SimulationError, match=words):
        ngshared.take_vector("wl15", values)


def test_start_up_lines(tmp_path):
    assert "set ngbehavior=hsa" in ngshared.start_up_lines(None)
    (tmp_path / ".spiceinit").write_text("* own settings\nset ngbehavior=hsa\nset num_threads=4\n")
    lines = ngshared.start_up_lines(str(tmp_path))
    assert lines[0] == "set ngbehavior=hsa"
    assert lines[-1] == "set num_threads=1"


# -----------------------------------------------------------------------------
# One trial against a stand-in session
# -----------------------------------------------------------------------------

class StandIn:
    """Answers like ngspice, with a cell that is written by a wordline of 150 ps or more."""

    def __init__(self, threshold=150 * PS, drop=None, stop_early=False, start_wrong=False, stuck=False,
                 separator="."):
        self.cell_q = tcrit.cell_node(separator, tcrit.ROW, "q")
        self.cell_qb = tcrit.cell_node(separator, tcrit.ROW, "qb")
        self.threshold = threshold
        self.stuck = stuck
        self.drop = drop
        self.stop_early = stop_early
        self.start_wrong = start_wrong
        self.width = None
        self.stop = None
        self.data = 1
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        found = re.match(r"alter @vwlen\[pwl\] = \[ (.*) \]", text)
        if found:
            numbers = [float(word) for word in found.group(1).split()]
            self.width = numbers[6] - numbers[2]
        found = re.match(r"tran \S+ (\S+)", text)
        if found:
            self.stop = float(found.group(1))
        found = re.match(r"alterparam data=(\d)", text)
        if found:
            self.data = int(found.group(1))
        return []

    def vector(self, name):
        if name == self.drop:
            return ngshared.take_vector(name, None)
        stop = self.stop * (0.9 if self.stop_early else 1.0)
        times = list(np.linspace(0.0, stop, 2001))
        start = tcrit.WLEN_ON + 40 * PS
        points = tcrit.trapezoid(start, self.width + 10 * PS, VDD) + [(stop, 0.0)]
        wordline = list(np.interp(times, [p[0] for p in points], [p[1] for p in points]))
        old = 1 - self.data if not self.start_wrong else self.data
        new = self.data if self.width + 10 * PS >= self.threshold else old
        flip = start + self.width + 200 * PS
        q = [VDD * (old if moment < flip else new) for moment in times]
        if self.stuck:
            q = [value if moment < flip else VDD / 2 for moment, value in zip(times, q)]
        series = {"time": times, tcrit.WORDLINE: wordline, self.cell_q: q,
                  self.cell_qb: [VDD - value for value in q]}
        if name not in series:
            return ngshared.take_vector(name, None)
        return series[name]


@pytest.mark.parametrize("separator", [".", "_"])
def test_trial_reports_flip_and_wordline_width(separator):
    session = StandIn(separator=separator)
    bench = tcrit.Bench(session, VDD, separator)
    flipped, wordline = bench.trial(1 * NS)
    assert flipped
    assert wordline == pytest.approx(1.01 * NS, abs=1 * PS)
    flipped, wordline = bench.trial(100 * PS)
    assert not flipped
    assert wordline == pytest.approx(110 * PS, abs=1 * PS)


def test_both_directions_against_stand_in():
    session = StandIn()
    bench = tcrit.Bench(session, VDD)
    bench.set_data(1)
    write1, _, index = tcrit.direction_tcrit(bench.trial, tcrit.FULL_WIDTH, tcrit.STEPS, 13)
    bench.set_data(0)
    write0, _, _ = tcrit.direction_tcrit(bench.trial, tcrit.FULL_WIDTH, tcrit.STEPS, index)
    assert "reset" in session.commands
    assert index == 4
    # full, 13, 12, 10, 6, 1, 3 and 4 for writing 1, then full, 4 and 3
    assert bench.runs == 11
    for found in (write0, write1):
        assert 150 * PS <= found <= 150 * PS + STEP


def test_only_the_full_pulse_takes_the_longer_step():
    session = StandIn()
    bench = tcrit.Bench(session, VDD)
    bench.trial(tcrit.FULL_WIDTH)
    bench.trial(13 * STEP)
    steps = [float(command.split()[-1]) for command in session.commands if command.startswith("tran")]
    assert steps == [pytest.approx(tcrit.FULL_TMAX), pytest.approx(tcrit.TMAX)]
    assert tcrit.TMAX < tcrit.FULL_TMAX


def test_cell_left_between_rails_is_not_written():
    bench = tcrit.Bench(StandIn(stuck=True), VDD)
    flipped, _ = bench.trial(1 * NS)
    assert not flipped


def test_trial_with_the_other_names_fails():
    bench = tcrit.Bench(StandIn(separator="_"), VDD, ".")
    with pytest.raises(ngshared.SimulationError, match="missing"):
        bench.trial(1 * NS)


@pytest.mark.parametrize("settings, words", [
    ({"drop": "xcolumn.xcell15.q"}, "missing"),
    ({"drop": "time"}, "missing"),
    ({"stop_early": True}, "stopped"),
    ({"start_wrong": True}, "did not start"),
])
def test_trial_fails_clearly(settings, words):
    bench = tcrit.Bench(StandIn(**settings), VDD)
    with pytest.raises((tcrit.BenchError, ngshared.SimulationError), match=words):
        bench.trial(1 * NS)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_without_signoff_fails_and_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "tcrit.py")],
        capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60,
    )
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""


def test_command_with_unknown_column_fails_and_prints_no_figure(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt column a b\nR1 a b 1\n.ends column\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.62")
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "tcrit.py")],
        capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60,
    )
    assert result.returncode != 0
    assert "neither" in result.stderr
    assert result.stdout == ""


def test_deck_holds_row_and_load():
    text = tcrit.deck(Path("/header.spice"), Path("/cells.spice"), VDD)
    assert text.splitlines()[0].startswith("tcrit")
    assert text.count(" wl15 vdd vss bitcell") == tcrit.LOAD_CELLS
    assert "cwire wl15 vss 8f" in text
    assert ".ic v(xcolumn.xcell15.q)={(1-data)*vdd}" in text
    assert "bitcell.sp" not in text
    for bit in range(4):
        assert re.search(rf"^va{bit}\s+a{bit}\s+0\s+\{{vdd\}}$", text, re.MULTILINE)


def test_deck_ports_of_decoder_and_column():
    text = tcrit.deck(Path("/header.spice"), Path("/cells.spice"), VDD)
    words = " ".join(f"wl{row}" for row in range(16))
    assert re.search(r"^vrd\s+rd\s+0\s+0$", text, re.MULTILINE)
    assert f"xdecoder a0 a1 a2 a3 wlen rd {words} dwl vdd vss row_decoder" in text
    # vdd_sense, vdd_hold and vdd_dout sit between vdd and vss
    assert f"xcolumn {words} pre_n wen sae din dout bl blb vdd vdd vdd vdd vss column" in text


def test_deck_for_an_extracted_column():
    text = tcrit.deck(Path("/header.spice"), Path("/cells.spice"), VDD, "_", tcrit.BITCELL)
    assert f".include {tcrit.BITCELL}" in text
    assert ".ic v(xcolumn.xcell15_q)={(1-data)*vdd} v(xcolumn.xcell15_qb)={data*vdd}" in text
    assert ".ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}" in text
    assert ".ic v(xcolumn.xcell3_q)={vdd} v(xcolumn.xcell3_qb)=0" in text
    # the load cells are subcircuits of the bench itself
    assert ".ic v(xload1.q)={vdd} v(xload1.qb)=0" in text
    assert "xcolumn.xcell15.q" not in text
    assert ".save v(wl15) v(xcolumn.xcell15_q) v(xcolumn.xcell15_qb)" in text


# -----------------------------------------------------------------------------
# Netlist names
# -----------------------------------------------------------------------------

PORTS = " ".join(f"wl{row}" for row in range(16)) + " pre_n wen sae din dout bl blb vdd vss"

EXTRACTED = f"""* column, extracted by Magic
.subckt column {PORTS}
X0 blb wl15 xcell15_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X1 vss xcell15_qb xcell15_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 xsense_hold xsense_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
.subckt row_decoder a0 a1 a2 a3 wlen rd wl0 dwl vdd vss
.ends row_decoder
"""

SCHEMATIC = f""".subckt bitcell bl blb wl vdd vss
.ends bitcell
.subckt column {PORTS}
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell
.ends column
"""


def test_extracted_column_uses_underscores():
    assert tcrit.column_separator(EXTRACTED) == "_"
    assert not tcrit.defines_bitcell(EXTRACTED)


def test_schematic_column_uses_dots():
    assert tcrit.column_separator(SCHEMATIC) == "."
    assert tcrit.defines_bitcell(SCHEMATIC)


def test_project_schematic_column_uses_dots():
    text = (ROOT / "cells" / "column.sp").read_text()
    assert tcrit.column_separator(text) == "."


def test_names_outside_the_column_are_not_taken():
    # another subcircuit's net must not decide the column's names
    text = SCHEMATIC.replace("xcell15 bl", "xcellx bl") + ".subckt other a\nR1 xcell15_q a 1\n.ends other\n"
    with pytest.raises(tcrit.BenchError, match="neither"):
        tcrit.column_separator(text)


@pytest.mark.parametrize("text, words", [
    ("", "no subcircuit column"),
    (EXTRACTED.replace(".subckt column", ".subckt columns"), "no subcircuit column"),
    (EXTRACTED.replace("xcell15_q ", "xcell15_qx "), "neither"),
    (SCHEMATIC.replace("xcell15 ", "xcell16 "), "neither"),
    ("\x00\x01 garbage \n.subckt column a b\n????\n.ends\n", "neither"),
])
def test_unknown_netlist_fails_clearly(text, words):
    with pytest.raises(tcrit.BenchError, match=words):
        tcrit.column_separator(text)
