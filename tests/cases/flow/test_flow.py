#!/usr/bin/env python3
"""Known answers for the flow bench's report readers, on excerpts of a real run's reports."""
import shutil
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "bench"))
import flow  # noqa: E402

RUN = HERE / "run"
REPORTS = RUN / flow.REPORTS
LOGS = RUN / flow.LOGS


def raises(function, text, says):
    try:
        function(text)
    except flow.FlowError as error:
        assert says in str(error), error
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


def test_run():
    found = flow.figures(RUN)
    assert found["violations"] == 0 and found["drc_markers"] == 0 and found["antenna_violations"] == 0
    assert found["period_ns"] == 1.6
    assert abs(found["derate_pct"] - 5) < 1e-9
    assert abs(found["setup_slack_slow_ns"] - 0.0578199) < 1e-9
    assert abs(found["hold_slack_slow_ns"] - 0.0473906) < 1e-9
    assert abs(found["setup_slack_fast_ns"] - 0.2141122) < 1e-9
    assert abs(found["hold_slack_fast_ns"] - 0.0231226) < 1e-9


def test_drc():
    text = (HERE / "drc_markers.rpt").read_text()
    assert flow.drc_markers(text) == 3
    assert flow.drc_markers("") == 0
    raises(flow.drc_markers, "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n", "not a marker")
    raises(flow.drc_markers, text.replace("violation type:", "violation kind:", 1), "not a marker")
    raises(flow.drc_markers, text + "Segmentation fault\n", "not a marker")


def test_route_log():
    text = (LOGS / "5_2_route.log").read_text()
    assert flow.route_log(text) == (0, 0)
    later = text + "[INFO DRT-0199]   Number of violations = 4.\n[INFO ANT-0002] Found 2 net violations.\n"
    assert flow.route_log(later) == (4, 2)
    raises(flow.route_log, text.replace("DRT-0199", "DRT-0000"), "DRC markers")
    raises(flow.route_log, text.replace("Found 0 net", "Found no net"), "antenna")


def test_final_report():
    text = (REPORTS / "6_finish.rpt").read_text()
    assert flow.final_counts(text) == {name: 0 for name in flow.FINAL_COUNTS}
    assert flow.final_worst_slack(text) == {"max": 57.82, "min": 23.12}
    swapped = text.replace("51.12   slack", "TEMP").replace("23.12   slack", "51.12   slack").replace("TEMP", "23.12   slack")
    assert flow.final_worst_slack(swapped)["min"] == 23.12
    assert flow.final_worst_slack(text.replace("23.12   slack (MET)", "-4.50   slack (VIOLATED)"))["min"] == -4.5
    assert flow.final_counts(text.replace("hold violation count 0", "hold violation count 7"))["hold_violations"] == 7
    raises(flow.final_counts, text.replace("max cap violation count 0", "max cap violation count many"), "max cap")
    raises(flow.final_counts, text + "setup violation count 2\n", "2 times")
    raises(flow.final_worst_slack, text.replace("worst slack max 57.82", "worst slack max"), "worst slack max")
    raises(flow.final_worst_slack, text.replace("slack (MET)", "slack"), "no hold path")


def test_corner_report():
    text = (REPORTS / "6_corners.rpt").read_text()
    found = flow.corner_report(text)
    assert abs(found["period"] - 1.6e-9) < 1e-21
    assert abs(found["setup_slow"] - 57.8199e-12) < 1e-18 and abs(found["hold_fast"] - 23.1226e-12) < 1e-18
    in_ns = text.replace("time unit ps", "time unit ns").replace("1600.0000", "1.6")
    for value in ("57.8199", "47.3906", "214.1122", "23.1226"):
        in_ns = in_ns.replace(value, str(float(value) / 1000))
    in_ns = flow.corner_report(in_ns)
    assert abs(in_ns["period"] - 1.6e-9) < 1e-21 and abs(in_ns["setup_slow"] - 57.8199e-12) < 1e-18
    raises(flow.corner_report, text.replace("time unit ps\n", ""), "time unit")
    raises(flow.corner_report, text.replace("corner fast hold", "corner typical hold"), "hold slack at fast")
    raises(flow.corner_report, text.replace("period 1600.0000", "period"), "period")
    raises(flow.corner_report, text.replace("57.8199", "5x.8"), "setup slack at slow")
    raises(flow.corner_report, text.replace("214.1122", "1000000000000000019884624838656.0000"), "no slack")
    raises(flow.corner_report, text.replace("47.3906", "-1600.0000"), "no slack")


