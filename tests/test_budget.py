# ----------------------------------------------------------------------
# test_budget.py  Counted CI budget
# ----------------------------------------------------------------------

import pytest

from coxtalk import budget


def test_split_stage_is_shared_by_the_workers():
    assert budget.minutes(100, 600.0, "split", 2) == pytest.approx(5.0)


def test_serial_stage_is_counted_whole():
    assert budget.minutes(1, 600.0, "serial", 2) == pytest.approx(10.0)


@pytest.mark.parametrize("seconds, status", [(44.99 * 120, 0), (45.01 * 120, 1)])
def test_limit_of_45_minutes(tmp_path, seconds, status):
    path = tmp_path / "budget.tsv"
    budget.record("characterise", 10, seconds, "split", path)
    assert budget.main(["report", "--file", str(path)]) == status


def test_stages_add_up(tmp_path, capsys):
    path = tmp_path / "budget.tsv"
    budget.record("extract", 2, 240.0, "split", path)
    budget.record("signoff", 1, 120.0, "serial", path)
    assert budget.main(["report", "--file", str(path)]) == 0
    assert "total" in capsys.readouterr().out
    assert budget.report(budget.read(path))[1] == pytest.approx(4.0)


def test_missing_file_fails(tmp_path):
    assert budget.main(["report", "--file", str(tmp_path / "none.tsv")]) == 1


@pytest.mark.parametrize("text", ["extract\t2\n", "extract\tx\t1.0\tsplit\n",
                                  "extract\t0\t1.0\tsplit\n", "extract\t1\t1.0\tboth\n",
                                  "extract\t1\tnan\tsplit\n", ""])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "budget.tsv"
    path.write_text(text)
    assert budget.main(["report", "--file", str(path)]) == 1


@pytest.mark.parametrize("stage, runs, seconds, workers", [
    ("", 1, 1.0, "split"), ("two words", 1, 1.0, "split"), ("lib", 0, 1.0, "split"),
    ("lib", 1, -1.0, "split"), ("lib", 1, 1.0, "cluster")])
def test_bad_record_fails(tmp_path, stage, runs, seconds, workers):
    with pytest.raises(budget.BudgetError):
        budget.record(stage, runs, seconds, workers, tmp_path / "budget.tsv")
