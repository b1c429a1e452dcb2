"""Flow bench: timing and design rule reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Reports as flow/timing.tcl and flow/check_drc.tcl write them
SLOW = """corner slow
liberty sky130_fd_sc_hd__ss_100C_1v60.lib
setup_slack_ns -2.4449
hold_slack_ns 0.0873
setup_tns_ns -88.2989
cells 3570
"""

FAST = """corner fast
liberty sky130_fd_sc_hd__ff_n40C_1v95.lib
setup_slack_ns 2.7425
hold_slack_ns 0.1469
setup_tns_ns 0.0000
cells 3570
"""

CHECK = "check final\nmarkers 3\n"

# The checker's list of the final database, NS Metal where two pin access vias land on nor2b_1 outputs
NS_METAL = """violation type: NS Metal
\tsrcs: net:_0439_
\tbbox = (125.7750, 93.3750) - (125.8950, 93.4150) on Layer li1
violation type: NS Metal
\tsrcs: net:_0537_
\tbbox = (137.7350, 93.3750) - (137.8550, 93.4150) on Layer li1
"""

# The detailed router's log, cut to its counts
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 320.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 142.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 9538 um.
"""

# Three markers of the router's or the checker's list, from two shifted flip-flops
MARKERS = """violation type: Short
\tsrcs: inst:band\\[0\\]$_DFFE_PN0P_ net:net9
\tbbox = (140.9050, 130.9850) - (141.0750, 131.1050) on Layer li1
violation type: Short
\tsrcs: net:_0185_ inst:band\\[0\\]$_DFFE_PN0P_
\tbbox = (133.5450, 131.3250) - (133.6650, 131.4950) on Layer li1
violation type: Short
\tsrcs: inst:band\\[1\\]$_DFFE_PN0P_ net:net10
\tbbox = (137.6850, 136.4250) - (137.8550, 136.5450) on Layer li1
"""


def timing(corner, setup, hold):
    return f"corner {corner}\nliberty x.lib\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\ncells 10\n"


# Timing reports

def test_corner_slacks_are_read():
    assert bench.parse_timing(SLOW, "slow") == pytest.approx((-2.4449, 0.0873), abs=1e-9)
    assert bench.parse_timing(FAST, "fast") == pytest.approx((2.7425, 0.1469), abs=1e-9)


def test_worst_of_both_corners_is_taken():
    assert bench.worst_slack({"slow": SLOW, "fast": FAST}) == pytest.approx((-2.4449, 0.0873), abs=1e-9)


@pytest.mark.parametrize("slow, fast, expected", [
    ((1.25, 0.30), (3.5, 0.12), (1.25, 0.12)),
    ((3.5, 0.12), (1.25, 0.30), (1.25, 0.12)),
    ((-0.4, 0.08), (2.0, -0.02), (-0.4, -0.02)),
    ((2.0, -0.02), (-0.4, 0.08), (-0.4, -0.02)),
])
def test_worst_slack_in_either_order(slow, fast, expected):
    reports = {"slow": timing("slow", *slow), "fast": timing("fast", *fast)}
    assert bench.worst_slack(reports) == pytest.approx(expected, abs=1e-9)


def test_missing_corner_raises():
    with pytest.raises(bench.BenchError):
        bench.worst_slack({"slow": SLOW})


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("corner slow", "corner fast"),
    SLOW.replace("corner slow\n", ""),
    SLOW.replace("setup_slack_ns -2.4449\n", ""),
    SLOW.replace("hold_slack_ns 0.0873\n", ""),
    SLOW.replace("-2.4449", "nan"),
    SLOW.replace("-2.4449", "-2.44.49"),
    SLOW.replace("-2.4449", ""),
    SLOW.replace("-2.4449", "-2.4449 ns"),
    SLOW.replace("0.0873", "INF"),
    SLOW.replace("0.0873", "1e+30"),
    SLOW + "hold_slack_ns 0.5\n",
])
def test_missing_or_garbled_timing_raises(text):
    with pytest.raises(bench.BenchError):
        bench.parse_timing(text, "slow")


def test_garbled_corner_fails_the_worst_slack():
    with pytest.raises(bench.BenchError):
        bench.worst_slack({"slow": SLOW, "fast": FAST.replace("hold_slack_ns 0.1469", "hold_slack_ns")})


# Violations after detailed routing

def test_router_count_is_read():
    assert bench.parse_route(ROUTE_LOG.format(last=0), "") == 0
    assert bench.parse_route(ROUTE_LOG.format(last=3), MARKERS) == 3


@pytest.mark.parametrize("log, report", [
    ("", ""),
    (ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    (ROUTE_LOG.format(last=0).replace("Number of violations", "Number of shapes"), ""),
    (ROUTE_LOG.format(last="none"), ""),
    (ROUTE_LOG.format(last="-1"), ""),
    (ROUTE_LOG.format(last=0), MARKERS),
    (ROUTE_LOG.format(last=3), ""),
    (ROUTE_LOG.format(last=6), MARKERS),
])
def test_missing_garbled_or_disagreeing_router_count_raises(log, report):
    with pytest.raises(bench.BenchError):
        bench.parse_route(log, report)


# Check of the final database

def test_check_markers_are_read():
    assert bench.parse_check(CHECK, MARKERS) == 3
    assert bench.parse_check("check final\nmarkers 0\n", "") == 0


def test_ns_metal_markers_are_counted_as_found():
    assert bench.parse_check("check final\nmarkers 2\n", NS_METAL) == 2
    with pytest.raises(bench.BenchError):
        bench.parse_check("check final\nmarkers 0\n", NS_METAL)


@pytest.mark.parametrize("text, markers", [
    ("", MARKERS),
    ("markers 3\n", MARKERS),
    ("check final\n", MARKERS),
    ("check final\nmarkers three\n", MARKERS),
    ("check final\nmarkers 2.5\n", MARKERS),
    ("check final\nmarkers -3\n", MARKERS),
    ("check final\nmarkers 0\n", MARKERS),
    ("check final\nmarkers 6\n", MARKERS),
    (CHECK, ""),
    (CHECK + "markers 3\n", MARKERS),
])
def test_missing_garbled_or_disagreeing_check_raises(text, markers):
    with pytest.raises(bench.BenchError):
        bench.parse_check(text, markers)


def test_missing_report_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_report(tmp_path / "timing_slow.rpt")
