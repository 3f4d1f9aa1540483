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


# ----------------------------------------------------------------------
# A stage that runs in parallel, counted from its time file
# ----------------------------------------------------------------------

def time_file(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_parallel_cpu_time_is_shared_by_two_workers():
    # 444 s of CPU in 206 s of wall: 222 s on each of 2 workers
    assert budget.parallel_seconds(206.0, 444.0) / 2 == pytest.approx(222.0)


def test_parallel_stage_is_never_counted_below_its_wall_time():
    # 300 s of CPU over 2 is 150 s, under the 200 s of wall time
    assert budget.parallel_seconds(200.0, 300.0) / 2 == pytest.approx(200.0)


@pytest.mark.parametrize("order", [1, -1])
def test_parallel_stages_in_both_orders(tmp_path, capsys, order):
    path = tmp_path / "budget.tsv"
    stages = [("signoff", time_file(tmp_path, "a.time", "206.0 430.0 14.0\n"), 222.0),
              ("benches", time_file(tmp_path, "b.time", "200.0 280.0 20.0\n"), 200.0)][::order]
    for stage, path_, _ in stages:
        assert budget.main(["record-time", stage, str(path_), "--file", str(path)]) == 0
    recorded = budget.read(path)
    assert [row[0] for row in recorded] == [stage for stage, _, _ in stages]
    for (stage, runs, seconds, workers), (_, _, counted) in zip(recorded, stages):
        assert budget.minutes(runs, seconds, workers) == pytest.approx(counted / 60.0)
    assert budget.report(recorded)[1] == pytest.approx(422.0 / 60.0)


@pytest.mark.parametrize("text", ["", "206.0 444.0\n", "206.0 x 1.0\n", "206.0 nan 1.0\n",
                                  "-1.0 400.0 4.0\n", "206.0 400.0 4.0\n206.0 400.0 4.0\n",
                                  "real 206.0\nuser 444.0\n"])
def test_garbled_time_file_fails(tmp_path, text):
    path = time_file(tmp_path, "signoff.time", text)
    assert budget.main(["record-time", "signoff", str(path),
                        "--file", str(tmp_path / "budget.tsv")]) == 1
    assert not (tmp_path / "budget.tsv").exists()


def test_time_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "signoff.time"
    path.write_bytes(b"\xff\xfe206 444 0\n")
    with pytest.raises(budget.BudgetError, match="garbled time file"):
        budget.read_time(path)


def test_missing_time_file_fails(tmp_path):
    assert budget.main(["record-time", "signoff", str(tmp_path / "none.time"),
                        "--file", str(tmp_path / "budget.tsv")]) == 1
