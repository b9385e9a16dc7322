#!/usr/bin/env python3
# =============================================================================
# datasheet.py                  Datasheet of sram16x16 from a signoff run
# =============================================================================

import argparse
import csv
import math
import os
import re
import statistics
import sys
from pathlib import Path

import margin

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_TEXT = {
    "tt": "tt, 1.80 V, 25 C",
    "ss": "ss, 1.62 V, -40 C",
    "ff": "ff, 1.98 V, -40 C",
    "sf": "sf, 1.62 V, -40 C",
    "fs": "fs, 1.62 V, 125 C",
}
SIGMAS = 4.5
STATUS = re.compile(r"^(met|missed|measured|not measured)\b")

# read_wave.txt of the split bench
WAVE_COLUMNS = ("time", "clk", "xsram.xcore.wl15", "xsram.xcore.dwl", "xsram.xcore.xreplica.dbl",
                "xsram.xcore.xarray.bl15", "xsram.xcore.xarray.blb15", "xsram.xcore.detect",
                "xsram.xcore.sae", "dout15")
WAVE_TRACES = (
    ("xsram.xcore.wl15", "wl15"),
    ("xsram.xcore.dwl", "dwl"),
    ("xsram.xcore.xreplica.dbl", "dbl"),
    ("xsram.xcore.xarray.bl15", "bl15"),
    ("xsram.xcore.xarray.blb15", "blb15"),
    ("xsram.xcore.detect", "detect"),
    ("xsram.xcore.sae", "sae"),
    ("dout15", "dout15"),
)
READ_AFTER = 4.5e-9
WINDOW = (-0.2e-9, 2.5e-9)


class DatasheetError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run results
# -----------------------------------------------------------------------------

def read_values(path):
    """Rows of a values.csv: {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {line['row']} is not finite")
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    return rows


def read_statuses(path):
    """Status words of a table.md, counted: met, missed, measured, not measured."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or "Status" not in lines[0]:
        raise DatasheetError(f"{path} is not a results table")
    counts = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        match = STATUS.match(cells[-1])
        if match is None:
            raise DatasheetError(f"{path}: unread status {cells[-1]!r}")
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def value_at(rows, name, corner=None):
    """The one value of a row, or its value at a corner."""
    if name not in rows:
        raise DatasheetError(f"the run has no row {name}")
    entries = rows[name]
    if corner is not None:
        entries = [entry for entry in entries if entry[0].split(",")[0].split()[0] == corner]
    if len(entries) != 1:
        where = f" at {corner}" if corner else ""
        raise DatasheetError(f"row {name}{where} has {len(entries)} values, not one")
    return entries[0][1]


def worst(rows, name, largest):
    """Worst value of a row and where it was, the largest or the smallest."""
    if name not in rows:
        raise DatasheetError(f"the run has no row {name}")
    pick = max if largest else min
    entry = pick(rows[name], key=lambda entry: entry[1])
    return entry[1], entry[0]


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: a row without its reason: {line!r}")
        items.append((parts[0], parts[1].strip()))
    return items


def read_margin(path):
    """The path-race block of make margin's report, or its failure line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no margin report {path}")
    text = path.read_text()
    if text.startswith("make margin failed"):
        return text.strip()
    if not text.startswith("Path race at the critical condition") or "Nominal runs" not in text:
        raise DatasheetError(f"{path} is not a report of make margin")
    return text.split("Nominal runs")[0].strip()


def read_wave(path):
    """Columns of the split bench's read_wave.txt by name, times in seconds."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")

    # wrdata keeps the v() of a node that the deck names as v(name)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise DatasheetError(f"{path} has no header line of names")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} names a column twice")
    missing = [name for name in WAVE_COLUMNS if name not in names]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} values, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise DatasheetError(f"{path} holds no waveform")
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return {name: columns[name] for name in WAVE_COLUMNS}


