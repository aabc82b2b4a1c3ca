import os
from pathlib import Path

import pytest

from jackdaw import flow, logic
from jackdaw.logic import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# routing

def test_clean_route_counts_nothing():
    assert flow.route_violations(case("route_drc_clean.rpt"), case("route_clean.json")) == 0


def test_markers_are_counted():
    assert flow.route_violations(case("route_drc_markers.rpt"), case("route_markers.json")) == 12


def test_report_and_metrics_must_agree():
    with pytest.raises(BenchError, match="markers"):
        flow.route_violations(case("route_drc_clean.rpt"), case("route_markers.json"))
    with pytest.raises(BenchError, match="markers"):
        flow.route_violations(case("route_drc_markers.rpt"), case("route_clean.json"))


def test_truncated_metrics_fail():
    with pytest.raises(BenchError):
        flow.route_violations(case("route_drc_clean.rpt"), case("route_truncated.json"))


def test_metrics_without_the_count_fail():
    with pytest.raises(BenchError):
        flow.route_violations(case("route_drc_clean.rpt"), '{"detailedroute__route__net": 157}')
    with pytest.raises(BenchError):
        flow.route_violations(case("route_drc_clean.rpt"),
                              '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}')


def test_antenna_nets_add_to_the_markers():
    metrics = case("route_clean.json").replace('"detailedroute__antenna__violating__nets": 0',
                                               '"detailedroute__antenna__violating__nets": 2')
    assert flow.route_violations(case("route_drc_clean.rpt"), metrics) == 2


# slack

def test_slack_of_each_corner():
    assert flow.worst_slack(case("sta_slow.log"), "max") == pytest.approx(998.914)
    assert flow.worst_slack(case("sta_slow.log"), "min") == pytest.approx(0.880)
    assert flow.worst_slack(case("sta_fast.log"), "max") == pytest.approx(999.526)
    assert flow.worst_slack(case("sta_fast.log"), "min") == pytest.approx(0.239)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_picked_in_either_order(order):
    slacks = {corner: (flow.worst_slack(case(f"sta_{corner}.log"), "max"),
                       flow.worst_slack(case(f"sta_{corner}.log"), "min")) for corner in order}
    assert flow.worst_over_corners({corner: pair[0] for corner, pair in slacks.items()}) == pytest.approx(998.914)
    assert flow.worst_over_corners({corner: pair[1] for corner, pair in slacks.items()}) == pytest.approx(0.239)


def test_negative_slack_wins():
    assert flow.worst_over_corners({"slow": -0.2, "fast": 0.1}) == -0.2
    assert flow.worst_over_corners({"fast": 0.1, "slow": -0.2}) == -0.2


def test_no_corner_fails():
    with pytest.raises(BenchError):
        flow.worst_over_corners({})


def test_truncated_timing_log_fails():
    assert flow.worst_slack(case("sta_truncated.log"), "max") == pytest.approx(999.526)
    with pytest.raises(BenchError):
        flow.worst_slack(case("sta_truncated.log"), "min")


def test_untimed_or_repeated_slack_fails():
    with pytest.raises(BenchError, match="nothing is timed"):
        flow.worst_slack("worst slack min INF\n", "min")
    with pytest.raises(BenchError):
        flow.worst_slack("worst slack min 0.3\nworst slack min 0.2\n", "min")
    with pytest.raises(BenchError):
        flow.worst_slack("", "max")


def test_unannotated_drivers_are_listed():
    assert flow.unannotated_drivers(case("sta_unannotated.log")) == ["clkload0/X", "clkload1/Y", "_110_/X"]
    assert flow.unannotated_drivers(case("sta_slow.log")) == []
    with pytest.raises(BenchError):
        flow.unannotated_drivers("worst slack max 1.0\n")


def test_only_dangling_outputs_may_lack_parasitics():
    netlist = case("routed_excerpt.v")
    assert flow.floating(netlist, "clkload0/X")
    assert flow.floating(netlist, "clkload1/Y")
    assert not flow.floating(netlist, "_110_/X")
    assert not flow.floating(netlist, "code[3]$_DFFE_PN0P_/Q")
    with pytest.raises(BenchError):
        flow.floating(netlist, "_999_/X")


def test_warnings_are_caught():
    output = "Found 0 unannotated drivers.\nWarning 366: t.tcl line 5, port 'nothere' not found.\n"
    assert flow.warnings(output) == ["Warning 366: t.tcl line 5, port 'nothere' not found."]
    assert flow.warnings(case("sta_slow.log")) == []


# power

