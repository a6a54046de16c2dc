import pathlib

import pytest

from tinshade import memo

DECK = """* deck
.include cells.spice
.control
tran 1n 10n
wrdata levels.txt v(a)
.endc
.end
"""


def sign_off_run(tmp_path, monkeypatch, run="tt_sample_1"):
    folder = tmp_path / "build" / "signoff" / "tinshade" / "spec" / "model" / run
    folder.mkdir(parents=True)
    # as signoff's netlist, each run includes its own folder's copy by its full path
    (folder / "run.sp").write_text(DECK.replace(".include cells.spice", f".include {folder / 'cells.spice'}"))
    (folder / "cells.spice").write_text(f"* The cells of bench model\nR1 a 0 {1000}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return folder


class Simulator:
    def __init__(self, fail=False):
        self.runs, self.fail = [], fail

    def __call__(self, folder, deck_name):
        self.runs.append(pathlib.Path(folder))
        if self.fail:
            raise RuntimeError("ngspice failed")
        (folder / "run.log").write_text(f"log of {folder.name}\n")
        (folder / "levels.txt").write_text(f"1 {len(self.runs)}\n")


def test_a_deck_alike_is_simulated_once_and_its_files_copied(tmp_path, monkeypatch):
    simulate = Simulator()
    first = sign_off_run(tmp_path, monkeypatch, "tt_sample_1")
    memo.shared_run(first, simulate)
    second = sign_off_run(tmp_path, monkeypatch, "tt_sample_2")
    # the included netlist differs only in its comment line
    (second / "cells.spice").write_text("* The cells of bench agree\nR1 a 0 1000\n")
    memo.shared_run(second, simulate)
    assert simulate.runs == [first]
    assert (second / "levels.txt").read_text() == "1 1\n"
    assert (second / "run.log").read_text() == "log of tt_sample_1\n"
    assert "tt_sample_1" in (second / "memo.txt").read_text()
    assert (tmp_path / "build" / "signoff" / "tinshade" / "memo").is_dir()


def test_another_included_netlist_is_simulated_again(tmp_path, monkeypatch):
    simulate = Simulator()
    first = sign_off_run(tmp_path, monkeypatch, "tt_sample_1")
    memo.shared_run(first, simulate)
    second = sign_off_run(tmp_path, monkeypatch, "tt_sample_2")
    (second / "cells.spice").write_text("* The cells of bench model\nR1 a 0 2000\n")
    memo.shared_run(second, simulate)
    third = sign_off_run(tmp_path, monkeypatch, "tt_sample_3")
    (third / "run.sp").write_text((third / "run.sp").read_text().replace("tran 1n 10n", "tran 1n 20n"))
    memo.shared_run(third, simulate)
    assert simulate.runs == [first, second, third]
    assert (second / "levels.txt").read_text() == "1 2\n"
    assert not (second / "memo.txt").exists()


def test_a_failed_run_leaves_nothing_and_the_next_one_simulates(tmp_path, monkeypatch):
    first = sign_off_run(tmp_path, monkeypatch, "tt_sample_1")
    with pytest.raises(RuntimeError):
        memo.shared_run(first, Simulator(fail=True))
    simulate = Simulator()
    second = sign_off_run(tmp_path, monkeypatch, "tt_sample_2")
    memo.shared_run(second, simulate)
    assert simulate.runs == [second]


def test_a_run_without_its_wrdata_file_fails(tmp_path, monkeypatch):
    folder = sign_off_run(tmp_path, monkeypatch)

    def no_levels(folder, deck_name):
        (folder / "run.log").write_text("log\n")

    with pytest.raises(memo.MemoError):
        memo.shared_run(folder, no_levels)
    # nothing was kept, so the next run simulates
    simulate = Simulator()
    memo.shared_run(folder, simulate)
    assert simulate.runs == [folder]


def test_a_missing_include_or_a_folder_outside_sign_off_fails(tmp_path, monkeypatch):
    folder = sign_off_run(tmp_path, monkeypatch)
    (folder / "cells.spice").unlink()
    with pytest.raises(memo.MemoError):
        memo.shared_run(folder, Simulator())
    loose = tmp_path / "loose" / "run"
    loose.mkdir(parents=True)
    (loose / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(loose))
    with pytest.raises(memo.MemoError):
        memo.shared_run(loose, Simulator())
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(memo.MemoError):
        memo.store()


def test_outputs_are_the_log_and_each_wrdata_file():
    assert memo.WRITTEN.findall(DECK + "wrdata plates1.txt v(b)\n") == ["levels.txt", "plates1.txt"]