def clock_edge(wave, after=READ_AFTER):
    """First rising 50% crossing of clk after the given time."""
    clock = wave["clk"]
    if max(clock) <= min(clock):
        raise DatasheetError("clk does not move")

    # the settled levels, since the edges ring past the rails
    middle = (min(clock) + max(clock)) / 2
    low = statistics.median(value for value in clock if value < middle)
    high = statistics.median(value for value in clock if value >= middle)
    try:
        return margin.crossing(wave["time"], clock, (low + high) / 2, "rise", after=after)
    except margin.MarginError:
        raise DatasheetError(f"clk has no rising edge after {after * 1e9:.1f} ns") from None


def read_window(wave):
    """Times in ns from the read's clock edge and the traces, over the plot window."""
    edge = clock_edge(wave)
    start, stop = edge + WINDOW[0], edge + WINDOW[1]
    times = wave["time"]
    if times[0] > start or times[-1] < stop:
        raise DatasheetError(f"the waveforms do not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    keep = [index for index, time in enumerate(times) if start <= time <= stop]
    window = {"time": [(times[index] - edge) * 1e9 for index in keep]}
    for name, _ in WAVE_TRACES:
        window[name] = [wave[name][index] for index in keep]
    return edge, window


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def split_rows(rows):
    result = []
    for corner in CORNERS:
        mean = value_at(rows, f"split_mean_{corner}")
        sigma = value_at(rows, f"split_sigma_{corner}")
        result.append((corner, mean, sigma, mean - SIGMAS * sigma))
    return result


def access_rows(rows):
    return [(corner, value_at(rows, "access_time", corner)) for corner in CORNERS]


# the read's offset rows, which share the five corners between them
OFFSET_ROWS = ("sense_offset_read", "sense_offset_read_corners")


def offset_rows(rows):
    """Offset sigma in a read at each corner, with its sample count."""
    result = []
    for corner in CORNERS:
        found = [entry for name in OFFSET_ROWS for entry in rows.get(name, [])
                 if entry[0].split(",")[0].split()[0] == corner]
        if len(found) != 1:
            raise DatasheetError(f"the offset rows have {len(found)} values at {corner}, not one")
        where, value = found[0][:2]
        match = re.search(r"\bsigma of (\d+) samples\b", where)
        if match is None:
            raise DatasheetError(f"the offset at {corner} is not a sigma of samples: {where!r}")
        result.append((corner, value, int(match.group(1))))
    return result


def worst_offset(offsets):
    """The largest offset sigma of offset_rows, with its corner and sample count."""
    if not offsets:
        raise DatasheetError("no offset to pick from")
    return max(offsets, key=lambda row: row[1])


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_split(splits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    names = [row[0] for row in splits]
    means = [row[1] for row in splits]
    bands = [SIGMAS * row[2] for row in splits]
    axes.errorbar(names, means, yerr=bands, fmt="o", capsize=6, color="tab:blue",
                  label="mean, 4.5 sigma band")
    axes.axhline(40.0, color="tab:red", linestyle="--", label="40 mV")
    axes.set_ylabel("split at sae (mV)")
    axes.set_ylim(0, max(mean + band for mean, band in zip(means, bands)) * 1.15)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_access(access, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.bar([row[0] for row in access], [row[1] for row in access], color="tab:blue")
    axes.axhline(4.0, color="tab:red", linestyle="--", label="4.0 ns")
    axes.axhline(3.0, color="tab:orange", linestyle=":", label="3.0 ns stretch")
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(0, 4.5)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_read(window, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for name, label in WAVE_TRACES:
        axes.plot(window["time"], window[name], linewidth=1.0, label=label)
    axes.set_xlabel("time from the rising clock edge (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(WINDOW[0] * 1e9, WINDOW[1] * 1e9)
    axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

# row, limit as the specification gives it
CHECK_ROWS = (
    ("logic_checks", "at least 100"),
    ("logic_failures", "0"),
    ("logic_reset", "0"),
    ("flow_setup_slack", "at least 0 ns"),
    ("flow_hold_slack", "at least 0 ns"),
    ("flow_derate", "5%"),
    ("flow_route_violations", "0"),
)


def document(macro, core, statuses, core_statuses, pending, run_name, plots, race=None, read_run=None):
    splits = split_rows(macro)
    access = access_rows(macro)
    worst_access, worst_where = worst(macro, "access_time", largest=True)
    energy = value_at(macro, "read_energy")
    offsets = offset_rows(macro)
    offset_corner, offset, offset_samples = worst_offset(offsets)
    tcrit_sf, tcrit_sf_where = worst(macro, "write_tcrit", largest=True)
    tcrit_fs, tcrit_fs_where = worst(macro, "write_tcrit_fs", largest=True)
    margin = min(row[3] for row in splits)
    ratio = max(row[1] for row in splits) / min(row[1] for row in splits)
    column_area = value_at(core, "column_area")
    replica_area = value_at(core, "replica_area")

    schematic_note = (
        "Figures of the macro simulate the extracted data column and replica column "
        "(capacitance only) with the control block and the row decoder as schematics, and the "
        "sequencer as its RTL in d_cosim or, in read_energy and write_timing, as its routed "
        "kit-cell netlist. signoff labels such a mix \"schematic\".")
    source = run_name

    out = []
    out += [
        "# sram16x16 datasheet",
        "",
        f"Generated by scripts/datasheet.py (`make datasheet`) from the {source}: "
        "spec/values.csv and spec/table.md of signoff/sram16x16.toml and signoff/sram16x16_core.toml, "
        "and signoff/pending. Do not edit.",
        "",
        "## 1 Description",
        "",
        "sram16x16 is a 16-word by 16-bit self-timed SRAM macro in SKY130 for a microcontroller's register "
        "file and scratchpad, supplied from 1.62 to 1.98 V and specified from -40 to 125 C. A read is timed "
        "by a replica bitline. Dummy bitline driver units, each a copy of the bit cell's pass gate and "
        "pull-down at twice their widths, discharge the dummy bitline from the same wordline enable that "
        "raises the selected wordline, so sense enable follows the cell's read current across corners. "
        "Two test-mode pins fire sense early or late.",
        "",
        "The main figures are given below, each from the " + source + ".",
        "",
        table(["Figure", "Value", "Condition"], [
            ("Read access time, clock edge to data out", f"{worst_access:.2f} ns", f"worst of five corners ({worst_where})"),
            ("Read energy per access", f"{energy:.2f} pJ", "tt, checkerboard row"),
            ("Bitline split at sense enable, mean less 4.5 sigma", f"{margin:.0f} mV", "worst of five corners, 40 samples each"),
            ("Mean split, largest over smallest", f"{ratio:.3f}", "five corners"),
            ("Sense amplifier offset sigma, in a read", f"{offset:.2f} mV",
             f"worst of five corners ({offset_corner}, {offset_samples} samples), bitlines floating, extracted column"),
            ("Write critical time over the wordline pulse", f"{tcrit_sf:.3f}", f"sf, 1.62 V, -40 C ({tcrit_sf_where})"),
        ]),
        "",
        schematic_note,
        "",
        "## 2 Pins",
        "",
        "The macro has the pins below.",
        "",
        table(["Pin", "Dir", "Function"], [
            ("clk", "in", "An access starts at the rising edge when cs is high. A write ends at the falling edge."),
            ("rst_n", "in", "Asynchronous reset of the sequencer, active low"),
            ("cs", "in", "Chip select"),
            ("we", "in", "Write enable, 1 for a write"),
            ("addr[3:0]", "in", "Word address"),
            ("din[15:0]", "in", "Write data"),
            ("tm[1:0]", "in", "Test mode: 00 normal, 01 early sense, 10 late sense, 11 normal"),
            ("dout[15:0]", "out", "Read data, held until the next read, unknown after power-up"),
            ("vdd, vss", "supply", "1.62 to 1.98 V"),
        ]),
        "",
        "## 3 Operation",
        "",
        "The inputs pass through transparent-low latches, which are open while clk and the precharge "
        "enable are low, so the address is decoded before the clock edge. At a rising edge with cs high "
        "and we low, the selected wordline and the dummy wordline rise together. The enabled dummy bitline "
        "driver units discharge the dummy bitline, and when it crosses the detector's threshold the "
        "wordline falls and sense enable fires. The sense amplifiers latch the bitline split and drive "
        "dout, which holds until the next read.",
        "",
        "At a rising edge with cs and we high, the wordline and the write drivers stay on for the high "
        "phase of the clock. The dummy bitline drivers are disabled in a write, so leakage in a long write "
        "never fires sense. With cs low no wordline rises. rst_n clears the latches and forces the wordline "
        "enable, write enable and sense enable low at once, so a reset inside a write leaves the row with "
        "its old or its new word.",
        "",
        "## 4 Timing",
        "",
        "The clock runs at up to 100 MHz with a duty cycle of 45 to 55%. Inputs must be stable from 1.5 ns "
        "before the rising edge until 0.6 ns after it. The access times below are from the critical-path "
        f"bench (a read right after a write of opposite data on the same bitlines), {source}.",
        "",
        table(["Corner", "Access time (ns)"], [(CORNER_TEXT[corner], f"{value:.3f}") for corner, value in access]),
        "",
        f"![Access time at each corner]({plots['access']})",
        "",
    ]
    if read_run is not None:
        out += [
            "The read of bit 15 of word 15 at the first clock edge after reset is plotted below against "
            f"the time from the rising clock edge ({read_run}).",
            "",
            f"![One read at tt]({plots['read']})",
            "",
        ]
    out += [
        "The setup and hold targets were run through the synthesized sequencer at transistor level, "
        "with every input valid only from the setup time before each edge to the hold time after it, "
        "as below.",
        "",
        table(["Corner", "Bits read back correctly", "Setup at the pins (ns)", "Hold at the pins (ns)"], [
            (CORNER_TEXT[corner],
             f"{value_at(macro, 'setup_hold_reads', corner):.0f} of 64",
             f"{value_at(macro, 'setup_hold_setup', corner):.3f}",
             f"{value_at(macro, 'setup_hold_hold', corner):.3f}")
            for corner in ("ss", "ff")]),
        "",
        "## 5 Electrical characteristics",
        "",
        f"The bitline split at sense enable is read when sae crosses 25% of vdd, in 40 mismatch samples at "
        f"each corner ({source}).",
        "",
        table(["Corner", "Mean (mV)", "Sigma (mV)", "Mean less 4.5 sigma (mV)"],
              [(CORNER_TEXT[corner], f"{mean:.1f}", f"{sigma:.1f}", f"{low:.1f}") for corner, mean, sigma, low in splits]),
        "",
        f"![Split at each corner]({plots['split']})",
        "",
        "The other electrical figures are given below.",
        "",
        table(["Figure", "Value", "Condition"], [
            ("Read energy per access", f"{energy:.2f} pJ", "tt, 1.80 V, 25 C"),
            ("Write critical time over the wordline pulse", f"{tcrit_sf:.4f}", f"{tcrit_sf_where}, worst of 40 samples"),
            ("Write critical time over the wordline pulse", f"{tcrit_fs:.4f}", f"{tcrit_fs_where}, worst of 40 samples"),
            ("sae peak in a 20 us write, over vdd", f"{value_at(macro, 'long_write_sense'):.4f}", "fs, 1.62 V, 125 C"),
        ]),
        "",
        "The sense amplifier's input offset is measured as a read presents it. The bitlines are released "
        "by the column's own precharge and float, a current pulls one of them as a cell would while the "
        "other stays at vdd, and sae comes from the control block's gate and driver under the other "
        "columns' load. The offset is the bitline split at sae's 50% point where the decision turns, and "
        f"its sigma on the extracted column is given below ({source}).",
        "",
        table(["Corner", "Offset sigma (mV)", "Samples"],
              [(CORNER_TEXT[corner], f"{value:.2f}", samples) for corner, value, samples in offsets]),
        "",
        "## 6 Test modes",
        "",
        "Mode 01 enables three times the dummy bitline driver units of mode 00 and fires sense early, to "
        "screen weak bits. Mode 10 enables half of them and fires late. The split ratios at tt are below.",
        "",
        table(["Mode", "Split over the mode-00 split", "Limit"], [
            ("01", f"{value_at(macro, 'early_split_ratio'):.3f}", "0.40 to 0.70"),
            ("10", f"{value_at(macro, 'late_split_ratio'):.3f}", "at least 1.3"),
        ]),
        "",
        "## 7 Layout",
        "",
        "The drawn core is the replica column beside one data column, drawn by layout/core.tcl with Magic. "
        "The bit cell is drawn once and placed as a unit array, mirrored in pairs. The areas are below.",
        "",
        table(["Cell", "Area (um2)"], [("column", f"{column_area:.1f}"), ("replica_column", f"{replica_area:.1f}")]),
        "",
        "![Drawn core](core_layout.png)",
        "",
        "## 8 Verification",
        "",
        f"The rows of both configurations stood as below in the {source}.",
        "",
        table(["Configuration", "Met", "Missed", "Measured, no limit", "Not measured"], [
            (name, counts.get("met", 0), counts.get("missed", 0), counts.get("measured", 0), counts.get("not measured", 0))
            for name, counts in (("sram16x16", statuses), ("sram16x16_core", core_statuses))]),
        "",
        schematic_note,
        "",
        "The real-number model (rtl/sram16x16_model.sv) takes its parameters from block runs at each "
        "corner and is compared with the transistor access time of the critical read. Its error is "
        "given below, with a limit of 10%.",
        "",
        table(["Corner", "Model against transistors (%)"],
              [(CORNER_TEXT[corner], f"{value_at(macro, 'model_agreement', corner):.2f}") for corner in CORNERS]),
        "",
        "The logic bench and the sequencer's OpenROAD flow gave the figures below.",
        "",
        table(["Row", "Figure", "Limit"],
              [(name, f"{value_at(macro, name):g}", limit) for name, limit in CHECK_ROWS]),
        "",
    ]
    if race is None:
        out += ["make margin, the statistical path-race margin, was not run for this datasheet.", ""]
    else:
        report, margin_run = race
        out += [f"make margin, the path-race margin at the critical supply and temperature, gave the "
                f"result below ({margin_run}).", "", "```", report, "```", ""]
    out += [
        "## 9 Known limits",
        "",
    ]
    if pending:
        out += ["The items below were open in signoff/pending when this datasheet was generated.", ""]
        out.append(table(["Item", "Reason"], [(key, reason.replace("|", "/")) for key, reason in pending]))
    else:
        out.append("signoff/pending was empty when this datasheet was generated.")
    out.append("")
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", required=True, help="signoff output folder of sram16x16.toml")
    parser.add_argument("--core", required=True, help="signoff output folder of sram16x16_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run-name", required=True,
                        help="the run that made the figures, as 'signoff run of commit 0000000'")
    parser.add_argument("--margin", help="build/margin.txt of make margin")
    parser.add_argument("--margin-run", help="the run that made the margin report")
    parser.add_argument("--read-wave", help="read_wave.txt of the split bench at tt")
    parser.add_argument("--read-wave-run", help="the run that made the read waveforms")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    macro = read_values(Path(args.macro) / "spec" / "values.csv")
    core = read_values(Path(args.core) / "spec" / "values.csv")
    statuses = read_statuses(Path(args.macro) / "spec" / "table.md")
    core_statuses = read_statuses(Path(args.core) / "spec" / "table.md")
    pending = read_pending(args.pending)
    margin = None
    if args.margin:
        if not args.margin_run:
            raise DatasheetError("--margin needs --margin-run")
        margin = (read_margin(args.margin), args.margin_run)
    read = None
    if args.read_wave:
        if not args.read_wave_run:
            raise DatasheetError("--read-wave needs --read-wave-run")
        _, read = read_window(read_wave(args.read_wave))

    folder = Path(args.out).parent
    plots = {"split": "datasheet_split.png", "access": "datasheet_access.png", "read": "datasheet_read.png"}
    text = document(macro, core, statuses, core_statuses, pending, args.run_name, plots, margin,
                    args.read_wave_run if read is not None else None)
    plot_split(split_rows(macro), folder / plots["split"])
    plot_access(access_rows(macro), folder / plots["access"])
    if read is not None:
        plot_read(read, folder / plots["read"])
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
