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
    "slow_cold":        "ss, 1.35 V, 0 C, res and cap high",
    "tt":               "tt, 1.5 V, 27 C",
}
STEPS = (0, 1, 2)

# the I/Q pair's LO benches also run at the sign-off corners, to tell a miss
# at a crossing from one at every corner
SIGNOFF_CORNERS = ("tt", "slow_cold", "fast_hot")

# two_tone takes about 26 CPU-minutes a run, so it runs at the top step and at
# two crossings alone. The model's block runs give every step's intercept at
# every crossing, and its own whole-circuit two-tone run (600 ns at 10 ps)
# stands in for two_tone (1.2 us at 5 ps) elsewhere.
TWO_TONE_CORNERS = ("slow_cold_1v65", "fast_hot_1v35")


@dataclass
class Bench:
    name: str
    steps: tuple = (None,)
    corners: tuple = tuple(CORNERS)
    schematic: bool = False
    figures: tuple = ()
    weight: int = 1
    cost: float = 1.0
    command_paths: tuple = ()


# ==============================================================================
# Benches
# ==============================================================================

# cost is a rough CPU time in minutes, used only to start the long runs first
SINGLE = [
    Bench("model", corners=(*CORNERS, "fast_hot"), weight=2, cost=45, command_paths=("model/characterise.py", "model/mixer.py"),
          figures=("iip3_dbm", "iip3_gm_dbm", "iip3_tia_dbm", "iip3_quad_dbm",
                   "iip3_transistors_dbm", "gain_db", "gain_transistors_db",
                   "iip3_step1_dbm", "iip3_step2_dbm", "iip3_oob_dbm", "iip3_oob_gm_dbm",
                   "iip3_oob_tia_dbm", "vcm_if", "vcm_vg")),
    Bench("two_tone", steps=(0,), corners=TWO_TONE_CORNERS, cost=26),
    Bench("mixer_tran", steps=STEPS, cost=9),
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
    Bench("quad_ron", corners=(*CORNERS, "fast_hot"), cost=0.1),
    Bench("lo_driver_tran", corners=(*CORNERS, "fast_hot"), cost=0.3),
]

# the I/Q pair's shortest benches, at the top gain step
IQ = [
    Bench("tia_iq_loop", steps=STEPS, cost=1.5),
    Bench("tia_iq_latch", steps=(0,), cost=0.5),
    Bench("lo_quadrature", corners=(*CORNERS, *SIGNOFF_CORNERS), cost=0.5),
    Bench("lo_quadrature_div", corners=(*CORNERS, *SIGNOFF_CORNERS), cost=0.5),
]

FAMILY_TEXT = {"single": "single path", "iq": "I/Q pair"}

CONFIGS = {
    "single": ("tb/crossings.toml", "signoff/mixer.toml", SINGLE),
    "iq":     ("tb/crossings_iq.toml", "signoff/mixer_iq.toml", IQ),
}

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
    merged = {"spec": [], "bench": [], "corner": [], "cell": []}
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
    (folder / "pid").write_text(str(process.pid))
    (folder / "source").write_text(source_commit())
    return process, log, time.time()


