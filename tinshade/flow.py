import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tinshade_ctrl"
PERIOD_NS = 10.0
THREADS = 2
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
# Crossed corners of the cell library, outside CI: the kit's nearest libraries to the
# specification's crossings (it has 100 C, not 125 C, and 1.65 or 1.76 V, not 1.62 or 1.98 V).
CROSSED = {
    "ss_100C_1v60": "sky130_fd_sc_hd__ss_100C_1v60.lib",  # slow and hot at the low supply
    "ss_n40C_1v76": "sky130_fd_sc_hd__ss_n40C_1v76.lib",  # slow and cold at a high supply
    "ff_100C_1v65": "sky130_fd_sc_hd__ff_100C_1v65.lib",  # fast and hot at the low supply
    "ff_n40C_1v65": "sky130_fd_sc_hd__ff_n40C_1v65.lib",  # fast and cold at the low supply
}
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# REPORTS

WORST = re.compile(r"^worst_(max|min) (-?\d+\.\d+) (\S+) (\S+)$", re.M)
WINDOW = re.compile(r"^intg_(rise|fall) (-?\d+\.\d+)$", re.M)
ELECTRICAL = re.compile(r"^electrical (\d+) (\d+) (\d+)$", re.M)
POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (unconstrained endpoints?|.*)\.$", re.M)


def read_timing(text):
    """Worst setup and hold slack (ns) with their paths, and the intg arrivals, of one corner."""
    worst = {side: (float(slack), start, end) for side, slack, start, end in WORST.findall(text)}
    if set(worst) != {"max", "min"} or len(WORST.findall(text)) != 2:
        raise FlowError("the timing report lacks its worst setup or hold line")
    arrivals = {edge: float(value) for edge, value in WINDOW.findall(text)}
    if set(arrivals) != {"rise", "fall"} or len(WINDOW.findall(text)) != 2:
        raise FlowError("the timing report lacks the arrivals of intg")
    electrical = ELECTRICAL.findall(text)
    if len(electrical) != 1:
        raise FlowError("the timing report lacks its slew, capacitance and fanout counts")
    problems = SETUP_WARNING.findall(text)
    if problems:
        raise FlowError("check_setup: " + ", ".join(f"{count} {what}" for count, what in problems))
    return {
        "setup": worst["max"],
        "hold": worst["min"],
        "slack_ns": min(worst["max"][0], worst["min"][0]),
        "window_ns": PERIOD_NS + arrivals["fall"] - arrivals["rise"],
        "electrical": sum(int(count) for count in electrical[0]),
    }


def read_power_uw(text):
    """Total power of report_power in uW."""
    totals = POWER.findall(text)
    if len(totals) != 1:
        raise FlowError(f"expected one total in the power report, found {len(totals)}")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError as error:
        raise FlowError(f"unreadable power total: {error}") from None
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError("the power total is not the sum of its parts")
    return total * 1e6


def read_route_violations(metrics):
    """Routing DRC errors and antenna violations left after detailed routing."""
    try:
        return sum(int(metrics[key]) for key in ROUTE_METRICS)
    except KeyError as error:
        raise FlowError(f"no {error} in the routing metrics") from None


def read_drc_count(text):
    """Violations in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("not a KLayout report database")
    return len(re.findall(r"<item>", text))


# RUNS

def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], stdout=stream,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{pathlib.Path(command[0]).name} failed, see {log}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return pathlib.Path(home)


def liberty(name):
    path = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
    if not path.exists():
        raise FlowError(f"no {path}")
    return path


def route(work, drc):
    """The stock flow of the conversion control in work, to the routed design and, if drc, the
    KLayout DRC; returns the results and reports folders."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    home = flow_home()
    tool("openroad")
    tool("klayout")

    # The stock DRC deck asks for four threads. A copy under the run's folder asks for two.
    deck = home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    local_deck = work / "sky130hd.lydrc"
    text = deck.read_text()
    if text.count("threads(4)") != 1:
        raise FlowError(f"{deck} no longer sets threads(4)")
    local_deck.write_text(text.replace("threads(4)", f"threads({THREADS})"))

    variables = [f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"TINSHADE_ROOT={ROOT}",
                 f"NUM_CORES={THREADS}", f"KLAYOUT_DRC_FILE={local_deck}"]
    run(["make", "-C", home, *variables, "finish"], work / "finish.log")
    if drc:
        run(["make", "-C", home, *variables, "drc"], work / "drc.log")
    return (work / "results" / "sky130hd" / DESIGN / "base",
            work / "reports" / "sky130hd" / DESIGN / "base")


def report(work, results, corner, name):
    """Static timing of the routed design with one cell library; the report's text."""
    environment = dict(os.environ, TINSHADE_RESULTS=str(results), TINSHADE_LIBERTY=str(liberty(name)),
                       TINSHADE_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"report_{corner}.log"
    run([tool("openroad"), "-exit", "-no_init", "-threads", "1", FLOW / "report.tcl"], log, environment)
    return log.read_text()


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    started = time.time()
    before = os.times()
    results, reports = route(work, drc=True)
    metrics = json.loads((work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json").read_text())
    route_violations = read_route_violations(metrics)
    drc = read_drc_count((reports / "6_drc.lyrdb").read_text())

    figures = {}
    for corner, name in CORNERS.items():
        text = report(work, results, corner, name)
        figures[corner] = read_timing(text)
        if corner == "typical":
            figures[corner]["power_uw"] = read_power_uw(text)
    spent = os.times()

    for corner in ("slow", "fast"):
        timing = figures[corner]
        for check, (slack, start, end) in (("setup", timing["setup"]), ("hold", timing["hold"])):
            print(f"{corner} {check}: {slack:.3f} ns from {start} to {end}")
    print(f"routing violations {route_violations}, KLayout DRC items {drc}")
    print(f"slew, capacitance and fanout violations: slow {figures['slow']['electrical']}, "
          f"fast {figures['fast']['electrical']}")
    print(f"wall {time.time() - started:.0f} s, CPU {spent.children_user - before.children_user:.0f} s")
    print(f"violations = {route_violations + drc}")
    print(f"slack_slow_ns = {figures['slow']['slack_ns']:.3f}")
    print(f"slack_fast_ns = {figures['fast']['slack_ns']:.3f}")
    print(f"window_slow_ns = {figures['slow']['window_ns']:.3f}")
    print(f"window_fast_ns = {figures['fast']['window_ns']:.3f}")
    print(f"logic_power_uw = {figures['typical']['power_uw']:.1f}")
    return 0


def crossed():
    """The routed conversion control's setup and hold slack and integration window at the
    crossed cell corners, outside CI."""
    work = ROOT / "build" / "crossed" / "flow"
    results, _ = route(work, drc=False)
    for corner, name in CROSSED.items():
        timing = read_timing(report(work, results, corner, name))
        for check in ("setup", "hold"):
            slack, start, end = timing[check]
            print(f"{corner} {check}: {slack:.3f} ns from {start} to {end}")
        print(f"{corner} window: {timing['window_ns']:.3f} ns, slew, capacitance and fanout "
              f"violations {timing['electrical']}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["crossed"]:
            sys.exit(crossed())
        if sys.argv[1:]:
            raise FlowError("usage: python3 -m tinshade.flow [crossed]")
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