def test_derate():
    sdc = (REPORTS / "6_corners.sdc").read_text()
    assert abs(flow.derate_pct(sdc) - 5) < 1e-9
    early = sdc.replace("-early 0.9500", "-early 0.9000")
    late = sdc.replace("-late 1.0500", "-late 1.1000")
    assert abs(flow.derate_pct(early) - 5) < 1e-9 and abs(flow.derate_pct(late) - 5) < 1e-9
    assert abs(flow.derate_pct(early.replace("-late 1.0500", "-late 1.0300")) - 3) < 1e-9
    assert abs(flow.derate_pct(late.replace("-early 0.9500", "-early 0.9800")) - 2) < 1e-9
    split = sdc.replace("set_timing_derate -early 0.9500",
                        "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -data -early 0.9500\n"
                        "set_timing_derate -net_delay -clock -early 0.9700")
    assert abs(flow.derate_pct(split) - 3) < 1e-9
    local = sdc + "set_timing_derate -late 1.0200 [get_cells {reset}]\n"
    assert abs(flow.derate_pct(local) - 2) < 1e-9
    # a factor the SDC leaves unset is 1.0
    assert flow.derate_pct(sdc.replace("set_timing_derate -late 1.0500\n", "")) == 0
    assert flow.derate_pct(sdc.replace("set_timing_derate -early 0.9500",
                                       "set_timing_derate -cell_delay -early 0.9500")) == 0
    assert flow.derate_pct(sdc.replace("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", "")) == 0
    raises(flow.derate_pct, sdc.replace("# Created by write_sdc", "# Created by hand"), "write_sdc")
    raises(flow.derate_pct, sdc.replace("create_clock", "# create_clock"), "write_sdc")
    raises(flow.derate_pct, sdc.replace("-late 1.0500", "-late"), "can't read")
    raises(flow.derate_pct, sdc.replace("-late 1.0500", "-late 5"), "no factor")


def test_missing():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(RUN, folder, dirs_exist_ok=True)
        assert flow.figures(folder)["violations"] == 0
        for name in ("6_corners.rpt", "6_finish.rpt", "6_corners.sdc", "5_route_drc.rpt"):
            moved = Path(folder) / flow.REPORTS / name
            moved.rename(moved.with_suffix(".gone"))
            raises(flow.figures, folder, "can't read")
            moved.with_suffix(".gone").rename(moved)
        (Path(folder) / flow.LOGS / "5_2_route.log").unlink()
        raises(flow.figures, folder, "can't read")


def test_cross_checks():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(RUN, folder, dirs_exist_ok=True)
        corners = Path(folder) / flow.REPORTS / "6_corners.rpt"
        corners.write_text(corners.read_text().replace("fast hold worst slack 23.1226", "fast hold worst slack 30.0000"))
        raises(flow.figures, folder, "worst hold slack, 30.00")
        shutil.copy(RUN / flow.REPORTS / "6_corners.rpt", corners)
        shutil.copy(HERE / "drc_markers.rpt", Path(folder) / flow.REPORTS / "5_route_drc.rpt")
        raises(flow.figures, folder, "3")


if __name__ == "__main__":
    test_run()
    test_drc()
    test_route_log()
    test_final_report()
    test_corner_report()
    test_derate()
    test_missing()
    test_cross_checks()
    print("flow tests passed")