def cpu_seconds(pid):
    """CPU time of a live process and of the children it has waited for."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return sum(int(field) for field in fields[11:15]) / os.sysconf("SC_CLK_TCK")


def orphan(job, out):
    """A run that a stopped crossings.py left going, adopted by its pid file."""
    path = out / job.key / "pid"
    if not path.is_file() or (out / job.key / "status.json").is_file():
        return None
    pid = int(path.read_text())
    try:
        arguments = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
    except OSError:
        return None
    if str(out / job.key / "sim").encode() not in arguments:
        return None
    start = path.stat().st_mtime
    return {"pid": pid, "start": start, "cpu_s": cpu_seconds(pid) or 0.0}


def finish(job, out, returncode, start, cpu, adopted=False):
    end = time.time()
    marker = out / job.key / "source"
    source = marker.read_text().strip() if marker.is_file() else source_commit()
    record = {"command": job.command(out), "returncode": returncode, "source": source,
              "start": round(start, 1), "end": round(end, 1), "wall_s": round(end - start, 1),
              "cpu_s": round(cpu, 1)}
    if adopted:
        record["adopted"] = True
    (out / job.key / "status.json").write_text(json.dumps(record, indent=1))
    (out / job.key / "pid").unlink(missing_ok=True)
    print(f"{job.key}: exited {returncode} after {record['wall_s']:.0f} s", flush=True)
    return record


def run_jobs(jobs, out, slots, resume, start_new=True):
    """Runs every job within the slots and returns their records.

    The costliest go first, but one slot is kept for the short benches while
    any is waiting, so a run cut short still covers every block.
    """
    records, pending, adopted = {}, [], {}
    for job in jobs:
        status = out / job.key / "status.json"
        if (resume or not start_new) and status.is_file():
            record = json.loads(status.read_text())
            if record.get("command") == job.command(out):
                records[job.key] = record
                print(f"{job.key}: kept ({record['returncode']})", flush=True)
                continue
        if resume and start_new and (entry := orphan(job, out)):
            adopted[job.key] = (job, entry)
            print(f"{job.key}: adopted pid {entry['pid']}", flush=True)
            continue
        if start_new:
            pending.append(job)
    pending.sort(key=lambda job: (-job.bench.weight, -job.bench.cost))

    cpus = sorted(os.sched_getaffinity(0))[-slots:]
    running = {}
    long_cost = 5
    while pending or running or adopted:
        busy = [job for job, *_ in running.values()] + [job for job, _ in adopted.values()]
        free = slots - sum(job.bench.weight for job in busy)
        short_waiting = any(job.bench.cost < long_cost for job in pending)
        long_busy = sum(job.bench.weight for job in busy if job.bench.cost >= long_cost)
        # A job of several slots waits for the short runs to end rather than
        # be passed over by every single-slot run.
        heavy = next((job for job in pending if job.bench.weight > 1), None)
        short_busy = sum(job.bench.weight for job in busy if job.bench.cost < long_cost)
        if heavy is not None and free < heavy.bench.weight <= free + short_busy:
            candidates = [heavy]
        else:
            candidates = pending
        ready = next((job for job in candidates if job.bench.weight <= free
                      and (job.bench.weight > 1 or job.bench.cost < long_cost or not short_waiting
                           or long_busy + job.bench.weight <= slots - 1)), None)
        if ready is not None:
            pending.remove(ready)
            process, log, start = launch(ready, out, cpus)
            running[process.pid] = (ready, process, log, start)
            print(f"{ready.key}: started", flush=True)
            continue

        try:
            pid, status, usage = os.wait4(-1, os.WNOHANG if adopted else 0)
        except ChildProcessError:
            pid = 0
        if pid in running:
            job, process, log, start = running.pop(pid)
            log.close()
            records[job.key] = finish(job, out, os.waitstatus_to_exitcode(status), start,
                                      usage.ru_utime + usage.ru_stime)
            continue

        # An adopted run's exit status is lost with its parent, so it is read
        # from the log's closing line, and its CPU time from the last sample.
        for key, (job, entry) in list(adopted.items()):
            cpu = cpu_seconds(entry["pid"])
            if cpu is not None:
                entry["cpu_s"] = cpu
                continue
            text = (out / job.key / "signoff.log").read_text(errors="replace")
            returncode = 0 if "Not a sign-off." in text else 1
            records[key] = finish(job, out, returncode, entry["start"], entry["cpu_s"], adopted=True)
            del adopted[key]
        if adopted:
            time.sleep(5)
    return records


# ==============================================================================
# Results
# ==============================================================================

SUMMARY = re.compile(r"^(\w+) (\w+)(?: gain_step=([\d.]+))?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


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
    figures, rows, failure, missed_any, schematic_of = {}, [], None, False, ""
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == job.bench.name and match.group(2) == job.corner:
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                if value:
                    value = re.sub(r" and \d+ more$", "", value.strip())
                    figures.setdefault(name.strip(), parse_value(value))
        if line.startswith("Not a sign-off. Schematic of "):
            schematic_of = line.split("Schematic of ", 1)[1].split(";")[0].strip()
        match = ROW.match(line)
        if match:
            missed_any = missed_any or not match.group(2).startswith("met")
            spec = specs.get(match.group(1), {})
            stated, scope = applies(spec, job.corner, job.step)
            if stated:
                met = match.group(2).startswith("met")
                rows.append({"row": match.group(1), "text": match.group(2), "met": met,
                             "scope": scope})
    # The summary line stops after some figures, and the logs hold the rest
    for folder in sorted((out / job.key / "sim" / "spec" / job.bench.name).glob("*/")):
        for log in ("command.log", "run.log", "post.log"):
            if (folder / log).is_file():
                for line in (folder / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match and match.group(1) not in figures:
                        figures[match.group(1)] = float(match.group(2))

    # signoff sim also exits 1 when a row is missed, which is no failure of the run
    if record["returncode"] != 0 and not (figures and missed_any and record["returncode"] == 1):
        tail = [line for line in text.splitlines()[1:] if line.strip()][-3:]
        failure = f"signoff sim exited {record['returncode']}: " + " / ".join(tail)[-400:]
    elif not figures:
        failure = "no figure printed"
    return {"figures": figures, "rows": rows, "failure": failure, "source": "unknown",
            "schematic_of": schematic_of, **record}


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


def bench_table(bench, columns, results, steps=True):
    """Figures of one bench, a column for each corner and gain step it ran at."""
    names = list(bench.figures)
    if not names:
        for column in columns:
            for name in results.get(column, {}).get("figures", {}):
                if name not in names:
                    names.append(name)
    header = ["figure"] + [column_name(*column) if steps else column[0] for column in columns]
    body = [[name] + [number(results.get(column, {}).get("figures", {}).get(name))
                      for column in columns] for name in names]
    return grid(header, body)


def section(number_, bench, jobs, results, lines):
    title = f"{number_}. {bench.name}"
    lines += [title, "-" * len(title), ""]
    if bench.command_paths:
        head = source_commit()
        for commit in sorted({results[job.key].get("source", "unknown") for job in jobs
                              if job.key in results} - {head, "unknown"}):
            files = changed(commit, head, list(bench.command_paths))
            if files:
                lines += wrap(f"These runs were made at commit {commit}. Since then "
                              + listed(files) + (" have" if len(files) > 1 else " has")
                              + f" changed (commit {head}), so its figures are those of "
                              f"{commit}.") + [""]
    columns = [(job.corner, job.step) for job in jobs]
    by_column = {(job.corner, job.step): results[job.key] for job in jobs if job.key in results}
    stepped = any(step not in (None, 0) for _, step in columns)
    where = "at each crossing and gain step" if stepped else "at each crossing"
    undrawn = sorted({result["schematic_of"] for result in by_column.values()} - {""})
    if bench.schematic:
        source = "on the schematic, because the bench " + SCHEMATIC_REASON[bench.name]
    elif undrawn:
        source = (f"with the drawn blocks extracted and {' and '.join(undrawn)} on the "
                  "schematic, as they are not drawn")
    else:
        source = "with every drawn block extracted"
    if any(by_column.get(column, {}).get("figures") for column in columns) and stepped:
        lines += wrap(f"The figures of {bench.name} {where} are given below, {source}, a table "
                      "for each step.")
        for step in dict.fromkeys(step for _, step in columns):
            part = [column for column in columns if column[1] == step]
            lines += ["", f"The figures at gain step {step}{', the top step,' if step == 0 else ''} "
                          "are given below.", ""]
            lines += bench_table(bench, part, by_column, steps=False)
    elif any(by_column.get(column, {}).get("figures") for column in columns):
        lines += wrap(f"The figures of {bench.name} {where} are given below, {source}.") + [""]
        lines += bench_table(bench, columns, by_column, steps=False)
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


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def changed(older, newer, paths):
    """Files among paths that differ between two commits."""
    result = subprocess.run(["git", "diff", "--name-only", older, newer, "--"] + paths, cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.split() if result.returncode == 0 else ["(git diff failed)"]


def inputs(config):
    """Files that a configuration's benches read, as pathspecs."""
    data = read_config(config)
    paths = [cell["schematic"] for cell in data["cell"] if "schematic" in cell]
    paths += [bench["deck"] for bench in data["bench"] if "deck" in bench]
    top = "cells/mixer_iq.spice" if "iq" in config else "cells/mixer.spice"
    return paths + [top, "layout", "tb/measure.py", "tb/loop_break.py"]


