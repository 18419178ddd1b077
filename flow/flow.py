#!/usr/bin/env python3
"""Flow bench: gaurel_ctrl through the stock OpenROAD flow on sky130hd, with the routed design's figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "sky130hd"
DESIGN = "gaurel_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
MALLOC_CACHE = "glibc.malloc.tcache_count=16000"

SECTION = re.compile(r"^finish report_checks -path_delay (max|min) -corner (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
READ_SDC = re.compile(r"^read_sdc (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# Slack at each corner

def worst_slacks(text, name="corner report"):
    """{(corner, 'max'|'min'): worst slack in ns} from the per-corner report_checks sections."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = (match.group(2), match.group(1))
            if current in sections:
                raise FlowError(f"{name}: section {current} appears twice")
            sections[current] = {"slacks": [], "corners": [], "types": []}
            continue
        if current is None:
            continue
        section = sections[current]
        if "slack (" in line:
            slack = SLACK.match(line)
            if not slack:
                raise FlowError(f"{name}: unreadable slack line {line.strip()!r}")
            value = float(slack.group(1))
            if (slack.group(2) == "MET") != (value >= 0):
                raise FlowError(f"{name}: slack {value} marked {slack.group(2)}")
            section["slacks"].append(value)
        elif line.startswith("Corner:"):
            corner = PATH_CORNER.match(line)
            if not corner:
                raise FlowError(f"{name}: unreadable corner line {line.strip()!r}")
            section["corners"].append(corner.group(1))
        elif line.startswith("Path Type:"):
            kind = PATH_TYPE.match(line)
            if not kind:
                raise FlowError(f"{name}: unreadable path type {line.strip()!r}")
            section["types"].append(kind.group(1))

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            key = (corner, delay)
            if key not in sections:
                raise FlowError(f"{name}: no {delay} paths section for corner {corner}")
            section = sections[key]
            if not section["slacks"]:
                raise FlowError(f"{name}: no {delay} path at corner {corner}")
            if len(section["corners"]) != len(section["slacks"]) or len(section["types"]) != len(section["slacks"]):
                raise FlowError(f"{name}: {delay} paths at {corner} lack a corner, type or slack line")
            if set(section["corners"]) != {corner} or set(section["types"]) != {delay}:
                raise FlowError(f"{name}: the {delay} section for {corner} holds other paths")
            worst[key] = min(section["slacks"])
    return worst


# Derate that the final timing read

def timing_derate_pct(sdc_text, name="SDC"):
    """Least on-chip-variation derate in percent, early or late, over cell and net delays."""
    text = re.sub(r"\\\n", " ", sdc_text)
    factors = {}
    local = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if NUMBER.match(word)]
        unknown = flags - {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay",
                           "-cell_check"}
        sides = flags & {"-early", "-late"}
        if unknown or len(sides) != 1 or len(values) != 1:
            raise FlowError(f"{name}: unreadable derate {line.strip()!r}")
        side = sides.pop()[1:]
        factor = float(values[0])
        margin = round(100 * (1 - factor if side == "early" else factor - 1), 6)
        if "[" in line:
            local.append(margin)
            continue
        kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-clock", "-data"} or {"-clock", "-data"}
        edges = flags & {"-rise", "-fall"} or {"-rise", "-fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(side, kind, path, edge)] = margin

    margins = [factors.get((side, kind, path, edge), 0.0)
               for side in ("early", "late") for kind in ("-cell_delay", "-net_delay")
               for path in ("-clock", "-data") for edge in ("-rise", "-fall")]
    return min(margins + local)


def final_sdc(report_log, name="final report log"):
    """The SDC that the final report step read."""
    paths = [match.group(1) for match in map(READ_SDC.match, report_log.splitlines()) if match]
    if len(paths) != 1:
        raise FlowError(f"{name}: expected one read_sdc, found {len(paths)}")
    return Path(paths[0])


# Routing

def route_violations(route_log, name="route log"):
    """Detailed-route violations after the last pass plus antenna nets from the check after it."""
    last_route = last_antenna = None
    for number, line in enumerate(route_log.splitlines()):
        if "Number of violations" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise FlowError(f"{name}: unreadable line {line.strip()!r}")
            last_route = (number, int(match.group(1)))
        elif "ANT-0002" in line:
            match = ANTENNA_COUNT.match(line)
            if not match:
                raise FlowError(f"{name}: unreadable line {line.strip()!r}")
            last_antenna = (number, int(match.group(1)))
    if last_route is None:
        raise FlowError(f"{name}: no detailed-route violation count")
    if last_antenna is None or last_antenna[0] < last_route[0]:
        raise FlowError(f"{name}: no antenna check after the last routing pass")
    return last_route[1] + last_antenna[1]


# Run

def cores():
    result = subprocess.run(["nproc"], capture_output=True, text=True, check=True)
    return int(result.stdout)


def run_flow(folder):
    for sub in FLOW_FOLDERS:
        shutil.rmtree(folder / sub, ignore_errors=True)
    count = cores()
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(folder), NUM_CORES=str(count))

    # Pin access and routing spend about a third of their time in malloc and
    # free. A deep per-thread cache in glibc takes most of that back.
    env["GLIBC_TUNABLES"] = ":".join(filter(None, [os.environ.get("GLIBC_TUNABLES"), MALLOC_CACHE]))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={count}", "finish"]
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(read(log_path).splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit {result.returncode} (log {log_path}):\n{tail}")


def figures(folder):
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    slacks = worst_slacks(read(reports / "6_finish_corners.rpt"), "6_finish_corners.rpt")
    sdc = final_sdc(read(logs / "6_report.log"), "6_report.log")
    return {
        "setup_slack_slow_ns": slacks[("slow", "max")],
        "hold_slack_slow_ns": slacks[("slow", "min")],
        "setup_slack_fast_ns": slacks[("fast", "max")],
        "hold_slack_fast_ns": slacks[("fast", "min")],
        "derate_pct": timing_derate_pct(read(sdc), sdc.name),
        "route_violations": route_violations(read(logs / "5_2_route.log"), "5_2_route.log"),
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder)
        values = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
