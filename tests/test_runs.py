# ----------------------------------------------------------------------
# test_runs.py  Run folders, batch runs and the module layering
# ----------------------------------------------------------------------

import ast
import shutil
import sys
from pathlib import Path

import pytest

from coxtalk import runs

PACKAGE = Path(__file__).resolve().parent.parent / "coxtalk"


def has_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")


def imported_modules(name):
    """Package modules that coxtalk/NAME.py imports, at any depth of the file."""
    tree = ast.parse((PACKAGE / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1:
                found.update(alias.name for alias in node.names)
            elif (node.module or "").startswith("coxtalk"):
                parts = node.module.split(".")
                found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("coxtalk."):
                    found.add(alias.name.split(".")[1])
    return found


# ----------------------------------------------------------------------
# Layering
# ----------------------------------------------------------------------

def test_characterisers_do_not_import_each_other():
    assert "clocked" not in imported_modules("characterise")
    assert "characterise" not in imported_modules("clocked")


@pytest.mark.parametrize("name", ["runs", "stimulus", "arcs", "measure"])
def test_lower_modules_import_no_stage(name):
    assert not imported_modules(name) & {"characterise", "clocked", "cli", "extract", "wires"}


def test_layering_check_sees_a_planted_import(tmp_path, monkeypatch):
    (tmp_path / "clocked.py").write_text("def later():\n    from .characterise import ArcKey\n")
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path)
    assert "characterise" in imported_modules("clocked")


# ----------------------------------------------------------------------
# Run folders and batch runs
# ----------------------------------------------------------------------

def test_fresh_folder_empties_an_earlier_run(tmp_path):
    folder = tmp_path / "job"
    folder.mkdir()
    (folder / "point_000.txt").write_text("old")
    assert runs.fresh_folder(folder) == folder
    assert list(folder.iterdir()) == []
    assert runs.fresh_folder(tmp_path / "new" / "job").is_dir()


def test_batch_run_keeps_its_log(tmp_path):
    has_ngspice()
    deck = runs.fresh_folder(tmp_path / "run") / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n")
    seconds, log = runs.run_batch(deck)
    assert seconds > 0 and log == deck.parent / "ngspice.log" and log.is_file()


def test_batch_run_with_a_bad_deck_fails(tmp_path):
    has_ngspice()
    deck = runs.fresh_folder(tmp_path / "run") / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nR1 a b\n.tran 1n 10n\n.end\n")
    with pytest.raises(runs.RunError, match="ngspice failed"):
        runs.run_batch(deck)


def test_batch_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "any.sp"
    deck.write_text("* any\n.end\n")
    with pytest.raises(runs.RunError, match="ngspice not found on PATH"):
        runs.run_batch(deck)


# ----------------------------------------------------------------------
# Process pool
# ----------------------------------------------------------------------

def test_pool_does_not_fork_its_caller():
    assert runs.START_METHOD != "fork"


def test_pool_under_a_running_thread_raises_no_fork_warning():
    import math
    import threading
    import warnings

    stop = threading.Event()
    thread = threading.Thread(target=stop.wait)
    thread.start()
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", DeprecationWarning)
            assert runs.run_pool([1.0, 4.0, 9.0], 2, math.sqrt) == [1.0, 2.0, 3.0]
    finally:
        stop.set()
        thread.join()
