# Flow report tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from swetra import layout  # noqa: E402

CASES = ROOT / "tests/cases"
TIMING = (CASES / "flow_timing.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_report_known_answer():
    print("slacks and derate of a hand-written timing report")
    slacks, derate = layout.read_report(TIMING, "slow")
    assert slacks == {"setup": 41.27, "hold": 12.03}
    assert derate == pytest.approx(5.0)


def test_report_of_the_other_corner_fails():
    print("a slow report read as the fast one")
    with pytest.raises(ValueError, match="slow corner"):
        layout.read_report(TIMING, "fast")
    with pytest.raises(ValueError):
        layout.read_report(TIMING, "typical")


def test_derate_takes_the_smaller_side_in_both_orders():
    print("derate picks the smaller of early and late")
    assert layout.derate_pct(["set_timing_derate -early 0.9300",
                              "set_timing_derate -late 1.0500"]) == pytest.approx(5.0)
    assert layout.derate_pct(["set_timing_derate -early 0.9500",
                              "set_timing_derate -late 1.0700"]) == pytest.approx(5.0)
    assert layout.derate_pct(["set_timing_derate -early 0.995",
                              "set_timing_derate -late 1.005"]) == pytest.approx(0.5)


def test_derate_counts_each_kind():
    print("a derate on cells only leaves nets at 0 %")
    cells_only = ["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late -cell_delay 1.05"]
    assert layout.derate_pct(cells_only) == 0
    both = cells_only + ["set_timing_derate -early -net_delay 0.94", "set_timing_derate -late -net_delay 1.06"]
    assert layout.derate_pct(both) == pytest.approx(5.0)
    assert layout.derate_pct(["set_timing_derate -late 1.05"]) == 0
    assert layout.derate_pct([]) == 0


def test_derate_in_the_wrong_direction_is_negative():
    print("early and late swapped")
    swapped = ["set_timing_derate -early 1.05", "set_timing_derate -late 0.95"]
    assert layout.derate_pct(swapped) == pytest.approx(-5.0)


def test_derate_lines_it_cannot_read_fail():
    print("garbled and local derates")
    with pytest.raises(ValueError):
        layout.derate_pct(["set_timing_derate -early zero"])
    with pytest.raises(ValueError):
        layout.derate_pct(["set_timing_derate -early 0.95 [get_cells u1]"])
    with pytest.raises(ValueError):
        layout.derate_pct(["set_timing_derate -early -cell_check 0.95"])


def test_report_with_a_section_or_slack_missing_fails():
    print("missing sections and slacks")
    for section in layout.SECTIONS:
        with pytest.raises(ValueError, match="section"):
            layout.read_report(TIMING.replace(section + "\n", ""), "slow")
    with pytest.raises(ValueError, match="hold slow"):
        layout.read_report(TIMING.replace("slack hold slow 12.03\n", ""), "slow")
    with pytest.raises(ValueError):
        layout.read_report(TIMING.replace("slack hold slow 12.03", "slack hold slow INF?"), "slow")
    with pytest.raises(ValueError):
        layout.read_report(TIMING.replace("slack hold slow 12.03", "slack hold slowest 12.03"), "slow")
    with pytest.raises(ValueError):
        layout.read_report("", "slow")


def test_negative_slack_is_kept_with_its_sign():
    print("a negative slack stays negative")
    slacks, _ = layout.read_report(TIMING.replace("slack hold slow 12.03", "slack hold slow -7.25"), "slow")
    assert slacks["hold"] == -7.25


def test_route_violations_take_the_last_count():
    print("violations after the last iteration")
    assert layout.route_violations(ROUTE) == 3
    assert layout.route_violations(ROUTE.replace("= 3.", "= 0.")) == 0


def test_route_log_without_count_or_end_fails():
    print("route log cut short")
    with pytest.raises(ValueError, match="count"):
        layout.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError, match="end"):
        layout.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_sections_are_read_between_their_markers():
    print("derates and constraint check sections")
    assert layout.held_derates(TIMING) == ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
    text = TIMING.replace("section constraints\n", "section constraints\nWarning: There are 3 unclocked register/latch pins.\n")
    assert "3 unclocked" in layout.constraint_check(text)
    assert layout.constraint_check(TIMING) == ""
    with pytest.raises(ValueError):
        layout.constraint_check(TIMING.replace("section end\n", ""))
