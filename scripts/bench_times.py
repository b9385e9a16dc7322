#!/usr/bin/env python3
# =============================================================================
# bench_times.py                Wall time of every bench run, per bench
# =============================================================================

import argparse
import os
import sys


class TimeError(Exception):
    pass


def run_seconds(folder):
    """From the first file written in a run folder to the last one."""
    times = [os.path.getmtime(os.path.join(folder, name))
             for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name))]
    if len(times) < 2:
        raise TimeError("run folder %s holds fewer than two files" % folder)
    return max(times) - min(times)


def bench_seconds(spec_folder):
    if not os.path.isdir(spec_folder):
        raise TimeError("no folder %s" % spec_folder)
    totals = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [os.path.join(bench_folder, run) for run in sorted(os.listdir(bench_folder))]
        runs = [run for run in runs if os.path.isdir(run)]
        if not runs:
            raise TimeError("bench %s has no run folder" % bench)
        totals[bench] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise TimeError("no bench runs under %s" % spec_folder)
    return totals


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_folder", help="build/signoff, holding NAME/spec")
    parser.add_argument("--name", default="sram16x16")
    args = parser.parse_args(argv)
    totals = bench_seconds(os.path.join(args.signoff_folder, args.name, "spec"))
    print("bench           runs   one-thread minutes")
    for bench, (runs, seconds) in totals.items():
        print("%-15s %4d   %8.1f" % (bench, runs, seconds / 60))
    print("%-15s %4d   %8.1f" % ("total", sum(runs for runs, _ in totals.values()),
                                  sum(seconds for _, seconds in totals.values()) / 60))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TimeError as error:
        print("bench_times: %s" % error, file=sys.stderr)
        sys.exit(1)
