"""Decks without mismatch that several runs of one sign-off run simulate alike, simulated once.

The trim search of a process (the same decks in each of its 30 samples, at both of its corners
and in the coupling bench), the nominal path of the agree row (the same decks at each of a
corner's three inputs) and the dc bench's run, which the agree row repeats, are such decks. The
first run of a deck simulates it and keeps its log and its wrdata files in the
sign-off run's own store, build/signoff/NAME/memo; a later run of the same deck waits for that run
and copies them into its own folder. The store is emptied with the rest of build/signoff/NAME when
sign-off starts, so nothing is carried from one sign-off run to the next.

A deck is the same when its text and the text of every file that it includes, less their
whole-line comments, and ngspice's start-up file are the same, so the key names no commit and no
run."""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil

INCLUDE = re.compile(r"(?im)^(\.(?:include|lib)\s+)(\S+)")
WRITTEN = re.compile(r"(?m)^\s*wrdata\s+(\S+)")
COMMENT = re.compile(rb"(?m)^\*.*$")  # a whole-line comment, such as a title or a bench's name


class MemoError(RuntimeError):
    """A deck, store or record that cannot be shared."""


def store():
    """The store of this sign-off run: run folders lie in build/signoff/NAME/spec/BENCH/RUN."""
    if "SIGNOFF_DIR" not in os.environ:
        raise MemoError("SIGNOFF_DIR is not set, so the run has no sign-off store")
    run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    if run.parents[1].name != "spec":
        raise MemoError(f"{run} does not lie in a spec/BENCH folder of a sign-off run")
    folder = run.parents[2] / "memo"
    folder.mkdir(exist_ok=True)
    return folder


def key(folder, deck_name):
    """sha256 of the deck with each included file's path replaced by the sha256 of its text, whole-line
    comments left out of both, and of the start-up file. A netlist of another run folder with the
    same devices gives the same key."""
    text = (folder / deck_name).read_text()

    def content(match):
        name = match.group(2)
        path = pathlib.Path(name) if os.path.isabs(name) else folder / name
        if not path.is_file():
            raise MemoError(f"{folder / deck_name} includes {name}, which is not a file")
        return match.group(1) + hashlib.sha256(COMMENT.sub(b"", path.read_bytes())).hexdigest()

    resolved = INCLUDE.sub(content, text)
    digest = hashlib.sha256(COMMENT.sub(b"", resolved.encode()))
    init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    digest.update(b"\0" + (init.read_bytes() if init.is_file() else b"no start-up file"))
    return digest.hexdigest()


def outputs(folder, deck_name):
    """The log and the wrdata files that a run of the deck leaves in its folder."""
    text = (folder / deck_name).read_text()
    return [pathlib.Path(deck_name).with_suffix(".log").name] + WRITTEN.findall(text)


def shared_run(folder, simulate, deck_name="run.sp"):
    """simulate(folder, deck_name) once for every deck alike in this sign-off run; each later run
    gets the first run's files. A run that fails leaves nothing in the store."""
    folder = pathlib.Path(folder)
    names = outputs(folder, deck_name)
    entry = store() / key(folder, deck_name)
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "source.txt").is_file():
            simulate(folder, deck_name)
            partial = entry.with_suffix(".partial")
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            for name in names:
                if not (folder / name).is_file():
                    raise MemoError(f"the run in {folder} left no {name}")
                shutil.copyfile(folder / name, partial / name)
            (partial / "source.txt").write_text(f"{folder}\n")
            partial.rename(entry)
            return
        for name in names:
            shutil.copyfile(entry / name, folder / name)
    (folder / "memo.txt").write_text(f"simulated in {(entry / 'source.txt').read_text().strip()}, key {entry.name}\n")
