import bisect
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_cosim  # noqa: E402
from tinshade import measure  # noqa: E402

VDD = 1.8
FIRST_EDGE_NS = 5.0
CLOCK_NS = 10.0
COSIM_STOP_NS = 2700.0
ALIKE_BY_DESIGN = {"FEN", "FMID_G1"}            # both high in cycles 3 to 9
DELAY_MIN_NS = 1.5
DELAY_MAX_NS = 1.65
SMOKE_INPUTS = [-1.05, 0.013, 0.77]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd=None):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def compile_verilog(output, *sources):
    output.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", output, *sources])


# SMOKE BENCH LOG

SUMMARY = re.compile(r"^tb_ctrl: (\d+) checks, (\d+) failures$", re.M)
CASE = re.compile(r"^CASE vin=(\S+) offset_mv=(\S+) mean_v=(\S+) error_lsb=(\S+) "
                  r"failures=(\d+)$", re.M)


def read_smoke_log(text):
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    checks, failures = (int(value) for value in summaries[0])
    cases = [
        {"vin": float(vin), "offset_mv": float(offset), "mean_v": float(mean),
         "error_lsb": float(error), "failures": int(count)}
        for vin, offset, mean, error, count in CASE.findall(text)
    ]
    if len(cases) != sum(line.startswith("CASE") for line in text.splitlines()):
        raise ValueError("unreadable CASE line")
    fail_lines = [line for line in text.splitlines() if line.startswith("FAIL")]
    return {"checks": checks, "failures": failures, "cases": cases, "fail_lines": fail_lines}


# VCD AND NGSPICE DATA

def read_vcd(text, scope):
    """Return {name: (times_ps, values)} for the variables declared in one scope."""
    tokens = text.split()
    scopes, ids, changes = [], {}, {}
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token == "$scope":
            scopes.append(tokens[position + 2])
            position += 4
        elif token == "$upscope":
            scopes.pop()
            position += 2
        elif token == "$var":
            end = tokens.index("$end", position)
            size, code, name = int(tokens[position + 2]), tokens[position + 3], tokens[position + 4]
            if scopes and scopes[-1] == scope:
                ids.setdefault(code, []).append((name, size))
                changes[name] = ([], [])
            position = end + 1
        elif token == "$enddefinitions":
            position += 2
            break
        elif token.startswith("$"):
            position = tokens.index("$end", position) + 1
        else:
            raise ValueError(f"unexpected token {token} in the VCD header")
    else:
        raise ValueError("VCD without $enddefinitions")
    if not ids:
        raise ValueError(f"no variables in scope {scope}")

    time = 0                    # Icarus dumps parameter values ahead of #0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            time = int(token[1:])
            continue
        if token == "$comment":
            position = tokens.index("$end", position) + 1
            continue
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if token[0] in "bB":
            value, code = token[1:].lower(), tokens[position]
            position += 1
        elif token[0] in "rR":
            position += 1
            continue
        elif token[0] in "01xzXZ":
            value, code = token[0].lower(), token[1:]
        else:
            raise ValueError(f"unexpected token {token} in the VCD body")
        for name, size in ids.get(code, []):
            pad = "x" if value[0] == "x" else "z" if value[0] == "z" else "0"
            bits = value.rjust(size, pad)[-size:]
            times, values = changes[name]
            if times and times[-1] == time:
                values[-1] = bits
            else:
                times.append(time)
                values.append(bits)
    return changes


def value_at(waveform, time_ps):
    times, values = waveform
    index = bisect.bisect_right(times, time_ps) - 1
    if index < 0:
        raise ValueError(f"no value before {time_ps} ps")
    return values[index]


def rtl_bit(waveforms, node, time_ps):
    match = re.fullmatch(r"DOUT(\d+)", node)
    if match:
        bits = value_at(waveforms["dout"], time_ps)
        return bits[len(bits) - 1 - int(match.group(1))]
    return value_at(waveforms[node.lower()], time_ps)


