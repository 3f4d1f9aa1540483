# ----------------------------------------------------------------------
# test_ci.py  The timing wrapper of .ci/run keeps the exit status
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

RUN = Path(__file__).resolve().parent.parent / ".ci" / "run"


def timed_function():
    match = re.search(r"^timed\(\) \{\n.*?^\}\n", RUN.read_text(), re.MULTILINE | re.DOTALL)
    assert match, ".ci/run has no timed function"
    return match.group(0)


@pytest.mark.parametrize("command, status", [("true", 0), ("false", 1), ("exit 3", 3)])
def test_timed_returns_the_status_of_its_command(tmp_path, command, status):
    """As .ci/run calls it around make test, playback and signoff: set +e, then $?."""
    script = (f"set -euo pipefail\n{timed_function()}set +e\n"
              f"timed {tmp_path}/x.time bash -c '{command}'\nstatus=$?\nset -e\n"
              f"echo \"status=$status\"\n")
    result = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"status={status}"
    assert len((tmp_path / "x.time").read_text().split()) == 3


def test_timed_failure_stops_the_run_under_set_e(tmp_path):
    script = (f"set -euo pipefail\n{timed_function()}"
              f"timed {tmp_path}/x.time false\necho after\n")
    result = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    assert result.returncode == 1
    assert "after" not in result.stdout
