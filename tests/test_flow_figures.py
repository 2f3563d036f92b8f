import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 99.
Viol/Layer      Metal2 Metal3
Metal Spacing       53      1
Short               44      1
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Unrouted nets: 0
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
Design area 21223 um^2 54% utilization.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_0827_ net:VSS
\tbbox = (108.8600, 105.6950) - (109.0600, 105.9850) on Layer Metal2
violation type: Short
\tsrcs: net:net288 net:data_q\\[5\\]
\tbbox = (87.2600, 118.7150) - (87.4600, 119.0050) on Layer Metal2
"""

TIMING_LOG = """unannotated_nets = 0
worst slack max 5.7907
worst slack min 0.4694
"""

POWER_LOG = """Annotated 4302 pin activities.
vcd          4302
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.347469e-04 4.539954e-06 9.269955e-08 5.393796e-04  60.7%
Combinational        4.041383e-05 2.100774e-05 1.626182e-07 6.158419e-05   6.9%
Clock                1.805515e-04 1.072984e-04 3.457192e-08 2.878845e-04  32.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.557120e-04 1.328462e-04 2.898905e-07 8.888481e-04 100.0%
                            85.0%        14.9%         0.0%
"""

TONE_LOG = """calibration_cycles = 427
cal_err = 0
VCD info: dumpfile tone_activity.vcd opened for output.
tone_cycles = 512
mismatches = 0
"""


# ROUTING

def test_clean_route():
    assert flow.drc_violations("", ROUTE_LOG) == 0
    assert flow.antenna_violations(ROUTE_LOG) == 0
    assert flow.unrouted_nets(ROUTE_LOG) == 0


def test_listed_violations_are_counted():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.drc_violations(DRC_REPORT, log) == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(DRC_REPORT, ROUTE_LOG)


def test_later_counts_win():
    log = ROUTE_LOG + "[INFO ANT-0002] Found 3 net violations.\nUnrouted nets: 4\n"
    assert flow.antenna_violations(log) == 3
    assert flow.unrouted_nets(log) == 4


@pytest.mark.parametrize("reader", [flow.antenna_violations, flow.unrouted_nets,
                                    lambda log: flow.drc_violations("", log)])
def test_missing_route_counts_fail(reader):
    with pytest.raises(flow.FlowError):
        reader("[INFO DRT-0198] Complete detail routing.\n")


# TIMING

def test_worst_slacks():
    assert flow.worst_slacks(TIMING_LOG) == (5.7907, 0.4694)
    assert flow.unannotated_nets(TIMING_LOG) == 0


def test_negative_slack():
    assert flow.worst_slacks(TIMING_LOG.replace("min 0.4694", "min -0.0213"))[1] == -0.0213


@pytest.mark.parametrize("text", ["", "worst slack max 5.7907\n", "worst slack max 5.79\nworst slack min nan?\n",
                                  TIMING_LOG.replace("0.4694", "INF-"), TIMING_LOG.replace("5.7907", "INF")])
def test_broken_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# POWER

def test_power():
    assert flow.total_power_mw(POWER_LOG) == pytest.approx(0.8888481)
    assert flow.annotated_share(POWER_LOG) == 1.0


@pytest.mark.parametrize("text", ["", POWER_LOG.replace("8.888481e-04 100.0%", ""),
                                  POWER_LOG.replace("8.888481e-04", "8.88x")])
def test_broken_power_fails(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text)


def test_missing_activity_fails():
    with pytest.raises(flow.FlowError):
        flow.annotated_share(POWER_LOG.replace("vcd          4302\n", ""))


# TONE

def test_tone():
    assert flow.tone_mismatches(TONE_LOG) == 0


@pytest.mark.parametrize("text", ["", TONE_LOG.replace("tone_cycles = 512\n", ""),
                                  "FAIL: cal_done did not rise within 1000 cycles\n" + TONE_LOG])
def test_broken_tone_fails(text):
    with pytest.raises(flow.FlowError):
        flow.tone_mismatches(text)
