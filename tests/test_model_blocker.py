# ==============================================================================
# test_model_blocker.py    Model against the whole-circuit blocker runs
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import compare_blocker  # noqa: E402

MODEL = {"tt": 0.40, "slow_cold": -0.70, "fast_hot": -2.60}
BLOCKER = {"tt": -0.33, "slow_cold": -1.20, "fast_hot": -1.41}


def write_runs(folder, model=MODEL, blocker=BLOCKER):
    """Run folders as `signoff sim --out` leaves them, one a run."""
    for corner in compare_blocker.CORNERS:
        blocker_log, model_log = compare_blocker.run_logs(folder, corner)
        blocker_log.parent.mkdir(parents=True)
        model_log.parent.mkdir(parents=True)
        if corner in blocker:
            blocker_log.write_text(f"vcm_if = 0.447\niip3_oob_dbm = {blocker[corner]}\n")
        if corner in model:
            model_log.write_text(f"note: an estimate\niip3_oob_dbm = {model[corner]}\n"
                                 f"iip3_oob_quad_dbm = 3.1\n")


def test_difference_at_every_corner(tmp_path):
    write_runs(tmp_path)
    rows = compare_blocker.compare(tmp_path)
    assert [row[0] for row in rows] == list(compare_blocker.CORNERS)
    for corner, model, blocker, difference in rows:
        assert (model, blocker) == (MODEL[corner], BLOCKER[corner])
        assert difference == pytest.approx(MODEL[corner] - BLOCKER[corner])


def test_table_marks_a_difference_over_one_db_unmet(tmp_path):
    write_runs(tmp_path)
    lines = compare_blocker.table(compare_blocker.compare(tmp_path)).splitlines()
    status = {line.split()[0]: line.split()[-1] for line in lines[2:5]}
    assert status == {"tt": "met", "slow_cold": "met", "fast_hot": "unmet"}


def test_a_missing_blocker_figure_fails(tmp_path, capsys):
    write_runs(tmp_path, blocker={"tt": -0.33, "fast_hot": -1.41})
    with pytest.raises(compare_blocker.CompareError, match="slow_cold"):
        compare_blocker.compare(tmp_path)
    assert compare_blocker.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_model_run_fails(tmp_path):
    write_runs(tmp_path)
    compare_blocker.run_logs(tmp_path, "fast_hot")[1].unlink()
    with pytest.raises(compare_blocker.CompareError, match="missing log"):
        compare_blocker.compare(tmp_path)


@pytest.mark.parametrize("text", ["iip3_oob_dbm = nan\n", "iip3_oob_dbm = -1.2x\n",
                                  "iip3_oob_dbm = 1\niip3_oob_dbm = 2\n", ""])
def test_a_garbled_figure_fails(tmp_path, text):
    write_runs(tmp_path)
    compare_blocker.run_logs(tmp_path, "tt")[0].write_text(text)
    with pytest.raises(compare_blocker.CompareError):
        compare_blocker.compare(tmp_path)
