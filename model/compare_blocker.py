#!/usr/bin/env python3
# ==============================================================================
# compare_blocker.py    Model's blocker IIP3 against the whole circuit
# ==============================================================================
"""Prints the model's iip3_oob_dbm less the blocker bench's at every corner.

FOLDER holds one `signoff sim --out` folder a run: CORNER for the blocker
bench and model_CORNER for the model. A run whose figure is missing or
garbled fails the comparison.
"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = "iip3_oob_dbm"
AGREEMENT_DB = 1.0

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CompareError(Exception):
    """A run folder without exactly one readable figure."""


def read_figure(path, name):
    """The one value printed as "name = number" in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"missing log {path}")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CompareError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {name} is {value}")
        values.append(value)
    if len(values) != 1:
        raise CompareError(f"{path}: {len(values)} values of {name}, not one")
    return values[0]


def run_logs(folder, corner):
    """Logs of the blocker bench and of the model at one corner."""
    folder = Path(folder)
    return (folder / corner / "spec" / "blocker" / corner / "post.log",
            folder / f"model_{corner}" / "spec" / "model" / corner / "command.log")


def compare(folder, corners=CORNERS):
    """Rows of (corner, model, blocker, difference), every corner read."""
    rows, errors = [], []
    for corner in corners:
        blocker_log, model_log = run_logs(folder, corner)
        try:
            blocker = read_figure(blocker_log, FIGURE)
            model = read_figure(model_log, FIGURE)
        except CompareError as error:
            errors.append(str(error))
            continue
        rows.append((corner, model, blocker, model - blocker))
    if errors:
        raise CompareError("; ".join(errors))
    return rows


def table(rows):
    lines = [f"{'corner':<12}{'model dBm':>12}{'blocker dBm':>14}{'difference dB':>16}  agreement",
             "-" * 66]
    for corner, model, blocker, difference in rows:
        agreement = "met" if abs(difference) <= AGREEMENT_DB else "unmet"
        lines.append(f"{corner:<12}{model:>12.2f}{blocker:>14.2f}{difference:>+16.2f}  {agreement}")
    lines.append(f"iip3_oob_dbm of the model less the blocker bench's, "
                 f"agreement within {AGREEMENT_DB:g} dB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of the blocker and model runs")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.folder)
    except CompareError as error:
        print(f"compare_blocker: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