def cosim_deck(netlist, data_file, measures):
    nodes = [name.upper() for name in gen_cosim.output_names()]
    lines = [
        "ctrl d_cosim bridge check",
        f".param vdd={VDD}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vclk clk 0 pulse(0 {vdd} 4.925n 150p 150p 4.85n 10n)",
        "vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 22.425n 0 22.575n {vdd})",
        "vf fcmp 0 pulse(0 {vdd} 9.925n 150p 150p 29.85n 70n)",
        "vb bcmp 0 pulse(0 {vdd} 9.925n 150p 150p 49.85n 110n)",
    ]
    lines += gen_cosim.spice_lines("xctrl vdd vss clk rst_n fcmp bcmp", nodes + ["ctrl_cosim"])
    lines += [".control", "set num_threads=1", f"tran 0.5n {COSIM_STOP_NS}n"]
    for label, node, direction in measures:
        lines.append(f"meas tran {label} when v({node})={VDD / 2} td=10n {direction}=1")
    lines += ["linearize"]
    lines += gen_cosim.spice_lines(f"wrdata {data_file}", [f"v({node})" for node in nodes])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TESTS

def test_output_order():
    names = gen_cosim.output_names()
    assert len(names) == 111
    assert names[:7] == ["trk", "topb", "fup_e0", "fdn_e0", "fupb_e0", "fdnb_e0", "fmid_e0"]
    assert names[57:59] == ["fmid_d", "fen"]
    assert names[59:63] == ["kfe_k2", "ksh_k2", "kshb_k2", "kbe_k2"]
    assert names[71:78] == ["preb", "intg", "bup_b8", "bdn_b8", "bupb_b8", "bdnb_b8", "bmid_b8"]
    assert names[-13:] == ["ben"] + [f"dout{bit}" for bit in range(10, -1, -1)] + ["dvalid"]
    assert gen_cosim.output_words(111) == [(110, 79), (78, 47), (46, 15), (14, 0)]
    assert gen_cosim.output_words(32) == [(31, 0)]


def test_generated_files_are_current():
    assert gen_cosim.main(["--check"]) == 0


def test_netlist_bridges():
    text = gen_cosim.netlist_text()
    assert text.splitlines()[0].startswith("* Generated by scripts/gen_cosim.py")
    joined = text.replace("\n+", "")
    header = re.search(r"^\.subckt ctrl_cosim (.*)$", joined, re.M).group(1).split()
    assert header == ["VDD", "VSS", "CLK", "RST_N", "FCMP", "BCMP"] + [
        name.upper() for name in gen_cosim.output_names()]
    assert ('.model ctrl_model d_cosim simulation="ivlng" '
            'sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=1.5e-9') in text
    assert "in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12" in text
    assert "out_low=0 out_high={vdd} t_rise=150p t_fall=150p" in text
    assert len(re.findall(r"^a_\w+ \[d_\w+\] \[\w+\] ctrl_out$", text, re.M)) == 111


def test_port_check_rejects_missing_extra_and_garbled_ports():
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    gen_cosim.check_ports(gen_cosim.module_ports(text))
    with pytest.raises(gen_cosim.PortError, match="missing.*fmid_r2"):
        gen_cosim.check_ports(gen_cosim.module_ports(text.replace(" fmid_r2,", "", 1)))
    with pytest.raises(gen_cosim.PortError, match="extra.*spare"):
        gen_cosim.check_ports(gen_cosim.module_ports(
            text.replace("output logic        ben,", "output logic        ben, spare,")))
    with pytest.raises(gen_cosim.PortError, match="width.*dout"):
        gen_cosim.check_ports(gen_cosim.module_ports(text.replace("[10:0] dout", "[9:0] dout")))
    with pytest.raises(gen_cosim.PortError, match="cannot read"):
        gen_cosim.module_ports(text.replace("output logic        trk, topb,",
                                            "output logic        trk topb,"))
    with pytest.raises(gen_cosim.PortError, match="no ANSI header"):
        gen_cosim.module_ports("module other (input logic a);\nendmodule\n")


def test_generator_fails_on_missing_rtl(tmp_path, capsys):
    assert gen_cosim.main(["--rtl", str(tmp_path / "none.sv"), "--check"]) == 1
    assert "gen_cosim" in capsys.readouterr().err


def test_read_smoke_log():
    good = ("CASE vin=0.7700 offset_mv=0.0 mean_v=0.770068 error_lsb=0.0292 failures=0\n"
            "CASE vin=-1.0500 offset_mv=-8.0 mean_v=-1.050000 error_lsb=-0.0100 failures=2\n"
            "tb_ctrl: 1000 checks, 2 failures\n")
    result = read_smoke_log(good)
    assert result["checks"] == 1000 and result["failures"] == 2
    assert [case["vin"] for case in result["cases"]] == [0.77, -1.05]
    assert result["cases"][1]["offset_mv"] == -8.0 and result["cases"][1]["failures"] == 2
    with pytest.raises(ValueError):
        read_smoke_log(good.replace("tb_ctrl:", "tb_ctrl"))
    with pytest.raises(ValueError):
        read_smoke_log(good.replace("error_lsb=0.0292", "error_lsb="))
    with pytest.raises(ValueError):
        read_smoke_log("")