def commit_time(commit):
    result = subprocess.run(["git", "log", "-1", "--format=%ct", commit], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip()


def source_commit():
    """Last commit that changed what the runs simulate."""
    paths = ["cells", "layout", "model", "signoff", "tb/*.sp", "tb/measure.py", "tb/loop_break.py"]
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--"] + paths, cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


INTERCEPT_ROWS = [
    ("whole circuit, two_tone bench (dBm)", "two_tone", "{corner}_step0", "iip3_dbm",
     "two_tone, extracted"),
    ("whole circuit, the model's two-tone run (dBm)", "model", "{corner}", "iip3_transistors_dbm",
     "model bench, extracted"),
    ("model, terms combined (dBm)", "model", "{corner}", "iip3_dbm", "model"),
    ("transconductor into a held quad (dBm)", "model", "{corner}", "iip3_gm_dbm",
     "model, block run"),
    ("TIA term (dBm)", "model", "{corner}", "iip3_tia_dbm", "model, block run"),
    ("quad term (dBm)", "model", "{corner}", "iip3_quad_dbm", "model, whole-circuit run"),
    ("transconductor output current in the whole circuit (dBm)", "split", "{corner}", "gm",
     "model bench's whole-circuit run, split by tb/crossings.py"),
    ("IF current in the whole circuit (dBm)", "split", "{corner}", "if",
     "model bench's whole-circuit run, split by tb/crossings.py"),
    ("model at gain step 1 (dBm)", "model", "{corner}", "iip3_step1_dbm", "model"),
    ("model at gain step 2 (dBm)", "model", "{corner}", "iip3_step2_dbm", "model"),
    ("whole circuit at gain step 1 (dBm)", "two_tone", "{corner}_step1", "iip3_dbm",
     "two_tone, extracted"),
    ("whole circuit at gain step 2 (dBm)", "two_tone", "{corner}_step2", "iip3_dbm",
     "two_tone, extracted"),
    ("TIA input common mode vg_x (V)", "model", "{corner}", "vcm_vg", "model bench, extracted"),
    ("switch R_on (ohm)", "quad_ron", "{corner}", "ron_ohm", "quad_ron, extracted"),
    ("LO gap, both switches off (ps)", "lo_driver_tran", "{corner}", "gap_ps",
     "lo_driver_tran, extracted"),
    ("transconductor supply current (mA)", "gm_inverter_ac", "{corner}", "idd_gm_ma",
     "gm_inverter_ac, extracted"),
    ("transconductor output common mode, NMOS V_DS (V)", "gm_inverter_ac", "{corner}", "vdsn_v", "gm_inverter_ac, extracted"),
    ("NMOS V_GS (V)", "gm_inverter_ac", "{corner}", "vgsn_v", "gm_inverter_ac, extracted"),
    ("PMOS V_SG (V)", "gm_inverter_ac", "{corner}", "vsgp_v", "gm_inverter_ac, extracted"),
]


def split_whole(out, corner):
    """The model's whole-circuit run split at the quad's input, worse product.

    The transconductor's output current there carries its products as loaded
    by the running quad and TIA, which its own block run into a held quad
    does not see. The quad's share is the IF current's products less those,
    as the model takes it.
    """
    folder = out / "single" / "model" / corner / "sim" / "spec" / "model" / corner
    if not (folder / "whole_two_tone" / "tran.txt").is_file():
        return {}
    sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tb")]
    import characterise
    import measure
    import mixer
    try:
        stimulus = characterise.parse_figures((folder / "whole_two_tone" / "run.log").read_text())
        rf = characterise.parse_figures((folder / "rf_path" / "run.log").read_text())
        divider = abs(complex(rf["divider_re"], rf["divider_im"]))
        table = measure.read_table(folder / "whole_two_tone" / "tran.txt")
        time = measure.vector(table, "time")
        f_lo, f_a, f_b = stimulus["f_lo"], stimulus["f_rf1"], stimulus["f_rf2"]
        start, stop = stimulus["t_start"], stimulus["t_stop"]
        amplitude = characterise.tone_amplitude(time, measure.vector(table, "pin"), f_a, f_b,
                                                start, stop)
        i_rf, i_if = measure.vector(table, "i_rf"), measure.vector(table, "i_if")
        ratios = {"gm": 0.0, "quad": 0.0, "if": 0.0}
        for tone, other in ((f_a, f_b), (f_b, f_a)):
            product = 2 * tone - other
            r_rf = characterise.tone_ratio(time, i_rf, tone, product, start, stop)
            r_if = characterise.tone_ratio(time, i_if, tone - f_lo, product - f_lo, start, stop)
            for name, ratio in (("gm", r_rf), ("quad", r_if - r_rf), ("if", r_if)):
                ratios[name] = max(ratios[name], abs(ratio))
        return {name: mixer.available_dbm(mixer.iip3_amplitude(amplitude, ratio) / divider)
                for name, ratio in ratios.items()}
    except (KeyError, ValueError, measure.MeasureError):
        return {}


def intercept(results, out, lines):
    """The lowest in-band intercept, its block terms and the supply's part in it."""
    low, high, other = "fast_hot_1v35", "fast_hot", "slow_cold_rc_low"
    splits = {corner: split_whole(out, corner) for corner in (low, high, other)}

    def value(bench, corner, name):
        if bench == "split":
            return splits.get(corner, {}).get(name)
        return figure(results, f"single/{bench}/{corner}", name)

    def pair(bench, name):
        values = value(bench, low, name), value(bench, high, name)
        return values if None not in values else None

    whole = {}
    for job, result in results.items():
        _, bench, column = job.split("/")
        name = {"two_tone": "iip3_dbm", "model": "iip3_transistors_dbm"}.get(bench)
        corner = column.split("_step")[0]
        if name and corner in CORNERS and isinstance(result["figures"].get(name), float):
            whole[bench, corner] = result["figures"][name]
    text = []
    if whole:
        bench, corner = min(whole, key=whole.get)
        source = "two_tone" if bench == "two_tone" else "the model bench's whole-circuit run"
        text.append(f"The lowest in-band IIP3 of the whole circuit at the crossings is "
                    f"{whole[bench, corner]:.2f} dBm, at {corner} and the top gain step from "
                    f"{source}, every block extracted, against the specification's -10 dBm.")
        if bench == "model" and ("two_tone", corner) in whole:
            text.append(f"The two_tone bench, with its longer window and finer step, gives "
                        f"{whole['two_tone', corner]:.2f} dBm there.")
    model_whole = pair("model", "iip3_transistors_dbm")
    if model_whole:
        text.append(f"At {high}, the same process, temperature and passives at 1.65 V, the model "
                    f"bench's whole-circuit run gives {model_whole[1]:.2f} dBm against "
                    f"{model_whole[0]:.2f} dBm at {low}, so the lower supply alone costs "
                    f"{model_whole[1] - model_whole[0]:.1f} dB.")
    paragraphs = [text]
    text = []
    terms = {"the transconductor into a held quad": pair("model", "iip3_gm_dbm"),
             "the TIA's own term": pair("model", "iip3_tia_dbm"),
             "the quad's share": pair("model", "iip3_quad_dbm"),
             "the transconductor's output current in the whole circuit": pair("split", "gm")}
    if all(terms.values()):
        named = sorted(terms, key=lambda name: terms[name][0])
        text.append(f"Of the terms at {low} the lowest is {named[0]} at "
                    f"{terms[named[0]][0]:.2f} dBm, followed by "
                    + ", ".join(f"{name} at {terms[name][0]:.2f} dBm" for name in named[1:-1])
                    + f" and {named[-1]} at {terms[named[-1]][0]:.2f} dBm.")
    paragraphs.append(text)
    text = []

    current, output = value("split", low, "if"), value("model", low, "iip3_transistors_dbm")
    if all(terms.values()) and current is not None and output is not None:
        held, loaded, share = (terms[name] for name in (
            "the transconductor into a held quad",
            "the transconductor's output current in the whole circuit", "the quad's share"))
        text.append(f"The current that the quad delivers to the TIA already carries the products "
                    f"of a {current:.2f} dBm intercept in the whole-circuit run, against "
                    f"{output:.2f} dBm at the output, so the loss lies ahead of the TIA. The "
                    f"transconductor's output current is read at the quad's input in that run, "
                    f"and the quad's share is what the IF current adds to its products, as the "
                    f"model takes it. Into a held quad the transconductor falls only "
                    f"{held[1] - held[0]:.1f} dB from 1.65 V to 1.35 V, while in the running "
                    f"circuit its output current falls {loaded[1] - loaded[0]:.1f} dB and the "
                    f"quad's share {share[1] - share[0]:.1f} dB. Its block run holds the quad in "
                    f"one state with the far side at a fixed 0.30 V, so what moves is the "
                    f"transconductor's output node as the running quad and TIA load it.")
    paragraphs.append(text)
    text = []

    ron = [value("quad_ron", corner, "ron_ohm") for corner in (low, other)]
    gap = [value("lo_driver_tran", corner, "gap_ps") for corner in (low, other)]
    other_share, other_whole = value("model", other, "iip3_quad_dbm"), value("model", other, "iip3_transistors_dbm")
    vg, tia = value("model", low, "vcm_vg"), value("model", low, "iip3_tia_dbm")
    crossing = lambda name: [value("model", corner, name) for corner in CORNERS]
    lowest = lambda name, level: None not in crossing(name) and level == min(crossing(name))
    if None not in ron + gap + [other_share, other_whole, vg, tia] and lowest("vcm_vg", vg) \
            and lowest("iip3_tia_dbm", tia) and ron[1] > ron[0] and gap[1] > gap[0]:
        text.append(f"The supply alone does not set it. At {other}, also at 1.35 V with low "
                    f"passives, the switches' R_on ({ron[1]:.1f} ohm) and the LO's gap "
                    f"({gap[1]:.1f} ps) exceed those at {low} ({ron[0]:.1f} ohm, {gap[0]:.1f} ps), "
                    f"yet the quad's share is {other_share:.2f} dBm and the whole circuit "
                    f"{other_whole:.2f} dBm. The low intercept belongs to the fast, hot devices "
                    f"at the bottom of the supply, where the TIA's input common mode also sits "
                    f"lowest ({vg:.3f} V against the planned 0.30 V) and the TIA's own term is "
                    f"lowest of the crossings ({tia:.2f} dBm).")
    steps = [value("two_tone", f"{low}_step{step}", "iip3_dbm") for step in (1, 2)]
    model_steps = [value("model", low, f"iip3_step{step}_dbm") for step in (1, 2)]
    if None not in model_steps:
        sentence = (f"At the lower gain steps the model gives {model_steps[0]:.2f} and "
                    f"{model_steps[1]:.2f} dBm at {low}")
        if None not in steps:
            sentence += f", and two_tone {steps[0]:.2f} and {steps[1]:.2f} dBm"
        top = value("model", low, "iip3_dbm")
        if top is not None and min(model_steps) > top:
            sentence += f", above the top step's {top:.2f} dBm from the same terms"
        text.append(sentence + ".")
    paragraphs.append(text)
    paragraphs = [paragraph for paragraph in paragraphs if paragraph]
    if not paragraphs:
        paragraphs = [[f"The runs that give the in-band IIP3 at {low} did not finish, so it is "
                       "not given here."]]

    title = "1. Lowest figure"
    lines += [title, "-" * len(title), ""]
    for paragraph in paragraphs:
        lines += wrap(" ".join(paragraph)) + [""]
    body = []
    for label, bench, key, name, source in INTERCEPT_ROWS:
        cells = [number(value(bench, key.format(corner=corner), name))
                 for corner in (low, high, other)]
        if set(cells) != {"--"}:
            body.append([label] + cells + [source])
    if body:
        lines += wrap(f"The in-band IIP3 at {low}, at {high} and at {other}, its terms and the "
                      "operating points behind them are given below, at the top gain step "
                      "unless a row says otherwise.") + [""]
        lines += grid(["figure", low, high, other, "source"], body) + [""]


def wrap(text, width=88):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def write(path, jobs, results, command, absent, wall, out):
    today = datetime.date.today().isoformat()
    cpu = sum(result["cpu_s"] for result in results.values())
    sources = {}
    for key, result in results.items():
        sources.setdefault(key.split("/")[0], set()).add(result.get("source", "unknown"))
    moved = ""
    for family, commits in sources.items():
        if len(commits) == 2 and "unknown" not in commits:
            older, newer = sorted(commits, key=commit_time)
            files = changed(older, newer, inputs(CONFIGS[family][0]))
            moved += (f" Of the files that the {FAMILY_TEXT[family]}'s benches read, "
                      + (f"only {listed(files)} " + ("differ" if len(files) > 1 else "differs")
                         if files else "none differs")
                      + f" between {older} and {newer}.")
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
        "tia_cm1_loop, which run on the schematic. The I/Q pair's own cells (quad_iq, "
        "lo_quadrature and tia_iq) are not drawn and run on the schematic. No mismatch sample "
        "was drawn.")
    lines += ["", "The crossing corners are listed below.", ""]
    lines += grid(["corner", "process, supply, temperature, passives"],
                  [[corner, CORNER_TEXT[corner]] for corner in CORNERS])
    lines += [""]
    lines += wrap(
        f"This file was generated on {today} by ``{command}`` (``make crossings``), which ran "
        "every bench through ``signoff sim``, on tb/crossings.toml for the single path and on "
        "tb/crossings_iq.toml for the I/Q pair. "
        + " ".join(f"The {FAMILY_TEXT[family]}'s runs were made at "
                   + ("commits " if len(commits) > 1 else "commit ")
                   + " and ".join(sorted(commits, key=commit_time)) + "."
                   for family, commits in sources.items())
        + " A run's commit is the last one that changed the cells, layouts, benches or model "
        "when it ran." + moved + f" The runs took {wall / 60:.0f} minutes of wall time and {cpu / 60:.0f} "
        "CPU-minutes, with at most "
        f"{command.split('--jobs ')[1].split()[0] if '--jobs ' in command else 'three'} "
        "runs at a time.")
    lines += [""]
    lines += wrap(
        "The TIA's own benches, tia_loop and tia_cm_step ran at gain steps 0, 1 and 2 at every "
        "crossing, as did mixer_tran, and the other blocks' benches ran at the top step. two_tone "
        "takes about 26 CPU-minutes a run, so it ran at the top step at "
        + " and ".join(TWO_TONE_CORNERS) + ", and the model ran at every crossing. The "
        "model's block runs give the gain and intercept of every step, and its own "
        "whole-circuit two-tone run (600 ns at a 10 ps step, against two_tone's 1.2 us at 5 ps) "
        "gives the whole circuit's intercept at the top step. The model, gm_inverter_ac, "
        "quad_ron and lo_driver_tran also ran at fast_hot (" + CORNER_TEXT["fast_hot"] + ") "
        "for comparison. Of the I/Q pair, tia_iq_loop ran at every step, tia_iq_latch at the "
        "top step, and lo_quadrature and lo_quadrature_div at the crossings and at the "
        "sign-off corners (tt, slow_cold and fast_hot). A row with no gain step of its "
        "own is stated at the top step and is listed only for the top step's runs. A figure "
        "shown as -- was not printed. A whole-circuit bench prints no gain, margin or intercept "
        "when its common modes leave the planned window.")
    lines += [""]

    intercept(results, Path(out), lines)

    missed = [(job, row) for job, row in misses(jobs, results) if job.corner in CORNERS]
    elsewhere = {}
    for job, row in misses(jobs, results):
        if job.corner in SIGNOFF_CORNERS:
            elsewhere.setdefault(row["row"], []).append(job.corner)
    failed = [job for job in jobs if job.key not in results or results[job.key]["failure"]]
    title = "2. Rows missed at a crossing"
    lines += [title, "-" * len(title), ""]
    if missed:
        lines += wrap("The rows missed at a crossing are given below. A row stated at other "
                      "corners is one that the specification gives at tt or at one corner "
                      "alone. None of them is mended here.") + [""]
        body = []
        for job, row in missed:
            verdict, _, rest = row["text"].partition(":")
            level = ("not measured" if verdict.startswith("not measured")
                     else rest.rsplit(f" at {job.corner}", 1)[0].strip())
            body.append([row["row"], job.bench.name, job.corner,
                         "--" if job.step is None else str(job.step),
                         level + (" (row stated at other corners)" if row["scope"] == "corners" else "")])
        lines += grid(["row", "bench", "corner", "step", "figure"], body) + [""]
        also = sorted({row["row"] for _, row in missed} & set(elsewhere))
        if also:
            lines += wrap("Of these, " + listed(also) + (" also miss" if len(also) > 1 else
                          " also misses") + " at the sign-off corners where the same bench ran ("
                          + "; ".join(f"{name} at {listed(elsewhere[name])}" for name in also)
                          + "), so the miss is not particular to the crossings.") + [""]
    else:
        lines += ["No row was missed at a crossing.", ""]
    if failed:
        lines += wrap(f"{len(failed)} runs failed or did not run, and are listed under their "
                      "benches.") + [""]
    else:
        lines += ["Every run ended and printed its figures.", ""]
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
        write(args.doc, jobs, results, command, absent, wall, out)

    missed = misses(jobs, results)
    failed = [job for job in jobs if job.key not in results or results[job.key]["failure"]]
    for job, row in missed:
        print(f"missed: {row['row']} at {job.key}: {row['text']}")
    for job in failed:
        print(f"failed: {job.key}: {results[job.key]['failure'] if job.key in results else 'not run'}")
    return 1 if missed or failed or absent else 0


if __name__ == "__main__":
    sys.exit(main())
