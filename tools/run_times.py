#!/usr/bin/env python3
"""CPU time of each bench in a signoff run, from its run folders' file times.

python3 tools/run_times.py build/signoff/leoslope [...]

Every run folder holds the deck or command line, written before the run starts, and the files
that the run and its post script leave. A folder's time is the span from the
oldest to the newest of them, and a bench's time the sum over its corners and
samples; each run is one ngspice thread, so the sum is its CPU time. The model
bench runs its decks side by side, each in a folder below its run folder, so
its time is the sum of those folders' spans.
"""
import os
import sys


class TimesError(ValueError):
    pass


def file_span(folder):
    times = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name))]
    if len(times) < 2:
        raise TimesError(f"{folder}: no run in it")
    return max(times) - min(times)


def folder_span(folder):
    """A run's CPU seconds; a command that runs its decks side by side, each in a folder of its own, adds them up."""
    decks = [os.path.join(folder, name) for name in sorted(os.listdir(folder))
             if os.path.isdir(os.path.join(folder, name))]
    if decks:
        return sum(file_span(deck) for deck in decks)
    return file_span(folder)


def run_folders(bench):
    """Every folder below bench that holds a run log and no run folder of its own.

    A fault's folder holds its patch and the runs of its row below it, so only
    the runs count.
    """
    found = []
    for path, names, files in os.walk(bench):
        if {"run.log", "post.log", "command.log"} & set(files):
            found.append(path)
    return [path for path in found if not any(other.startswith(path + os.sep) for other in found)]


def bench_times(run):
    """Seconds and number of runs of each bench under run/spec and run/faults."""
    times = {}
    for group in ("spec", "faults"):
        top = os.path.join(run, group)
        if not os.path.isdir(top):
            continue
        for bench in sorted(os.listdir(top)):
            path = os.path.join(top, bench)
            if not os.path.isdir(path):
                continue
            folders = run_folders(path)
            if not folders:
                continue
            label = bench if group == "spec" else f"fault {bench}"
            times[label] = (sum(folder_span(folder) for folder in folders), len(folders))
    if not times:
        raise TimesError(f"{run}: no run folders")
    return times


def main(arguments):
    if not arguments:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        for run in arguments:
            times = bench_times(run)
            total = sum(seconds for seconds, _ in times.values())
            print(f"{os.path.basename(run.rstrip('/'))}: {total / 60:.1f} CPU minutes")
            for label, (seconds, runs) in sorted(times.items(), key=lambda item: -item[1][0]):
                print(f"  {label:24s} {runs:3d} runs {seconds:8.0f} s")
    except (OSError, TimesError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
