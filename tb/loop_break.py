#!/usr/bin/env python3
# ==============================================================================
# loop_break.py    Loop benches on extracted blocks, broken at the driver
# ==============================================================================
"""Runs a loop-gain deck whose block must be broken between a driver and the
gates it drives, and prints the deck's figures.

The schematic brings the break out as a core subcircuit (bias_ref_core,
gm_inverter_core). An extracted block has no such core, so one is built from
its netlist: the drains of the devices that drive the loop's net in the
schematic move to a new net, drv. Their total width must equal the
schematic's, so a drawing that changed the driver fails here.
"""

import argparse
import collections
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

# deck, block, core, the net that the break splits, the core's ports
Break = collections.namedtuple("Break", "deck cell core net ports")

BREAKS = {
    "bias_ref_loop": Break("tb/bias_ref_loop", "bias_ref", "bias_ref_core", "pgate",
                           "vdd vss ibias_gm ibias_tia ibias_tia_q drv pgate ngate"),
    "gm_servo_loop": Break("tb/gm_servo_loop", "gm_inverter", "gm_inverter_core", "ngate",
                           "vdd vss rf_p rf_m ibias out_p out_m drv ngate"),
}

# An extracted block's inner nets carry the schematic path of their core
INNER = "xcore_"


class BreakError(Exception):
    """A block whose loop could not be broken as its schematic breaks it."""


# ==============================================================================
# Netlists
# ==============================================================================

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit, or None when it is absent."""
    body, ports = None, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, body = words[2:], []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    if body is not None:
        raise BreakError(f"subcircuit {name} has no .ends")
    return None


def mosfet(line):
    """Drain, gate, source, bulk, model and the W, L of a MOSFET line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith(("x", "m")):
        return None
    if "fet" not in words[5]:
        return None
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if "w" not in sizes or "l" not in sizes:
        raise BreakError(f"no W or L in {line!r}")
    return {"terminals": words[1:5], "model": words[5],
            "w": float(sizes["w"]), "l": float(sizes["l"])}


def drivers(core_body):
    """Total width of the schematic's devices on drv, by model, L and gate."""
    widths = collections.Counter()
    for line in core_body:
        device = mosfet(line)
        if device is None:
            continue
        drain, gate, source, _ = device["terminals"]
        if "drv" in (drain, source):
            widths[(device["model"], device["l"], gate)] += device["w"]
    if not widths:
        raise BreakError("the schematic's core has no device on drv")
    return widths


def strip_inner(net):
    return net[len(INNER):] if net.startswith(INNER) else net


def broken_core(extracted_body, plan, widths):
    """Core subcircuit text from the extracted block, with drv split off."""
    moved = collections.Counter()
    lines = []
    for line in extracted_body:
        device = mosfet(line)
        words = line.split()
        if device is not None:
            drain, gate, source, bulk = (strip_inner(net) for net in device["terminals"])
            key = (device["model"], device["l"], gate)
            if key in widths and plan.net in (drain, source):
                drain, source = ("drv" if net == plan.net else net for net in (drain, source))
                moved[key] += device["w"]
            words[1:5] = drain, gate, source, bulk
        else:
            words[1:] = (strip_inner(word) for word in words[1:])
        lines.append(" ".join(words))
    for key, width in widths.items():
        if abs(moved[key] - width) > 1e-6 * width:
            raise BreakError(f"extracted {key[0]} L={key[1]} on gate {key[2]} has "
                             f"{moved[key]:g} um on {plan.net}, the schematic {width:g} um")
    return "\n".join([f".subckt {plan.core} {plan.ports}", *lines, f".ends {plan.core}"]) + "\n"


def netlist_with_core(netlist_text, schematic_text, plan):
    """The run's netlist, with the broken core added where it is missing."""
    if subcircuit(netlist_text, plan.core) is not None:
        return netlist_text
    schematic = subcircuit(schematic_text, plan.core)
    extracted = subcircuit(netlist_text, plan.cell)
    if schematic is None:
        raise BreakError(f"the schematic has no {plan.core}")
    if extracted is None:
        raise BreakError(f"the netlist has no {plan.cell}")
    return netlist_text + "\n" + broken_core(extracted[1], plan, drivers(schematic[1]))


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BREAKS))
    args = parser.parse_args(argv)
    plan = BREAKS[args.bench]
    try:
        folder, header, netlist = characterise.environment()
        text = Path(netlist).read_text()
        schematic = (ROOT / "cells" / f"{plan.cell}.spice").read_text()
        broken = Path(folder) / f"{args.bench}_netlist.spice"
        broken.write_text(netlist_with_core(text, schematic, plan))
        figures = characterise.simulate(plan.deck, folder, header, broken)
    except (BreakError, characterise.RunError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
