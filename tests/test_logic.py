import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tinshade import flow, logic

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "rotation_modulo_eight.patch"


# BENCH AND RESET LOGS

def test_read_rtl_log():
    good = ("CASE vin=0.3000 offset_mv=0.0 failures=0\n"
            "FAIL t=5.200 ns conversion 0 cycle 3: fen is 0, the frame gives 1\n"
            "MISS SATURATED_LOW\n"
            "rtl: 5000 checks, 7 failures\n")
    assert logic.read_rtl_log(good) == (5000, 7)
    clean = "rtl: 5000 checks, 0 failures\n"
    assert logic.read_rtl_log(clean) == (5000, 0)
    with pytest.raises(logic.LogicError, match="summary"):
        logic.read_rtl_log(good.replace("rtl:", "rtl"))
    with pytest.raises(logic.LogicError, match="summary"):
        logic.read_rtl_log(clean + clean)
    with pytest.raises(logic.LogicError, match="no failure"):
        logic.read_rtl_log("MISS R2_UP\n" + clean)
    with pytest.raises(logic.LogicError, match="no failure line"):
        logic.read_rtl_log("rtl: 5000 checks, 3 failures\n")
    with pytest.raises(logic.LogicError, match="no check"):
        logic.read_rtl_log("rtl: 0 checks, 0 failures\n")
    with pytest.raises(logic.LogicError):
        logic.read_rtl_log("")


def test_read_reset_log_names_bits_from_the_top():
    text = ("UNKNOWN bit=110 t=2.100 value=x at power-up\n"
            "UNKNOWN bit=0 t=2.100 value=z at power-up\n"
            "UNKNOWN bit=1 t=9.900 value=x before an edge\n"
            "reset: 320 checks, 3 unknown outputs\n")
    checks, unknown = logic.read_reset_log(text)
    assert checks == 320
    assert unknown == ["trk", "dvalid", "dout0"]
    assert logic.read_reset_log("reset: 12 checks, 0 unknown outputs\n") == (12, [])
    with pytest.raises(logic.LogicError, match="listed"):
        logic.read_reset_log(text.replace("bit=1 ", "bit=0 "))
    with pytest.raises(logic.LogicError, match="listed"):
        logic.read_reset_log(text.replace("3 unknown", "2 unknown"))
    with pytest.raises(logic.LogicError, match="beyond"):
        logic.read_reset_log(text.replace("bit=110", "bit=111"))
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.read_reset_log(text.replace("value=x at power-up", "value="))
    with pytest.raises(logic.LogicError, match="summary"):
        logic.read_reset_log(text.replace("reset:", ""))
    with pytest.raises(logic.LogicError, match="no check"):
        logic.read_reset_log("reset: 0 checks, 0 unknown outputs\n")


def run_module(module, task, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", module] + ([task] if task else [])
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_bench_passes_and_covers_every_bin(tmp_path):
    result = run_module("tinshade.logic", "rtl", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0, result.stdout
    assert found["checks"] > 500000


def test_bench_catches_the_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tests", "tinshade", "scripts"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", FAULT], cwd=copy, check=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "tinshade.logic", "rtl"], cwd=copy, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_reset_has_no_unknown_output(tmp_path):
    result = run_module("tinshade.logic", "reset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 0
    assert "gates:" in result.stdout and "rtl:" in result.stdout


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    assert logic.main("rtl") == 1


# FLOW REPORTS

TIMING = """\
worst_max 0.4210 f_mid[6]$_DFFE_PN1P_/Q fmid_e6
worst_min 0.2891 b_upb[3]$_DFF_PN1_/Q bupb_b1
intg_rise 2.2135
intg_fall 2.1995
electrical 0 2 1
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.46e-04   1.12e-05   1.42e-09   5.57e-04  45.1%
----------------------------------------------------------------
Total                  9.39e-04   2.96e-04   3.86e-09   1.24e-03 100.0%
                          76.0%      24.0%       0.0%
"""


def test_read_timing_takes_the_worse_of_setup_and_hold():
    timing = flow.read_timing(TIMING)
    assert timing["slack_ns"] == pytest.approx(0.2891)
    assert timing["setup"] == (0.421, "f_mid[6]$_DFFE_PN1P_/Q", "fmid_e6")
    assert timing["window_ns"] == pytest.approx(9.986)
    assert timing["electrical"] == 3
    swapped = flow.read_timing(TIMING.replace("worst_max 0.4210", "worst_max -0.1000"))
    assert swapped["slack_ns"] == pytest.approx(-0.1)
    late_fall = flow.read_timing(TIMING.replace("intg_fall 2.1995", "intg_fall 2.3135"))
    assert late_fall["window_ns"] == pytest.approx(10.1)


def test_read_timing_fails_on_a_missing_or_garbled_line():
    with pytest.raises(flow.FlowError, match="worst"):
        flow.read_timing(TIMING.replace("worst_min", "worst_low"))
    with pytest.raises(flow.FlowError, match="worst"):
        flow.read_timing(TIMING.replace("0.2891", "nan"))
    with pytest.raises(flow.FlowError, match="worst"):
        flow.read_timing(TIMING + "worst_max 0.1000 a b\n")
    with pytest.raises(flow.FlowError, match="intg"):
        flow.read_timing(TIMING.replace("intg_fall 2.1995\n", ""))
    with pytest.raises(flow.FlowError, match="fanout"):
        flow.read_timing(TIMING.replace("electrical 0 2 1", "electrical 0 2"))
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.read_timing(TIMING + "Warning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError):
        flow.read_timing("")


def test_read_power():
    assert flow.read_power_uw(POWER) == pytest.approx(1240.0)
    with pytest.raises(flow.FlowError, match="one total"):
        flow.read_power_uw(POWER.replace("Total ", "Sum "))
    with pytest.raises(flow.FlowError, match="sum of its parts"):
        flow.read_power_uw(POWER.replace("1.24e-03 100.0%", "2.48e-03 100.0%"))
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_power_uw(POWER.replace("9.39e-04", "9.39e-0x"))


def test_read_violations():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
               "detailedroute__route__drc_errors__iter:0": 266}
    assert flow.read_route_violations(metrics) == 3
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.read_route_violations({"detailedroute__route__drc_errors": 0})
    database = ("<?xml version=\"1.0\"?>\n<report-database>\n<items>\n<item>\n<category>m1.1</category>\n"
                "</item>\n<item>\n<category>m2.2</category>\n</item>\n</items>\n</report-database>\n")
    assert flow.read_drc_count(database) == 2
    assert flow.read_drc_count(database.replace("<item>", "<other>")) == 0
    with pytest.raises(flow.FlowError, match="report database"):
        flow.read_drc_count("DRC not supported on this platform\n")


def test_flow_refuses_an_unknown_task():
    result = subprocess.run([sys.executable, "-m", "tinshade.flow", "slow"], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent.parent)
    assert result.returncode == 1
    assert "usage" in result.stderr