def test_power_total():
    assert flow.power_nw(case("sta_power.log")) == pytest.approx(3.7675)
    assert flow.unannotated_activity(case("sta_power.log")) == 0


def test_truncated_power_report_fails():
    with pytest.raises(BenchError):
        flow.power_nw(case("sta_power_truncated.log"))


def test_power_total_must_add_up():
    with pytest.raises(BenchError):
        flow.power_nw(case("sta_power.log").replace("3.7675e-09 100.0%", "3.7675e-08 100.0%"))


def test_power_run_must_hold_the_base_mode(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "routed_gate_level", lambda *args: (1200, 0, 0, "1200 passed, 0 failed\n"))
    with pytest.raises(BenchError, match="base mode"):
        flow.logic_power(tmp_path, "base")


@pytest.mark.parametrize("mode, other", [("base", "cds"), ("cds", "base")])
def test_power_run_must_hold_its_own_mode(tmp_path, monkeypatch, mode, other):
    monkeypatch.setattr(flow, "routed_gate_level", lambda *args: (1200, 0, 0, case(f"logic_{other}_mode.log")))
    with pytest.raises(BenchError, match=f"{mode} mode"):
        flow.logic_power(tmp_path, mode)


@pytest.mark.parametrize("mode, plusarg", [("base", "+base_mode"), ("cds", "+cds_mode")])
def test_power_run_is_read_after_its_own_mode(tmp_path, monkeypatch, mode, plusarg):
    runs = []

    def run(folder, extra, plusargs):
        runs.append(plusargs)
        return 1200, 0, 0, case(f"logic_{mode}_mode.log")

    monkeypatch.setattr(flow, "routed_gate_level", run)
    with pytest.raises(BenchError, match="no VCD"):
        flow.logic_power(tmp_path, mode)
    assert runs == [[plusarg]]


def test_polarity_counts():
    assert flow.polarities(case("logic_base_mode.log")) == (10, 0)
    assert flow.polarities(case("logic_cds_mode.log")) == (7, 3)


def test_missing_or_garbled_polarity_counts_fail():
    with pytest.raises(BenchError):
        flow.polarities("failures = 0\n")
    with pytest.raises(BenchError):
        flow.polarities(case("logic_cds_mode.log").replace("1 3 times", "1 three times"))
    with pytest.raises(BenchError):
        flow.polarities(case("logic_cds_mode.log") * 2)


def test_power_runs_must_convert_their_polarities(tmp_path, monkeypatch):
    cds_without_pol_1 = case("logic_cds_mode.log").replace("0 7 times, 1 3 times", "0 10 times, 1 0 times")
    base_with_pol_1 = case("logic_base_mode.log").replace("0 10 times, 1 0 times", "0 7 times, 1 3 times")
    for mode, output in [("cds", cds_without_pol_1), ("base", base_with_pol_1)]:
        monkeypatch.setattr(flow, "routed_gate_level", lambda *args, output=output: (1200, 0, 0, output))
        with pytest.raises(BenchError, match="pol = 1"):
            flow.logic_power(tmp_path, mode)


def test_power_of_the_routed_logic_in_both_modes(tmp_path):
    power = {mode: flow.logic_power(tmp_path, mode) for mode in flow.MODES}
    assert all(1.0 < value < 20.0 for value in power.values()), power


def test_missing_activity_report_fails():
    with pytest.raises(BenchError):
        flow.unannotated_activity(case("sta_slow.log"))
    with pytest.raises(BenchError, match="no pin"):
        flow.unannotated_activity("vcd             0\nunannotated   557\n")


# routed build

@pytest.fixture
def build(tmp_path, monkeypatch):
    source = tmp_path / "sar_logic.sv"
    source.write_text("module sar_logic; endmodule\n")
    monkeypatch.setattr(logic, "FLOW", tmp_path / "flow")
    monkeypatch.setattr(logic, "FLOW_SOURCES", [source])
    return tmp_path


def test_missing_build_fails(build):
    with pytest.raises(BenchError, match="missing"):
        logic.built("results/6_final.v")
    with pytest.raises(BenchError, match="missing"):
        flow.main()


def test_stale_build_fails(build):
    result = build / "flow/results/6_final.v"
    result.parent.mkdir(parents=True)
    result.write_text("")
    os.utime(result, (1, 1))
    with pytest.raises(BenchError, match="older"):
        logic.built("results/6_final.v")


def test_fresh_build_is_read(build):
    result = build / "flow/results/6_final.v"
    result.parent.mkdir(parents=True)
    result.write_text("")
    assert logic.built("results/6_final.v") == result
