#!/usr/bin/env python3
"""Mean and sigma of a deck bench's figures over the mismatch samples of a signoff sim run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FOLDER = re.compile(r"^(?P<corner>.+?)(_sample_(?P<sample>\d+))?$")


def figure_in(log, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: expected one '{name} = ...' line, found {len(found)}")
    return float(found[0])


def collect(run, bench, name):
    """Per corner, the figure of the run without mismatch (or None) and the figures of the samples by number."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ValueError(f"{folder} does not exist")
    corners = {}
    for log in sorted(folder.glob("*/run.log")):
        match = FOLDER.match(log.parent.name)
        entry = corners.setdefault(match["corner"], {"nominal": None, "samples": {}})
        value = figure_in(log, name)
        if match["sample"] is None:
            entry["nominal"] = value
        else:
            entry["samples"][int(match["sample"])] = value
    if not corners:
        raise ValueError(f"no run.log under {folder}")
    return corners


def summary(values):
    """Mean and sigma (with n - 1, as signoff reports it) of the samples."""
    values = np.asarray(values, dtype=float)
    sigma = float(values.std(ddof=1)) if values.size > 1 else float("nan")
    return float(values.mean()), sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of signoff sim (build/dc-offset)")
    parser.add_argument("--bench", default="dc_offset")
    parser.add_argument("--figure", action="append", help="figure name, repeatable (default: both offsets)")
    args = parser.parse_args(argv)
    names = args.figure or ["vout_offset_mv", "input_offset_mv"]

    try:
        for name in names:
            for corner, entry in collect(args.run, args.bench, name).items():
                samples = entry["samples"]
                line = f"{name} at {corner}:"
                if samples:
                    mean, sigma = summary(list(samples.values()))
                    line += f" {len(samples)} samples, mean {mean:+.4f}, sigma {sigma:.4f}"
                if entry["nominal"] is not None:
                    line += f" (without mismatch {entry['nominal']:+.4f})"
                print(line)
    except ValueError as error:
        sys.exit(f"offset_stats: {error}")


if __name__ == "__main__":
    main()
