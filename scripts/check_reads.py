#!/usr/bin/env python3
# =============================================================================
# check_reads.py                Read-back count and access time from dout
# =============================================================================

import argparse
import json
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def load_waves(path, names):
    """wrdata table: a time column before every vector, in the order saved."""
    if not os.path.isfile(path):
        raise MeasureError("no waveform file %s" % path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError("unreadable waveform file %s: %s" % (path, error))
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError("%s has %d columns and %d rows, expected %d columns"
                           % (path, table.shape[1], table.shape[0], 2 * len(names)))
    if not np.all(np.isfinite(table)):
        raise MeasureError("%s holds a value that is not finite" % path)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def load_expect(path):
    try:
        with open(path) as handle:
            expect = json.load(handle)
        reads = expect["reads"]
        width = int(expect["width"])
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError("unreadable expectation %s: %s" % (path, error))
    if not reads:
        raise MeasureError("%s lists no reads" % path)
    for read in reads:
        try:
            float(read["edge_ns"]), float(read["sample_ns"])
            read_words(read)
        except (TypeError, ValueError, KeyError) as error:
            raise MeasureError("unreadable read in %s: %r (%s)" % (path, read, error))
    return width, reads


def read_words(read):
    """The words a read may return: one, or any one of several after a reset."""
    words = read["words"] if "words" in read else [read["word"]]
    if not isinstance(words, list) or not words:
        raise ValueError("no expected word")
    if not all(isinstance(word, int) and not isinstance(word, bool) for word in words):
        raise ValueError("an expected word is not an integer")
    return words


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def crossing_after(time, wave, level, start, rising):
    """First crossing of level after start, in the given direction, or None."""
    above = wave > level
    for index in range(max(np.searchsorted(time, start), 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = wave[index - 1], wave[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def bits_correct(time, waves, reads, width, vdd):
    """Bits that agree with the expected word, or with the nearest of several.

    A read that may return one of several words counts in full only when it
    returns one of them exactly, so a mix of two words loses bits.
    """
    correct = 0
    for read in reads:
        sample = read["sample_ns"] * 1e-9
        levels = [np.interp(sample, time, waves["dout%d" % bit]) > vdd / 2 for bit in range(width)]
        correct += max(sum(int(level == bool((word >> bit) & 1)) for bit, level in enumerate(levels))
                       for word in read_words(read))
    return correct


def access_times(time, waves, reads, width, vdd):
    """Clock edge to the last dout bit that reaches its read value, per read.

    A bit that already holds its value from the previous read makes no edge,
    so only reads that change every bit give a full figure; the others give
    the slowest of the bits that moved, or None when none moved.
    """
    edge_level = vdd / 2
    results = []
    for read in reads:
        words = read_words(read)
        if len(words) != 1:
            raise MeasureError("the read at %g ns may return several words, so it has no access time"
                               % read["edge_ns"])
        edge_guess = read["edge_ns"] * 1e-9
        edge = crossing_after(time, waves["clk"], edge_level, edge_guess - 0.5e-9, True)
        if edge is None:
            raise MeasureError("no rising clock edge near %g ns" % read["edge_ns"])
        sample = read["sample_ns"] * 1e-9
        slowest = None
        for bit in range(width):
            rising = bool((words[0] >> bit) & 1)
            cross = crossing_after(time, waves["dout%d" % bit], edge_level, edge, rising)
            if cross is not None and cross <= sample:
                slowest = cross if slowest is None else max(slowest, cross)
        results.append(None if slowest is None else slowest - edge)
    return results


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", help="wrdata file of clk and dout0..dout15")
    parser.add_argument("expect", help="expected reads from stimulus.py")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--access", action="store_true", help="print access_ns too")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("no supply voltage: give --vdd or SIGNOFF_VDD")
    width, reads = load_expect(args.expect)
    names = ["clk"] + ["dout%d" % bit for bit in range(width)]
    time, waves = load_waves(args.waves, names)
    print("bits_correct = %d" % bits_correct(time, waves, reads, width, vdd))
    if args.access:
        times = access_times(time, waves, reads, width, vdd)
        if any(value is None for value in times):
            raise MeasureError("a read moved no dout bit, so it has no access time")
        print("access_ns = %.4f" % (max(times) * 1e9))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print("check_reads: %s" % error, file=sys.stderr)
        sys.exit(1)
