#!/usr/bin/env python3
# ==============================================================================
# crossings.py    Benches at the crossings of the ranges
# ==============================================================================
"""Runs the benches at the crossing corners and writes doc/crossings.rst."""

import argparse
import datetime
import json
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["slow_cold_1v65", "fast_hot_1v35", "slow_cold_rc_low", "fast_hot_rc_high"]
CORNER_TEXT = {
    "slow_cold_1v65":   "ss, 1.65 V, 0 C, res and cap high",
    "fast_hot_1v35":    "ff, 1.35 V, 70 C, res and cap low",
    "slow_cold_rc_low": "ss, 1.35 V, 0 C, res and cap low",
    "fast_hot_rc_high": "ff, 1.65 V, 70 C, res and cap high",
    "fast_hot":         "ff, 1.65 V, 70 C, res and cap low",
}
STEPS = (0, 1, 2)

# The whole-circuit transients run their lower steps only at the two crossings
# at 1.35 V, where headroom and linearity are least; the lower steps take the
# intercept up and the gain down by design, and all 24 runs would take about
# five hours at three jobs.
WHOLE_LOWER_CORNERS = ["fast_hot_1v35", "slow_cold_rc_low"]


@dataclass
class Bench:
    name: str
    steps: tuple = (None,)
    corners: tuple = tuple(CORNERS)
    schematic: bool = False
    figures: tuple = ()
    weight: int = 1
    cost: float = 1.0


# ==============================================================================
# Benches
# ==============================================================================

# cost is a rough CPU time in minutes, used only to start the long runs first
SINGLE = [
    Bench("model", corners=("fast_hot_1v35", "fast_hot"), weight=2, cost=45,
          figures=("iip3_dbm", "iip3_gm_dbm", "iip3_tia_dbm", "iip3_quad_dbm",
                   "iip3_transistors_dbm", "gain_db", "gain_transistors_db",
                   "iip3_step1_dbm", "iip3_step2_dbm", "iip3_oob_dbm", "iip3_oob_gm_dbm",
                   "iip3_oob_tia_dbm", "vcm_if", "vcm_vg")),
    Bench("two_tone", steps=STEPS, cost=11),
    Bench("mixer_tran", steps=STEPS, cost=8),
    Bench("tia_cm_step", steps=STEPS, cost=2),
    Bench("tia_loop", steps=STEPS, cost=1.5),
    Bench("bias_ref_startup", cost=1),
    Bench("gm_servo_startup", cost=1),
    Bench("bias_ref_loop", cost=1),
    Bench("gm_servo_loop", cost=1),
    Bench("tia_latch", steps=STEPS, cost=0.5),
    Bench("tia_ac", steps=STEPS, cost=0.3),
    Bench("tia_op", steps=STEPS, schematic=True, cost=0.3),
    Bench("tia_cm1_loop", steps=STEPS, schematic=True, cost=0.3),
    Bench("bias_ref_dc", cost=0.3),
    Bench("gm_inverter_ac", corners=(*CORNERS, "fast_hot"), cost=0.3),
    Bench("quad_ron", cost=0.1),
    Bench("lo_driver_tran", cost=0.3),
]

# the I/Q pair's shortest benches, at the top gain step
IQ = [
    Bench("tia_iq_loop", steps=(0,), cost=1.5),
    Bench("tia_iq_latch", steps=(0,), cost=0.5),
    Bench("lo_quadrature", cost=0.5),
    Bench("lo_quadrature_div", cost=0.5),
]

CONFIGS = {
    "single": ("tb/crossings.toml", "signoff/mixer.toml", SINGLE),
    "iq":     ("tb/crossings_iq.toml", "signoff/mixer_iq.toml", IQ),
}

WHOLE = {"two_tone", "mixer_tran"}

DOCUMENT_ORDER = ["bias_ref_dc", "bias_ref_loop", "bias_ref_startup", "gm_inverter_ac",
                  "gm_servo_loop", "gm_servo_startup", "quad_ron", "lo_driver_tran",
                  "tia_ac", "tia_latch", "tia_op", "tia_cm1_loop", "tia_cm_step",
                  "mixer_tran", "tia_loop", "two_tone", "model",
                  "tia_iq_loop", "tia_iq_latch", "lo_quadrature", "lo_quadrature_div"]

