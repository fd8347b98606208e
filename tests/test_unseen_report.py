# ---------------------------------------------------------------------------
# test_unseen_report.py  Rows of the unseen-points report
# ---------------------------------------------------------------------------
from lutra.proof import unseen

CELL  = "sg13g2_dfrbp_1"
POINT = unseen.Point(CELL, "D", "setup_rising", "rise_constraint", 0.2713, 0.6271, "inside")


def test_point_that_was_not_simulated_is_a_miss_that_does_not_meet_its_bound():
    rows, misses = unseen.verdict([], [POINT], 1000, 0.0)
    assert misses == 1
    [row] = rows
    assert row["point"] == POINT.name and row["problem"] == "not simulated"
    assert row["meets"] is False
