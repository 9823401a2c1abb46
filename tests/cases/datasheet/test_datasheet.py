#!/usr/bin/env python3
import contextlib
import io
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "tools"))
import datasheet  # noqa: E402
import tabulate  # noqa: E402


def fails(action):
    try:
        action()
    except datasheet.DatasheetError:
        return True
    return False


def rows():
    return {
        "margin": {"name": "margin", "figure": "lane.margin_mv", "min": 25, "unit": "mV", "locked": True},
        "margin_wire": {"name": "margin_wire", "figure": "lane.margin_mv", "min": 25, "unit": "mV",
                        "at": {"wire_load": 2.0}, "locked": False},
        "energy": {"name": "energy", "figure": "lane.energy_pj_per_bit", "max": 1.4, "corners": ["tt"], "locked": True},
        "loss": {"name": "loss", "figure": "channel.il_10g_db", "min": 15.75, "max": 16.25, "locked": True},
    }


def test_where():
    assert datasheet.where("ss", rows()["margin"]) == "ss"
    assert datasheet.where("tt", rows()["margin_wire"]) == "tt wire_load=2.0"
    assert datasheet.where("ss", {"at": {"temp": 0, "res_scale": 0.85}}) == "ss res_scale=0.85 temp=0"


def test_locked_status():
    values = {("margin", "tt"): 74.45, ("margin", "ss"): 24.9, ("energy", "tt"): 0.5}
    lines = datasheet.locked_table(rows(), values)
    margin = next(line for line in lines if line.startswith("| margin |"))
    energy = next(line for line in lines if line.startswith("| energy |"))
    loss = next(line for line in lines if line.startswith("| loss |"))
    assert "| 74.45 | 24.9 | — | — |" in margin and margin.endswith("| schematic | missed |")
    assert energy.endswith("| met |") and "| 0.5 | — | — | — |" in energy
    assert loss.endswith("| channel model | not measured |") and "≥ 15.75 and ≤ 16.25" in loss
    assert not any(line.startswith("| margin_wire |") for line in lines)


def test_wire_change():
    table = rows()
    saved = datasheet.WIRE_PAIRS
    datasheet.WIRE_PAIRS = (("margin", "margin_wire"),)
    try:
        values = {("margin", "tt"): 74.45, ("margin_wire", "tt wire_load=2.0"): 72.43,
                  ("margin", "ss"): 60.0, ("margin_wire", "ss wire_load=2.0"): 61.5}
        line = datasheet.wire_table(table, values)[2]
        assert "74.45 → 72.43 (-2.02)" in line and "60 → 61.5 (+1.5)" in line and "not measured" in line
        datasheet.WIRE_PAIRS = (("margin", "missing_wire"),)
        assert fails(lambda: datasheet.wire_table(table, values))
    finally:
        datasheet.WIRE_PAIRS = saved


def test_fill_and_missing_inputs():
    text = "a\n<!-- generated: one -->\nold\n<!-- end -->\nb\n"
    assert datasheet.fill(text, {"one": ["new 1", "new 2"]}) == "a\n<!-- generated: one -->\nnew 1\nnew 2\n<!-- end -->\nb\n"
    assert fails(lambda: datasheet.fill(text, {"two": ["x"]}))
    with tempfile.TemporaryDirectory() as folder:
        assert fails(lambda: datasheet.measured(folder))
        (Path(folder) / "spec").mkdir()
        (Path(folder) / "spec" / "values.csv").write_text("name,value\nx,1\n")
        assert fails(lambda: datasheet.measured(folder))
        (Path(folder) / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmargin,tt,74.45,mV,schematic\n")
        assert datasheet.measured(folder) == {("margin", "tt"): 74.45}
    assert fails(lambda: datasheet.by_pattern({"power_mw": "1"}, r"power_(\w+)_mw"))
    found = {"power_mw": "3", "power_tia_mw": "2", "power_blocks_mw": "3"}
    assert datasheet.by_pattern(found, r"power_(\w+)_mw", ("blocks",)) == [("tia", 2.0)]
    # a run without the offset bench, or one where it printed nothing at tt, has no offset table
    with tempfile.TemporaryDirectory() as folder:
        assert fails(lambda: datasheet.offset_table(folder))
        for corner in datasheet.CORNERS:
            (Path(folder) / "spec" / "offset" / corner).mkdir(parents=True)
        assert fails(lambda: datasheet.offset_table(folder))
        (Path(folder) / "spec" / "offset" / "tt" / "command.log").write_text("trimmed_mv = 8.556\nsigma_mv = 12.54\n")
        lines = datasheet.offset_table(folder)
        assert lines[2] == "| trimmed_mv | 8.556 | — | — | — |" and lines[3].startswith("| sigma_mv | 12.54 |"), lines


def test_tabulate_shares():
    # the tap's share after a toggle and after a repeat, and the lane's agreement on each set of bits,
    # each in its own row and read from the logs the benches print into
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        (spec / "dfe_ff" / "ss").mkdir(parents=True)
        (spec / "dfe_ff" / "ss" / "post.log").write_text("tap_fraction_toggle = 0.7855\ntap_fraction_repeat = 0.8012\n")
        (spec / "lane" / "ss").mkdir(parents=True)
        (spec / "lane" / "ss" / "command.log").write_text("model_error_pct = 40.27\nmodel_error_toggle_pct = 12.5\n"
                                                          "model_error_repeat_pct = 40.27\n")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            assert tabulate.main(folder) == 0
        text = out.getvalue()
    assert "| tap_fraction_toggle | 0.7855 |" in text and "| tap_fraction_repeat | 0.8012 |" in text, text
    assert "| model_error_toggle_pct | 12.5 |" in text and "| model_error_repeat_pct | 40.27 |" in text, text
    assert "| tap_fraction |" not in text
    # a figure the bench did not print shows as a dash, not a number
    assert "| tap_settle_ps | - |" in text


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("datasheet tests passed")