SCHEMATIC_REASON = {
    "tia_op":       "probes the TIA's devices by their schematic names",
    "tia_cm1_loop": "reaches a loop break that only the schematic brings out",
}


# ==============================================================================
# Configuration
# ==============================================================================

def read_config(path):
    """Specs, benches and corners of a configuration with its includes."""
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    merged = {"spec": [], "bench": [], "corner": []}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        for key, values in read_config(include).items():
            merged[key] += values
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def applies(spec, corner, step):
    """Whether a row is stated at this corner and gain step."""
    at = spec.get("at", {}).get("gain_step")
    if step is not None:
        steps = [at] if isinstance(at, (int, float)) else (at if at is not None else [0])
        if step not in steps:
            return False, "step"
    if "corners" in spec and corner not in spec["corners"]:
        return True, "corners"
    return True, ""


# ==============================================================================
# Jobs
# ==============================================================================

@dataclass
class Job:
    family: str
    config: str
    bench: Bench
    corner: str
    step: object

    @property
    def key(self):
        step = "" if self.step is None else f"_step{self.step}"
        return f"{self.family}/{self.bench.name}/{self.corner}{step}"

    def command(self, out):
        command = ["signoff", "sim", self.config, self.bench.name, "--corner", self.corner,
                   "--samples", "0", "--out", str(out / self.key / "sim")]
        if self.step is not None:
            command += ["--at", f"gain_step={self.step}"]
        if self.bench.schematic:
            command.append("--schematic")
        return command


def jobs_of(family, config, benches):
    jobs = []
    for bench in benches:
        for corner in bench.corners:
            for step in bench.steps:
                if bench.name in WHOLE and step not in (0, None) and corner not in WHOLE_LOWER_CORNERS:
                    continue
                jobs.append(Job(family, config, bench, corner, step))
    return jobs


def launch(job, out, cpus):
    folder = out / job.key
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "signoff.log", "w")
    command = job.command(out)
    log.write("$ " + shlex.join(command) + "\n")
    log.flush()

    # The model starts its block runs side by side, so it is held to as many
    # CPUs as the job slots it takes.
    def pin():
        if job.bench.weight > 1 and cpus:
            os.sched_setaffinity(0, cpus[:job.bench.weight])

    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                               preexec_fn=pin)
    return process, log, time.time()


