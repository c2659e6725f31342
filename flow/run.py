#!/usr/bin/env python3
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 1800
STAGE_DIRS = ("logs", "objects", "reports", "results")

# ORFS HOOKS
# Written into the run folder, where config.mk finds them through WORK_HOME.
HOOKS = {
    "make_tracks.tcl": """\
# Metal1 to Metal5 on the cells' own grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
""",
    "fastroute.tcl": """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
""",
    # The tree builder names its buffers after the clock net in[0], and OpenSTA
    # then finds no instance named with brackets in the final SPEF, which leaves
    # the clock nets without parasitics. They are renamed before extraction.
    "rename_clock_buffers.tcl": """\
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string match {clk*\\[*} $name]} {
    $inst rename [string map {[ _ ] {}} $name]
  }
}
""",
    # Filler placed after detailed routing is never checked by the router.
    "place_fill.tcl": """\
filler_placement $::env(FILL_CELLS)
check_placement
""",
    "corner_slack.tcl": """\
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  puts $report "$corner [sta::worst_slack -max -scene $corner] [sta::worst_slack -min -scene $corner]"
}
close $report
""",
}


class FlowError(Exception):
    pass


# REPORT PARSING

def corner_slacks(text: str) -> dict:
    """Setup and hold slack (ns) of each corner in 6_corner_slack.rpt."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowError("corner slack report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"corner slack line not understood: {' '.join(fields)}")
        corner = fields[0]
        try:
            setup, hold = float(fields[1]), float(fields[2])
        except ValueError:
            raise FlowError(f"corner {corner} slack is not a number") from None
        # OpenSTA gives 1e30 where nothing is constrained.
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
            raise FlowError(f"corner {corner} has no constrained path")
        if corner in slacks:
            raise FlowError(f"corner {corner} is reported twice")
        slacks[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(slacks: dict) -> tuple:
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def route_violations(text: str) -> int:
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("detailed-route metrics hold no violation count") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"detailed-route violation count is {count!r}")
    return count


# FLOW RUN

def write_hooks(work: Path):
    for name, text in HOOKS.items():
        (work / name).write_text(text)


def run_flow(work: Path, log: Path):
    command = [
        "make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "finish",
    ]
    with log.open("w") as output:
        try:
            process = subprocess.Popen(command, cwd=work, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"make did not start: {error}") from None
        try:
            code = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow ran over {TIME_LIMIT_S} s, log in {log}") from None
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow stopped with exit code {code}, log in {log}")


def main() -> int:
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Every figure must come from this run, so earlier results are removed.
    for name in STAGE_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)
    write_hooks(work)

    start = time.monotonic()
    try:
        run_flow(work, work / "flow.log")
        stage = Path("ihp-sg13g2") / "melca_logic" / "base"
        slack_report = work / "reports" / stage / "6_corner_slack.rpt"
        route_metrics = work / "logs" / stage / "5_2_route.json"
        for path in (slack_report, route_metrics):
            if not path.is_file():
                raise FlowError(f"flow wrote no {path}")
        slacks = corner_slacks(slack_report.read_text())
        setup, hold = worst_slacks(slacks)
        violations = route_violations(route_metrics.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns",
              file=sys.stderr)
    print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
