import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("interstage_report", ROOT / "scripts" / "interstage_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

GOOD = "\n".join(
    f"interstage {corner}: trim_ratio_code16=0.97, trim_code={code}, ratio_untrimmed={before}, ratio_trimmed={after}"
    for corner, code, before, after in (("tt", 16, 0.97, 0.97), ("ss_cold", 18, 0.91, 1.004),
                                        ("ss_hot", 18, 0.88, 0.99), ("ff_hot", 15, 1.06, 1.01)))


def test_figures_of_every_corner():
    found = report.figures(GOOD)
    assert found["ss_cold"]["trim_code"] == 18
    assert found["ff_hot"]["ratio_untrimmed"] == pytest.approx(1.06)
    assert "ss_cold" in report.document(found) and "1.0040" in report.document(found)


def test_a_missing_or_failed_corner_fails():
    with pytest.raises(ValueError):
        report.figures(GOOD.replace("interstage ff_hot", "something ff_hot"))
    with pytest.raises(ValueError):
        report.figures(GOOD.replace("trim_ratio_code16=0.97, trim_code=18", "ngspice failed"))
    timed_out = "interstage tt: the command had not finished after 30 minutes (patience = 3 triples)"
    with pytest.raises(ValueError):
        report.figures("\n".join([timed_out] + GOOD.split("\n")[1:]))