def run_jobs(jobs, out, slots, resume, start_new=True):
    """Runs every job, the costliest first, within the slots; returns records."""
    records, pending = {}, []
    for job in jobs:
        status = out / job.key / "status.json"
        if (resume or not start_new) and status.is_file():
            record = json.loads(status.read_text())
            if record.get("command") == job.command(out):
                records[job.key] = record
                print(f"{job.key}: kept ({record['returncode']})", flush=True)
                continue
        if start_new:
            pending.append(job)
    pending.sort(key=lambda job: -job.bench.cost)

    cpus = sorted(os.sched_getaffinity(0))[-slots:]
    running = {}
    while pending or running:
        free = slots - sum(job.bench.weight for job, *_ in running.values())
        ready = next((job for job in pending if job.bench.weight <= free), None)
        if ready is not None:
            pending.remove(ready)
            process, log, start = launch(ready, out, cpus)
            running[process.pid] = (ready, process, log, start)
            print(f"{ready.key}: started", flush=True)
            continue

        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job, process, log, start = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        record = {"command": job.command(out), "returncode": process.returncode,
                  "start": round(start, 1), "end": round(time.time(), 1),
                  "wall_s": round(time.time() - start, 1),
                  "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
        (out / job.key / "status.json").write_text(json.dumps(record, indent=1))
        records[job.key] = record
        print(f"{job.key}: exited {process.returncode} after {record['wall_s']:.0f} s", flush=True)
    return records


# ==============================================================================
# Results
# ==============================================================================

SUMMARY = re.compile(r"^(\w+) (\w+)(?: gain_step=([\d.]+))?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def parse_value(text):
    low, _, high = text.partition("..")
    try:
        values = [float(low)] + ([float(high)] if high else [])
    except ValueError:
        return text
    return values[0] if len(values) == 1 or values[0] == values[1] else tuple(values)


def read_result(job, out, record, specs):
    """Figures, judged rows and failure of one finished job."""
    text = (out / job.key / "signoff.log").read_text(errors="replace")
    figures, rows, failure = {}, [], None
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == job.bench.name and match.group(2) == job.corner:
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                if value:
                    figures.setdefault(name.strip(), parse_value(value.strip()))
        match = ROW.match(line)
        if match:
            spec = specs.get(match.group(1), {})
            stated, scope = applies(spec, job.corner, job.step)
            if stated:
                met = match.group(2).startswith("met")
                rows.append({"row": match.group(1), "text": match.group(2), "met": met,
                             "scope": scope})
    if record["returncode"] != 0:
        tail = [line for line in text.splitlines()[1:] if line.strip()][-3:]
        failure = f"signoff sim exited {record['returncode']}: " + " / ".join(tail)[-400:]
    elif not figures:
        failure = "no figure printed"
    return {"figures": figures, "rows": rows, "failure": failure, **record}


# ==============================================================================
# Document
# ==============================================================================

def number(value):
    if value is None:
        return "--"
    if isinstance(value, tuple):
        return "..".join(f"{item:.4g}" for item in value)
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def grid(header, body):
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in body] + [rule]


def column_name(corner, step):
    return corner if step is None else f"{corner} s{step}"


def bench_table(bench, columns, results):
    """Figures of one bench, a column for each corner and gain step it ran at."""
    names = list(bench.figures)
    if not names:
        for column in columns:
            for name in results.get(column, {}).get("figures", {}):
                if name not in names:
                    names.append(name)
    header = ["figure"] + [column_name(*column) for column in columns]
    body = [[name] + [number(results.get(column, {}).get("figures", {}).get(name))
                      for column in columns] for name in names]
    return grid(header, body)


def section(number_, bench, jobs, results, lines):
    title = f"{number_}. {bench.name}"
    lines += [title, "-" * len(title), ""]
    columns = [(job.corner, job.step) for job in jobs]
    by_column = {(job.corner, job.step): results[job.key] for job in jobs if job.key in results}
    stepped = any(step not in (None, 0) for _, step in columns)
    where = "at each crossing and gain step" if stepped else "at each crossing"
    source = ("on the schematic, because the bench " + SCHEMATIC_REASON[bench.name]
              if bench.schematic else "with every drawn block extracted")
    if any(by_column.get(column, {}).get("figures") for column in columns):
        text = f"The figures of {bench.name} {where} are given below, {source}."
        if stepped:
            text += " A column headed s1 or s2 ran at gain step 1 or 2, and s0 at the top step."
        lines += wrap(text) + [""]
        lines += bench_table(bench, columns, by_column)
    else:
        lines += [f"No figure of {bench.name} was printed."]

    verdicts = [(column, row) for column in columns for row in by_column.get(column, {}).get("rows", [])]
    if verdicts:
        lines += ["", "The rows that signoff judged on these runs are listed below.", ""]
        for (corner, step), row in verdicts:
            at = f" (gain step {step})" if step not in (None, 0) else ""
            scope = ", a row stated at other corners" if row["scope"] == "corners" else ""
            lines.append(f"- {row['row']}{at}{scope}, {row['text']}")

    failures = [(column, by_column[column]["failure"]) for column in columns
                if column in by_column and by_column[column]["failure"]]
    missing = [column for column in columns if column not in by_column]
    if failures or missing:
        lines += ["", "The runs below failed or did not run.", ""]
        lines += [f"- {column_name(*column)}: {failure}" for column, failure in failures]
        lines += [f"- {column_name(*column)}: not run" for column in missing]
    lines.append("")


def misses(jobs, results):
    found = []
    for job in jobs:
        result = results.get(job.key)
        if result:
            for row in result["rows"]:
                if not row["met"]:
                    found.append((job, row))
    return found


def figure(results, key, name):
    value = results.get(key, {}).get("figures", {}).get(name)
    return value if isinstance(value, float) else None


def source_commit():
    """Last commit that changed what the runs simulate."""
    paths = ["cells", "layout", "model", "signoff", "tb/*.sp", "tb/measure.py", "tb/loop_break.py",
             "tb/crossings.toml", "tb/crossings_iq.toml"]
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--"] + paths, cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


INTERCEPT_ROWS = [
    ("whole circuit, two_tone bench (dBm)", "two_tone", "{corner}_step0", "iip3_dbm",
     "two_tone, extracted"),
    ("whole circuit, the model's two-tone run (dBm)", "model", "{corner}", "iip3_transistors_dbm",
     "model bench, extracted"),
    ("model, terms combined (dBm)", "model", "{corner}", "iip3_dbm", "model"),
    ("transconductor term (dBm)", "model", "{corner}", "iip3_gm_dbm", "model, block run"),
    ("TIA term (dBm)", "model", "{corner}", "iip3_tia_dbm", "model, block run"),
    ("quad term (dBm)", "model", "{corner}", "iip3_quad_dbm", "model, whole-circuit run"),
    ("model at gain step 1 (dBm)", "model", "{corner}", "iip3_step1_dbm", "model"),
    ("model at gain step 2 (dBm)", "model", "{corner}", "iip3_step2_dbm", "model"),
    ("whole circuit at gain step 1 (dBm)", "two_tone", "{corner}_step1", "iip3_dbm",
     "two_tone, extracted"),
    ("whole circuit at gain step 2 (dBm)", "two_tone", "{corner}_step2", "iip3_dbm",
     "two_tone, extracted"),
    ("transconductor supply current (mA)", "gm_inverter_ac", "{corner}", "idd_gm_ma",
     "gm_inverter_ac, extracted"),
    ("transconductor output common mode (V)", "gm_inverter_ac", "{corner}", "vout_dc_v",
     "gm_inverter_ac, extracted"),
    ("NMOS V_DS (V)", "gm_inverter_ac", "{corner}", "vdsn_v", "gm_inverter_ac, extracted"),
    ("NMOS V_GS (V)", "gm_inverter_ac", "{corner}", "vgsn_v", "gm_inverter_ac, extracted"),
    ("PMOS V_SG (V)", "gm_inverter_ac", "{corner}", "vsgp_v", "gm_inverter_ac, extracted"),
]

TERMS = {"iip3_gm_dbm": "the transconductor's", "iip3_tia_dbm": "the TIA's",
         "iip3_quad_dbm": "the quad's"}


def intercept(results, lines):
    """The lowest in-band intercept, its block terms and the supply's part in it."""
    low, high = "fast_hot_1v35", "fast_hot"
    value = lambda bench, corner, name: figure(results, f"single/{bench}/{corner}", name)

    whole = {job: result["figures"]["iip3_dbm"] for job, result in results.items()
             if job.startswith("single/two_tone/") and isinstance(result["figures"].get("iip3_dbm"), float)}
    model_low = value("model", low, "iip3_transistors_dbm")
    model_high = value("model", high, "iip3_transistors_dbm")
    terms = {name: value("model", low, name) for name in TERMS}
    terms_high = {name: value("model", high, name) for name in TERMS}

    text = []
    if whole:
        worst = min(whole, key=whole.get)
        corner_step = worst.split("/")[-1]
        text.append(f"The lowest whole-circuit in-band IIP3 of these runs is {whole[worst]:.2f} dBm "
                    f"(two_tone at {corner_step.replace('_step', ', gain step ')}, every block "
                    f"extracted), against the specification's -10 dBm.")
    if model_low is not None and model_high is not None:
        text.append(f"The model's whole-circuit two-tone run, on the same extracted circuit, gives "
                    f"{model_low:.2f} dBm at {low} and {model_high:.2f} dBm at {high}, so lowering "
                    f"the supply from 1.65 V to 1.35 V at ff and 70 C costs "
                    f"{model_high - model_low:.1f} dB.")
    if all(term is not None for term in terms.values()):
        lowest = min(terms, key=terms.get)
        text.append(f"Of the model's block terms at {low}, {TERMS[lowest]} own intercept is the "
                    f"lowest at {terms[lowest]:.2f} dBm, against "
                    + " and ".join(f"{TERMS[name]} {terms[name]:.2f} dBm"
                                   for name in TERMS if name != lowest) + ".")
        if all(term is not None for term in terms_high.values()):
            moves = {name: terms_high[name] - terms[name] for name in TERMS}
            text.append("From 1.65 V to 1.35 V the terms fall by "
                        + ", ".join(f"{moves[name]:.1f} dB ({TERMS[name][4:-2]})" for name in TERMS)
                        + ".")
    vout = value("gm_inverter_ac", low, "vout_dc_v"), value("gm_inverter_ac", high, "vout_dc_v")
    current = value("gm_inverter_ac", low, "idd_gm_ma"), value("gm_inverter_ac", high, "idd_gm_ma")
    vds = value("gm_inverter_ac", low, "vdsn_v"), value("gm_inverter_ac", high, "vdsn_v")
    if None not in vout + current + vds:
        text.append(
            f"The transconductor's PMOS gates are fed from its outputs, so its output common "
            f"mode sits one V_SG under the supply and falls with it, {vout[0]:.3f} V at 1.35 V "
            f"against {vout[1]:.3f} V at 1.65 V, while the constant-gm reference holds its "
            f"current ({current[0]:.2f} and {current[1]:.2f} mA). The NMOS, which carries most "
            f"of the gm, then has {vds[0]:.3f} V across it instead of {vds[1]:.3f} V, and its "
            f"gm bends sooner with the output swing.")
    if not text:
        text.append("The runs that give the in-band IIP3 at fast_hot_1v35 did not finish, so it is "
                    "not given here.")

    title = "1. Lowest figure"
    lines += [title, "-" * len(title), ""]
    lines += wrap(" ".join(text)) + [""]
    body = []
    for label, bench, key, name, source in INTERCEPT_ROWS:
        cells = [number(value(bench, key.format(corner=corner), name)) for corner in (low, high)]
        if cells != ["--", "--"]:
            body.append([label] + cells + [source])
    if body:
        lines += wrap(f"The in-band IIP3 at {low} and at {high} and the transconductor's "
                      "operating point are given below, at the top gain step unless a row "
                      "says otherwise.") + [""]
        lines += grid(["figure", low, high, "source"], body) + [""]


def wrap(text, width=88):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def write(path, jobs, results, command, absent, wall):
    today = datetime.date.today().isoformat()
    cpu = sum(result["cpu_s"] for result in results.values())
    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst    Benches at the crossings of the ranges",
        ".. " + "=" * 78,
        ".. Generated by tb/crossings.py (make crossings). Do not edit.",
        "",
        "Crossings of the ranges",
        "=======================",
        "",
    ]
    lines += wrap(
        "The downconverter's benches were run at the four crossings of the supply, temperature "
        "and passive ranges below, which the sign-off corners leave out. Every drawn block is "
        "simulated from its extracted layout (capacitance only), except in tia_op and "
        "tia_cm1_loop, which run on the schematic. No mismatch sample was drawn.")
    lines += ["", "The crossing corners are listed below.", ""]
    lines += grid(["corner", "process, supply, temperature, passives"],
                  [[corner, CORNER_TEXT[corner]] for corner in CORNERS])
    lines += [""]
    lines += wrap(
        f"This file was generated on {today} by ``{command}`` (``make crossings``), which ran "
        f"every bench through ``signoff sim`` on tb/crossings.toml at commit {source_commit()}, "
        f"the last commit that changed the cells, layouts, benches or model. The runs took "
        f"{wall / 60:.0f} minutes of wall time and {cpu / 60:.0f} CPU-minutes at "
        f"{command.split('--jobs ')[1].split()[0] if '--jobs ' in command else 'three'} jobs.")
    lines += [""]
    lines += wrap(
        "The TIA's own benches, tia_loop and tia_cm_step ran at gain steps 0, 1 and 2 at every "
        "crossing. mixer_tran and two_tone ran at every step at "
        + " and ".join(WHOLE_LOWER_CORNERS) + ", the crossings at 1.35 V, and at the top step "
        "at the other two. The model ran at fast_hot_1v35 and, for comparison, at fast_hot ("
        + CORNER_TEXT["fast_hot"] + "), as did gm_inverter_ac. A row with no gain step of its "
        "own is stated at the top step and is listed only for the top step's runs. A figure "
        "shown as -- was not printed. A whole-circuit bench prints no gain, margin or intercept "
        "when its common modes leave the planned window.")
    lines += [""]

    intercept(results, lines)

    missed = misses(jobs, results)
    failed = [job for job in jobs if job.key not in results or results[job.key]["failure"]]
    title = "2. Rows missed at a crossing"
    lines += [title, "-" * len(title), ""]
    if missed:
        lines += ["The rows missed at a crossing are given below. None of them is mended in this "
                  "file.", ""]
        body = [[row["row"], job.bench.name, job.corner, "--" if job.step is None else str(job.step),
                 row["text"].split(":", 1)[-1].split(" at ")[0].strip()
                 + (" (row stated at other corners)" if row["scope"] == "corners" else "")]
                for job, row in missed]
        lines += grid(["row", "bench", "corner", "step", "figure"], body) + [""]
    else:
        lines += ["No row was missed at a crossing.", ""]
    if failed:
        lines += wrap(f"{len(failed)} runs failed or did not run, and are listed under their "
                      "benches.") + [""]
    for family, reason in absent.items():
        lines += wrap(reason) + [""]

    ordered = sorted({job.bench.name: job.bench for job in jobs}.values(),
                     key=lambda bench: DOCUMENT_ORDER.index(bench.name)
                     if bench.name in DOCUMENT_ORDER else len(DOCUMENT_ORDER))
    for index, bench in enumerate(ordered, 3):
        section(index, bench, [job for job in jobs if job.bench.name == bench.name], results, lines)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--resume", action="store_true",
                        help="keep the runs of the same command that a stopped run finished")
    parser.add_argument("--write-only", action="store_true",
                        help="start no run and write the document from the finished ones")
    parser.add_argument("--only", nargs="*", help="run these benches alone and write no document")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()

    jobs, specs, absent = [], {}, {}
    for family, (config, included, benches) in CONFIGS.items():
        if not (ROOT / config).is_file() or not (ROOT / included).is_file():
            absent[family] = (f"The {'I/Q pair' if family == 'iq' else 'single path'} did not run, "
                              f"because {included} is not on this branch.")
            continue
        specs.update({spec["name"]: spec for spec in read_config(config)["spec"]})
        jobs += jobs_of(family, config, benches)
    if args.only:
        jobs = [job for job in jobs if job.bench.name in args.only]

    records = run_jobs(jobs, out, args.jobs, args.resume, not args.write_only)
    results = {job.key: read_result(job, out, records[job.key], specs)
               for job in jobs if job.key in records}
    wall = (max((record["end"] for record in records.values()), default=0)
            - min((record["start"] for record in records.values()), default=0))

    if not args.only:
        command = " ".join(["python3", "tb/crossings.py"] + (argv if argv is not None else sys.argv[1:]))
        write(args.doc, jobs, results, command, absent, wall)

    missed = misses(jobs, results)
    failed = [job for job in jobs if job.key not in results or results[job.key]["failure"]]
    for job, row in missed:
        print(f"missed: {row['row']} at {job.key}: {row['text']}")
    for job in failed:
        print(f"failed: {job.key}: {results[job.key]['failure'] if job.key in results else 'not run'}")
    return 1 if missed or failed or absent else 0


if __name__ == "__main__":
    sys.exit(main())
