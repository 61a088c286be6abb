# ==========================================================================
# test_flow.py  flow report parsing on known reports
# ==========================================================================

import pytest

from flucap import flowreport
from flucap.measure import MeasureError


def path_block(start, end, slack):
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by clk_ref)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk_ref)
Path Group: clk_ref
Path Type: max

  Delay    Time   Description
---------------------------------------------------------
   0.000    0.000   clock clk_ref (rise edge)
           6.240   data required time
          -5.000   data arrival time
---------------------------------------------------------
{slack:12.3f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})

"""


def check_section(check, corner, paths):
    """Group table and paths, one group a path."""
    table = "".join(f"{'group ' + str(index):<40}{slack:.3f}\n" for index, (_, _, slack) in enumerate(paths))
    return (f"==== {check} {corner}\nGroup                                   Slack\n{'-' * 45}\n{table}\n"
            + "".join(path_block(*path) for path in paths))


def report(slacks, unrouted=0):
    """A report of report.tcl's layout with one or two paths per check and corner."""
    text = ""
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            text += check_section(check, corner, slacks[check, corner])
    text += f"==== routing\nunrouted nets {unrouted}\n"
    text += "==== size\ncells 4321\nDesign area 45678.9 um^2 31% utilization.\n"
    return text


KNOWN = {
    ("setup", "slow"): [("a/CLK", "b/D", 0.412), ("c/CLK", "ratio_a[0]", 0.118)],
    ("setup", "fast"): [("a/CLK", "b/D", 3.050)],
    ("hold", "slow"): [("d/CLK", "e/D", 0.300)],
    ("hold", "fast"): [("f/CLK", "g/D", 0.061), ("h/CLK", "i/D", 0.200)],
}


# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

def test_known_report():
    paths = flowreport.corner_paths(report(KNOWN))
    assert paths["setup", "slow"] == flowreport.Path("c/CLK", "ratio_a[0]", 0.118)
    assert paths["hold", "fast"] == flowreport.Path("f/CLK", "g/D", 0.061)
    assert flowreport.worst_over_corners(paths, "setup") == ("slow", paths["setup", "slow"])
    assert flowreport.worst_over_corners(paths, "hold") == ("fast", paths["hold", "fast"])


@pytest.mark.parametrize("slow, fast, corner", [(-0.25, 0.10, "slow"), (0.10, -0.25, "fast")])
def test_worst_of_two_corners_in_both_orders(slow, fast, corner):
    slacks = dict(KNOWN)
    slacks["setup", "slow"] = [("a/CLK", "b/D", slow)]
    slacks["setup", "fast"] = [("a/CLK", "b/D", fast)]
    picked, path = flowreport.worst_over_corners(flowreport.corner_paths(report(slacks)), "setup")
    assert (picked, path.slack) == (corner, -0.25)


def test_worst_path_among_groups_in_both_orders():
    for paths in ([("a/CLK", "b/D", 1.5), ("c/CLK", "d/D", -0.5)],
                  [("c/CLK", "d/D", -0.5), ("a/CLK", "b/D", 1.5)]):
        path = flowreport.worst_path(check_section("setup", "slow", paths), "setup")
        assert (path.end, path.slack) == ("d/D", -0.5)


def test_missing_corner_fails():
    text = report(KNOWN).replace("==== hold fast", "==== hold typical")
    with pytest.raises(MeasureError):
        flowreport.corner_paths(text)


def test_garbled_slack_fails():
    text = report(KNOWN).replace("0.118\n", "nan\n", 1)
    with pytest.raises(MeasureError):
        flowreport.corner_paths(text)


def test_worst_slack_must_match_a_path():
    text = report(KNOWN).replace("0.061\n", "0.610\n", 1)
    with pytest.raises(MeasureError):
        flowreport.corner_paths(text)


def test_no_path_fails():
    with pytest.raises(MeasureError):
        flowreport.worst_path("Group                                   Slack\nclk_ref"
                              "                                 0.100\n\nNo paths found.\n", "setup")


# --------------------------------------------------------------------------
# Routing and size
# --------------------------------------------------------------------------

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_last_route_and_antenna_counts():
    assert flowreport.route_violations(ROUTE_LOG) == 1
    assert flowreport.antenna_violations(ROUTE_LOG) == (0, 0)


def test_route_log_without_counts_fails():
    with pytest.raises(MeasureError):
        flowreport.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(MeasureError):
        flowreport.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_route_count_fails():
    with pytest.raises(MeasureError):
        flowreport.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_unrouted_and_size():
    text = report(KNOWN, unrouted=2)
    assert flowreport.unrouted_nets(text) == 2
    assert flowreport.size(text) == (4321, 45678.9)
    with pytest.raises(MeasureError):
        flowreport.unrouted_nets(text.replace("unrouted nets 2", "unrouted nets two"))
    with pytest.raises(MeasureError):
        flowreport.size(text.replace("Design area", "Area"))