def test_read_vcd():
    vcd = ("$timescale 1ps $end\n$scope module tb $end\n$scope module dut $end\n"
           "$var wire 1 ! trk $end\n$var reg 3 \" dout [2:0] $end\n$upscope $end\n"
           "$var wire 1 # clk $end\n$upscope $end\n$enddefinitions $end\n"
           "#0\n$dumpvars\nx!\nbx \"\n0#\n$end\n#5000\n1!\nb101 \"\n#6000\n0!\nb1 \"\n")
    waveforms = read_vcd(vcd, "dut")
    assert set(waveforms) == {"trk", "dout"}
    assert value_at(waveforms["trk"], 4999) == "x"
    assert value_at(waveforms["trk"], 5000) == "1"
    assert value_at(waveforms["trk"], 6000) == "0"
    assert value_at(waveforms["dout"], 5500) == "101"
    assert value_at(waveforms["dout"], 6500) == "001"
    assert rtl_bit(waveforms, "DOUT2", 5500) == "1" and rtl_bit(waveforms, "DOUT1", 5500) == "0"
    with pytest.raises(ValueError):
        read_vcd(vcd.replace("$enddefinitions $end", ""), "dut")
    with pytest.raises(ValueError):
        read_vcd(vcd, "missing")
    with pytest.raises(ValueError):
        value_at(waveforms["trk"], -1)



def test_smoke_bench(tmp_path):
    program = tmp_path / "tb_ctrl.vvp"
    compile_verilog(program, BENCH / "tb_ctrl.sv", BENCH / "analog_path.sv", ROOT / "rtl" / "ctrl.sv")
    result = read_smoke_log(run([tool("vvp"), "-n", program]))
    assert result["failures"] == 0 and not result["fail_lines"], "\n".join(result["fail_lines"])
    assert result["checks"] > 100000
    cases = {case["vin"]: case for case in result["cases"]}
    for vin in SMOKE_INPUTS:
        assert abs(cases[vin]["error_lsb"]) <= 0.5
    assert all(case["failures"] == 0 for case in result["cases"])


def flop_driven_outputs(netlist, module="ctrl"):
    """Return the output bits of a Yosys JSON netlist that no flip-flop Q drives, and the latches."""
    cells = netlist["modules"][module]["cells"]
    drivers = {}
    for cell in cells.values():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    drivers[bit] = (cell["type"], port)
    loose = []
    for name, port in netlist["modules"][module]["ports"].items():
        if port["direction"] == "output":
            for index, bit in enumerate(port["bits"]):
                kind, pin = drivers.get(bit, ("none", ""))
                if not (kind.startswith("$_DFF") and pin == "Q"):
                    loose.append(f"{name}[{index}] from {kind}")
    latches = [cell["type"] for cell in cells.values() if "LATCH" in cell["type"].upper()]
    return loose, latches


def test_flop_driven_outputs_on_known_netlists():
    ports = {"q": {"direction": "output", "bits": [2]}, "d": {"direction": "input", "bits": [3]}}
    flop = {"type": "$_DFF_PN0_", "port_directions": {"D": "input", "Q": "output"},
            "connections": {"D": [3], "Q": [2]}}
    gate = {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [3], "Y": [2]}}
    latch = {"type": "$_DLATCH_P_", "port_directions": {"D": "input", "Q": "output"},
             "connections": {"D": [3], "Q": [4]}}
    assert flop_driven_outputs({"modules": {"ctrl": {"ports": ports, "cells": {"f": flop}}}}) == ([], [])
    loose, _ = flop_driven_outputs({"modules": {"ctrl": {"ports": ports, "cells": {"g": gate}}}})
    assert loose == ["q[0] from $_NOT_"]
    loose, latches = flop_driven_outputs(
        {"modules": {"ctrl": {"ports": ports, "cells": {"f": flop, "l": latch}}}})
    assert loose == [] and latches == ["$_DLATCH_P_"]
    with pytest.raises(KeyError):
        flop_driven_outputs({"modules": {}})


