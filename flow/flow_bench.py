#!/usr/bin/env python3
# ============================================================================
# flow_bench.py : slack and routing violations of the routed wakeseq
# ============================================================================
"""Time the routed sequencer at the slow and fast corners and count the
routing violations left in it."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

REPO = pathlib.Path(__file__).resolve().parents[1]
RESULTS = "build/flow/results/ihp-sg13g2/wakeseq/base"
SDC = "flow/wakeseq/wakeseq.sdc"
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.M)
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.[ \t]*$", re.M)
COUNT = re.compile(r"^(drc_markers|unrouted_nets) (\S+)[ \t]*$", re.M)
VIOLATION = re.compile(r"violation type: [^\n]+\n\tsrcs:[^\n]*\n\tbbox = [^\n]+ on Layer \S+\n")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise ReportError(f"{path} is not UTF-8 text") from error


def read_timing(text, source):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise ReportError(f"{source}: two worst {kind} slacks")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {kind} slack '{value}' is no number") from None
        if not math.isfinite(slacks[kind]):
            raise ReportError(f"{source}: worst {kind} slack is {value}, so nothing was timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{source}: no worst {kind} slack")

    annotation = dict((kind, int(count)) for count, kind in ANNOTATION.findall(text))
    if sorted(annotation) != ["partially unannotated", "unannotated"]:
        raise ReportError(f"{source}: no parasitic annotation report")
    if any(annotation.values()):
        raise ReportError(f"{source}: drivers without parasitics ({annotation})")
    return slacks["max"], slacks["min"]


def read_violations(log_text, report_text, source):
    """Violations left after routing: rule markers and open nets."""
    counts = {}
    for name, value in COUNT.findall(log_text):
        if name in counts or not value.isdigit():
            raise ReportError(f"{source}: bad or repeated line '{name} {value}'")
        counts[name] = int(value)
    for name in ("drc_markers", "unrouted_nets"):
        if name not in counts:
            raise ReportError(f"{source}: no {name} count")

    listed = len(VIOLATION.findall(report_text))
    if VIOLATION.sub("", report_text).strip():
        raise ReportError(f"{source}: unreadable lines in the rule check report")
    if listed != counts["drc_markers"]:
        raise ReportError(f"{source}: {counts['drc_markers']} markers but "
                          f"{listed} violations in the report")
    return counts["drc_markers"] + counts["unrouted_nets"]


def worst(per_corner):
    """Least setup and least hold slack over the corners."""
    if not per_corner:
        raise ReportError("no corner was timed")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold


# ----------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------
def run_openroad(script, environment, log):
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(REPO / "flow" / script)]
    try:
        with open(log, "w", encoding="utf-8") as handle:
            result = subprocess.run(command, env={**os.environ, **environment}, cwd=REPO,
                                    stdout=handle, stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise ReportError(f"cannot run openroad: {error.strerror}") from error
    if result.returncode != 0:
        raise ReportError(f"openroad {script} exited with {result.returncode}, see {log}")
    return read_text(log)


def measure(results, work):
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise ReportError(f"no routed design {odb}; run flow/flow.sh first")
    work.mkdir(parents=True, exist_ok=True)

    per_corner = {}
    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        text = run_openroad("flow_timing.tcl", {
            "FLOW_ODB": str(odb), "FLOW_SDC": str(REPO / SDC), "FLOW_CORNER": corner,
            "FLOW_SPEF": str(work / f"wakeseq_{corner}.spef")}, log)
        per_corner[corner] = read_timing(text, log)

    log = work / "drc.log"
    report = work / "drc.rpt"
    text = run_openroad("flow_drc.tcl", {"FLOW_ODB": str(odb), "FLOW_DRC_REPORT": str(report)}, log)
    violations = read_violations(text, read_text(report), log)
    return per_corner, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", default=str(REPO / RESULTS), help="flow results folder")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(REPO / "build/flow/bench")),
                        help="folder for the logs and parasitics")
    arguments = parser.parse_args(argv)

    try:
        per_corner, violations = measure(pathlib.Path(arguments.results), pathlib.Path(arguments.work))
        setup, hold = worst(per_corner)
    except ReportError as error:
        print(f"flow_bench: error: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
