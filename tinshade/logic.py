import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl"
RTL = ROOT / "rtl"
OUTPUTS = 111

sys.path.insert(0, str(ROOT / "scripts"))
import gen_cosim  # noqa: E402


class LogicError(Exception):
    pass


# LOGS

RTL_SUMMARY = re.compile(r"^rtl: (\d+) checks, (\d+) failures$", re.M)
RESET_SUMMARY = re.compile(r"^reset: (\d+) checks, (\d+) unknown outputs$", re.M)
UNKNOWN = re.compile(r"^UNKNOWN bit=(\d+) t=\S+ value=([01xz]) (.*)$")


def read_rtl_log(text):
    """(checks, failures) from the log of tb_rtl."""
    summaries = RTL_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line in the bench log, found {len(summaries)}")
    checks, failures = (int(value) for value in summaries[0])
    shown = sum(line.startswith(("FAIL", "MISS")) for line in text.splitlines())
    if checks == 0:
        raise LogicError("the bench made no check")
    if failures == 0 and shown:
        raise LogicError(f"{shown} failure lines under a summary of no failure")
    if failures and not shown:
        raise LogicError(f"{failures} failures and no failure line")
    return checks, failures


def read_reset_log(text):
    """(checks, names of the outputs that were ever unknown) from the log of tb_reset."""
    summaries = RESET_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line in the reset log, found {len(summaries)}")
    checks, count = (int(value) for value in summaries[0])
    if checks == 0:
        raise LogicError("the reset test made no check")
    names = gen_cosim.output_names()
    unknown = []
    for line in text.splitlines():
        if not line.startswith("UNKNOWN"):
            continue
        match = UNKNOWN.match(line)
        if not match:
            raise LogicError(f"unreadable line: {line}")
        bit = int(match.group(1))
        if bit >= len(names):
            raise LogicError(f"bit {bit} beyond the {len(names)} outputs")
        unknown.append(names[len(names) - 1 - bit])
    if len(unknown) != count or len(set(unknown)) != count:
        raise LogicError(f"{count} unknown outputs in the summary, {len(unknown)} listed")
    return checks, unknown


# RUNS

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, log=None):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    if log:
        log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{pathlib.Path(command[0]).name} failed:\n{result.stdout[-2000:]}\n"
                         f"{result.stderr[-2000:]}")
    return result.stdout


def simulate(folder, name, sources, log):
    program = folder / f"{name}.vvp"
    run([tool("iverilog"), "-g2012", "-o", program, *sources])
    return run([tool("vvp"), "-n", program], log)


def synthesise(folder):
    """ctrl mapped to Yosys's own gates, for the reset test at gate level."""
    netlist = folder / "ctrl_gates.v"
    run([tool("yosys"), "-q", "-p",
         f"read_slang {RTL / 'ctrl.sv'}; synth -top ctrl; opt_clean -purge; "
         f"write_verilog -noattr {netlist}"])
    library = pathlib.Path(run([tool("yosys-config"), "--datdir"]).strip()) / "simcells.v"
    if not library.exists():
        raise LogicError(f"no {library}")
    return netlist, library


def bench(folder):
    text = simulate(folder, "tb_rtl", [BENCH / "tb_rtl.sv", BENCH / "frame_model.sv",
                                       BENCH / "analog_path.sv", RTL / "ctrl.sv"],
                    folder / "tb_rtl.log")
    checks, failures = read_rtl_log(text)
    for line in text.splitlines():
        if line.startswith(("CASE", "FAIL", "MISS")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


def reset(folder):
    netlist, library = synthesise(folder)
    total = 0
    for level, sources in (("rtl", [RTL / "ctrl.sv"]), ("gates", [netlist, library])):
        text = simulate(folder, f"tb_reset_{level}",
                        [BENCH / "tb_reset.sv", RTL / "ctrl_cosim.sv", *sources],
                        folder / f"tb_reset_{level}.log")
        checks, unknown = read_reset_log(text)
        print(f"{level}: {checks} checks, unknown outputs: {', '.join(unknown) or 'none'}")
        total += len(unknown)
    print(f"unknown_outputs = {total}")


def main(task):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / task))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        {"rtl": bench, "reset": reset}[task](folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("rtl", "reset"):
        print("usage: python3 -m tinshade.logic rtl|reset", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
