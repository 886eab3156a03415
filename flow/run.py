# ============================================================================
# run.py  Calibration logic through the stock OpenROAD flow
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DESIGN = "sky130hd/calibration/base"
THREADS = 2


class FlowError(RuntimeError):
    """A flow step that failed or left no readable report."""


def run_flow(work):
    """The stock flow to the routed layout, then its KLayout DRC."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    log = work / "make.log"
    command = ["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "all", "drc"]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def read(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def slacks(work, corner):
    """Worst setup and hold slack with that corner's Liberty alone loaded, the
    endpoints that no constraint reaches and the electrical violations."""
    results = work / "results" / DESIGN
    reports = work / f"timing_{corner}"
    reports.mkdir(exist_ok=True)
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(CORNERS[corner]),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"),
                       TIMING_REPORTS=str(reports))
    for name in ("TIMING_LIBERTY", "TIMING_ODB", "TIMING_SPEF"):
        if not pathlib.Path(environment[name]).exists():
            raise FlowError(f"{environment[name]} is missing")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
                            env=environment, capture_output=True, text=True)
    (reports / "openroad.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"timing at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    figures = {}
    for key, kind in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing at {corner} printed no single worst {kind} slack")
        figures[key] = float(found[0])

    # check_setup prints 'There are N ...' for each gap it finds
    gaps = re.findall(r"There (?:are|is) (\d+) ", read(reports / "check_setup.rpt"))
    figures["constraint_gaps"] = sum(int(count) for count in gaps)
    figures["electrical_violations"] = read(reports / "electrical.rpt").count("(VIOLATED)")
    return figures


def violations(work):
    """Detailed routing markers, antenna violations and KLayout DRC markers."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # Detailed routing markers, one 'violation type' line each
    routing = sum(1 for line in read(reports / "5_route_drc.rpt").splitlines()
                  if line.strip().startswith("violation type"))

    # Antennas after the last repair
    route_log = read(logs / "5_2_route.log")
    nets = re.findall(r"Found (\d+) net violations", route_log)
    pins = re.findall(r"Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise FlowError("the routing log holds no antenna check")
    antenna = int(nets[-1]) + int(pins[-1])

    # KLayout deck on the final GDS
    count = read(reports / "6_drc_count.rpt").strip()
    if not count.isdigit():
        raise FlowError(f"the DRC count reads '{count}'")
    return routing, antenna, int(count)


def design_size(work):
    """Standard cells and core utilisation of the routed design."""
    log = read(work / "logs" / DESIGN / "5_2_route.log")
    found = re.findall(r"Design area (\d+) um\^2 (\d+)% utilization", log)
    if not found:
        raise FlowError("the routing log gives no design area")
    return int(found[-1][0]), int(found[-1][1])


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run_flow(work)
    minutes = (time.monotonic() - start) / 60

    corners = {corner: slacks(work, corner) for corner in CORNERS}
    routing, antenna, drc = violations(work)
    area, utilisation = design_size(work)

    for corner, figures in corners.items():
        print(f"* {corner} alone: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns,"
              f" {figures['constraint_gaps']} constraint gaps,"
              f" {figures['electrical_violations']} slew, capacitance or fanout violations")
    print(f"* routing markers {routing}, antenna violations {antenna}, KLayout DRC markers {drc}")
    print(f"* design area {area} um2 at {utilisation}% of the core")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.4f}")
    print(f"violations = {routing + antenna + drc}")
    print(f"constraint_gaps = {max(figures['constraint_gaps'] for figures in corners.values())}")
    print(f"electrical_violations = {max(figures['electrical_violations'] for figures in corners.values())}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
