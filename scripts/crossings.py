#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# crossings.py  block benches at the crossing corners, against their rows
#-------------------------------------------------------------------------------
"""Run every bench of the crossings configuration at each of its corners through
`signoff sim`, and print a Markdown table of each figure that has a row in the
sign-off configuration, with the row's limit. A missed row is marked, and a run
that gives no figures is a failure (exit status 1)."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/outside/crossings.toml"
ROWS = ["signoff/pumod.limits.toml", "signoff/pumod.toml", "signoff/pumod_int.limits.toml"]
LINE = re.compile(r"^(\S+) (\S+): (.*)$")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_by_figure(paths):
    rows = {}
    for path in paths:
        for row in load(path).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            rows.setdefault((bench, figure), []).append(row)
    return rows


def parse_figures(text, bench, corner):
    """Figures of the line 'BENCH CORNER: a=1, b=2..3' as {name: (least, greatest)}."""
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        figures = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            low, _, high = value.partition("..")
            figures[name] = (float(low), float(high or low))
        return figures
    return None


def run(bench, corner, out):
    folder = os.path.join(out, corner, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder]
    started = datetime.datetime.now()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = (datetime.datetime.now() - started).total_seconds()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    figures = parse_figures(result.stdout, bench, corner)
    if result.returncode != 0 or not figures:
        figures = None
    return bench, corner, figures, seconds


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def judged(row, span):
    """The end of the figure nearer its row's limit, and whether the row is missed."""
    low, high = span
    low_margin = low - row["min"] if "min" in row else float("inf")
    high_margin = row["max"] - high if "max" in row else float("inf")
    value = low if low_margin < high_margin else high
    return value, min(low_margin, high_margin) < 0


def git_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.rstrip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    if not changed:
        return commit
    return f"{commit}, with uncommitted changes in " + ", ".join(changed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="run folders")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at once")
    arguments = parser.parse_args()

    config = load(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = rows_by_figure(ROWS)
    started = datetime.datetime.now()

    # longest benches first, so the pool ends together
    order = sorted(benches, key=lambda name: -next(b.get("minutes", 0) for b in config["bench"]
                                                   if b["name"] == name))
    jobs = [(bench, corner) for bench in order for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, arguments.out), jobs))
    figures = {(bench, corner): found for bench, corner, found, _ in results}
    seconds = {(bench, corner): time for bench, corner, _, time in results}

    print(f"Crossings of {CONFIG}, run {started:%Y-%m-%d %H:%M} with -j {arguments.jobs} "
          f"on commit {git_state()}.")
    print()
    print("| bench | figure | " + " | ".join(corners) + " | row's limit |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    failed = missed = 0
    for bench in benches:
        for (row_bench, figure), bench_rows in rows.items():
            if row_bench != bench:
                continue
            for row in bench_rows:
                cells = []
                for corner in corners:
                    found = figures[(bench, corner)]
                    if found is None:
                        cells.append("run failed")
                        failed += 1
                    elif figure not in found:
                        cells.append("not printed")
                        failed += 1
                    else:
                        value, miss = judged(row, found[figure])
                        cells.append(f"{value:.4g}" + (" (missed)" if miss else ""))
                        missed += miss
                print(f"| {bench} | {figure} | " + " | ".join(cells) + f" | {limit_text(row)} |")
    print()
    print("Run time of each bench, one ngspice thread a run (s): " + "; ".join(
        f"{bench} " + "/".join(f"{seconds[(bench, corner)]:.0f}" for corner in corners)
        for bench in benches) + f" (corners in the order {', '.join(corners)}).")
    print(f"Figures that missed their rows: {missed}. Figures not measured: {failed}.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
