#!/usr/bin/env python3
# ==============================================================================
# characterise.py    Block runs for the downconverter model
# ==============================================================================
"""Runs the model's block decks at the run's corner and prints its figures.

Each deck in model/decks is simulated with the corner's header and netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the drawn blocks are their extracted
netlists. Every run writes only below $SIGNOFF_DIR.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class RunError(Exception):
    """A block run that failed or left a figure out."""


# ==============================================================================
# One block run
# ==============================================================================

def deck_path(name):
    """A model deck by its name, or a testbench deck as tb/NAME."""
    if "/" in name:
        return ROOT / f"{name}.sp"
    return DECKS / f"{name}.sp"


def build_deck(name, header, netlist, params):
    """Deck text: title, corner header, netlist, parameters, then the body.

    Relative .include paths in the body are taken from the project's root,
    because ngspice runs in the block's own folder.
    """
    path = deck_path(name)
    if not path.is_file():
        raise RunError(f"no deck {path}")
    title, *body = path.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key} = {value:.9g}" for key, value in params.items()]
    for line in body:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {ROOT / words[1].strip()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Run:
    """One ngspice run of a block deck in its own folder below the bench's."""

    def __init__(self, name, folder, header, netlist, params=None):
        self.name = name
        self.folder = Path(folder) / Path(name).name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(build_deck(name, header, netlist, params or {}))
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def result(self, expect=()):
        """Waits for the run and returns its printed figures."""
        status = self.process.wait()
        self.log.close()
        log = self.folder / "run.log"
        text = log.read_text(errors="replace")
        if status != 0:
            raise RunError(f"{self.name}: ngspice exited with {status}, see {log}")
        for line in text.splitlines():
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
                raise RunError(f"{self.name}: {line.strip()}")
        figures = parse_figures(text)
        missing = [key for key in expect if key not in figures]
        if missing:
            raise RunError(f"{self.name}: no value for {', '.join(missing)}, see {log}")
        return figures


def simulate(name, folder, header, netlist, params=None, expect=()):
    """Runs one block deck to its end and returns its printed figures."""
    return Run(name, folder, header, netlist, params).result(expect)


# ==============================================================================
# Command line
# ==============================================================================

def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run this as the model bench") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", help="run one block deck alone and print its figures")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = environment()
        if args.deck:
            params = {}
            for item in args.param:
                key, _, value = item.partition("=")
                params[key] = float(value)
            figures = simulate(args.deck, folder, header, netlist, params)
        else:
            raise RunError("the whole model is not wired yet")
    except RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