def test_outputs_registered_in_yosys(tmp_path):
    netlist = tmp_path / "ctrl.json"
    run([tool("yosys"), "-q", "-p",
         f"read_slang {ROOT / 'rtl' / 'ctrl.sv'}; synth -top ctrl -noabc; opt_clean -purge; "
         f"write_json {netlist}"])
    data = json.loads(netlist.read_text())
    loose, latches = flop_driven_outputs(data)
    assert not loose and not latches
    width = sum(len(port["bits"]) for port in data["modules"]["ctrl"]["ports"].values()
                if port["direction"] == "output")
    assert width == len(gen_cosim.output_names())


def test_cosim_nodes_in_ngspice(tmp_path):
    compile_verilog(tmp_path / "build" / "rtl" / "ctrl.vvp", ROOT / "rtl" / "ctrl_cosim.sv",
                    ROOT / "rtl" / "ctrl.sv")
    netlist = tmp_path / "ctrl_cosim.spice"
    netlist.write_text(gen_cosim.netlist_text().replace("$ROOT", str(tmp_path)))

    stimulus = tmp_path / "tb_cosim.vvp"
    vcd = tmp_path / "ctrl.vcd"
    compile_verilog(stimulus, BENCH / "tb_cosim.sv", ROOT / "rtl" / "ctrl.sv")
    run([tool("vvp"), "-n", stimulus, f"+vcd={vcd}", f"+stop={COSIM_STOP_NS}"])
    waveforms = read_vcd(vcd.read_text(), "dut")

    # first transition of each measured node after the reset is released at 22.5 ns
    measures = [("t_preb", "PREB", "rise"), ("t_kbe", "KBE_K2", "fall"),
                ("t_topb", "TOPB", "rise"), ("t_trk", "TRK", "rise"),
                ("t_fen", "FEN", "rise"), ("t_dvalid", "DVALID", "rise")]
    deck = tmp_path / "cosim.cir"
    data = tmp_path / "cosim.dat"
    deck.write_text(cosim_deck(netlist, data, measures))
    log = run([tool("ngspice"), "-b", deck], cwd=tmp_path)

    nodes = [name.upper() for name in gen_cosim.output_names()]
    times, columns = measure.read_wrdata(data, len(nodes))
    step = times[1] - times[0]
    assert abs(step - 0.5e-9) < 1e-15

    def spice_bit(index, time_ns):
        voltage = columns[index][round(time_ns * 1e-9 / step)]
        assert min(abs(voltage), abs(voltage - VDD)) < 0.05, f"{nodes[index]} at {voltage} V"
        return "1" if voltage > VDD / 2 else "0"

    edges = int((COSIM_STOP_NS - FIRST_EDGE_NS - 2.0) // CLOCK_NS)
    mismatches, sequences = [], {}
    for index, node in enumerate(nodes):
        sequence = []
        for edge in range(edges):
            edge_ns = FIRST_EDGE_NS + edge * CLOCK_NS
            before = rtl_bit(waveforms, node, round((edge_ns - 0.001) * 1000))
            after = rtl_bit(waveforms, node, round((edge_ns + 0.5) * 1000))
            assert before in "01" and after in "01", f"{node} unknown in RTL at {edge_ns} ns"
            if spice_bit(index, edge_ns + 0.5) != before or spice_bit(index, edge_ns + 2.5) != after:
                mismatches.append(f"{node} at {edge_ns} ns")
            sequence.append(after)
        sequences.setdefault("".join(sequence), []).append(node)
    assert not mismatches, ", ".join(mismatches[:20])
    shared = [group for group in sequences.values()
              if len(group) > 1 and set(group) != ALIKE_BY_DESIGN]
    assert not shared, f"nodes that the stimulus cannot tell apart: {shared}"

    for label, node, direction in measures:
        match = re.search(rf"^{label}\s*=\s*(\S+)", log, re.M)
        assert match, f"no {label} in the ngspice log"
        crossing_ns = float(match.group(1)) * 1e9
        key = node.lower()
        times_ps, values = waveforms[key]
        wanted = "1" if direction == "rise" else "0"
        changes = [time for time, value in zip(times_ps, values) if time > 22500 and value == wanted]
        delay = crossing_ns - changes[0] / 1000
        assert DELAY_MIN_NS <= delay <= DELAY_MAX_NS, f"{node} {direction} {delay:.3f} ns after the edge"
