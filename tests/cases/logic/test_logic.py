#!/usr/bin/env python3
"""Known answers for the logic bench's slice files, expected codes, figures and traces."""
import re
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "bench"))
import logic  # noqa: E402

HERE = Path(__file__).resolve().parent


def raises(call, *args, says=""):
    try:
        call(*args)
    except logic.LogicError as error:
        assert says in str(error), f"'{error}' does not say '{says}'"
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def linear_slice():
    """A slice with round numbers: 2 mV a trim code, 6 mV a tap code, 8 mV a threshold code, 3 mV an rterm
    code with code 8 at the target."""
    table = lambda step: [step * code for code in range(-31, 32)]
    return {
        "corner": "tt", "ui_ps": 50.0, "err_index": 12, "mission_ctle": 3, "phase_ps": -5.0, "cursor_first": -1,
        "cursors_mv": {code: [10.0, 200.0 - code, 60.0, 20.0, 8, 4, 2, 1, 0.5, 0.25] for code in range(16)},
        "cursors_gain1_mv": {code: [5.0, 100.0 - code, 30.0, 10.0, 4, 2, 1, 0.5, 0.25, 0.125] for code in range(16)},
        "tap_fraction_toggle": 0.4, "tap_fraction_repeat": 0.6, "noise_mv": 1.5, "noise_gain1_mv": 1.25,
        "offset_d_mv": -8.0, "offset_e_mv": 21.0, "tia_offset_mv": 3.0, "tia_offset_gain1_mv": 1.5,
        "memory_d_mv": 10.0, "memory_e_mv": 12.0, "rcal_offset_mv": 1.0, "rcal_noise_mv": 0.25,
        "tap_mv": table(6.0), "thr_mv": table(8.0), "trim_d_mv": table(2.0), "trim_e_mv": table(2.0),
        "rcal_mv": [3.0 * (8 - code) for code in range(16)],
    }


def test_tt_file():
    """The tt slice is written by the model (make slice), so its figures move with the circuits: this
    checks its shape and signs, not its values."""
    slice_ = logic.read_slice(HERE / "slice_tt.txt")
    mission = slice_["mission_ctle"]
    assert slice_["corner"] == "tt" and 0 <= mission <= 15 and slice_["cursor_first"] == -1
    assert sorted(slice_["cursors_mv"]) == list(range(16)) == sorted(slice_["cursors_gain1_mv"])
    for gain in (0, 1):
        h0, h1 = logic.cursor(slice_, mission, 0, gain), logic.cursor(slice_, mission, 1, gain)
        assert h0 > abs(h1) > 0, (gain, h0, h1)
    assert logic.cursor(slice_, mission, 0, 1) < logic.cursor(slice_, mission, 0), "the gain step adds gain"
    rcal = slice_["rcal_mv"]
    assert len(rcal) == 16 and all(later < earlier for earlier, later in zip(rcal, rcal[1:])), \
        "the replica's voltage must fall as the code rises"
    for table in ("tap_mv", "thr_mv", "trim_d_mv", "trim_e_mv"):
        values = slice_[table]
        assert len(values) == 63 and values[31] == 0.0, table
        assert all(later > earlier for earlier, later in zip(values, values[1:])), f"{table} is not monotonic"
    assert 0 < slice_["tap_fraction_toggle"] <= 1 and 0 < slice_["tap_fraction_repeat"] <= 1
    assert slice_["noise_mv"] > 0 and slice_["memory_d_mv"] >= 0 and slice_["memory_e_mv"] >= 0
    assert slice_["noise_gain1_mv"] > 0 and slice_["rcal_noise_mv"] >= 0


def test_round_trip():
    slice_ = linear_slice()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "slice.txt"
        logic.write_slice(slice_, path, "round trip")
        again = logic.read_slice(path)
    assert again == slice_, "a written slice file reads back different"


def test_ideal_codes():
    slice_ = linear_slice()
    # trims cancel the offsets: -8 mV needs +4 codes of 2 mV, +21 mV needs -10 or -11 (-10.5)
    codes = logic.ideal_codes(slice_, 3)
    assert codes["trim_d"] == 4, codes
    assert codes["trim_e"] in (-10, -11), codes
    # tap: 0.5 (the mean share) x 6 mV a code against h1 = 60 mV gives 20, whatever the bands
    assert codes["tap"] == 20, codes
    slice_["memory_e_mv"] = 40.0
    assert logic.ideal_codes(slice_, 3)["tap"] == 20
    slice_["tap_fraction_repeat"] = 1.0
    assert logic.ideal_codes(slice_, 3)["tap"] == 14
    # threshold against h0 = 197 mV with trim_e -10: 21 + 3 - 20 + 8 thr = 197 gives 24.125, so 24
    assert logic.ideal_codes(slice_, 3, trim_e=-10)["thr"] == 24
    # the threshold follows h0 of the CTLE code asked for (h0 = 200 - code): code 11 gives 189, thr 23
    assert logic.ideal_codes(slice_, 11, trim_e=-10)["thr"] == 23
    # with the gain step: h1 = 30 mV at a share of 0.7 gives tap 7.1, so 7; h0 = 97 mV less 21 + 1.5 - 20
    # gives thr 11.8, so 12
    codes = logic.ideal_codes(slice_, 3, trim_e=-10, gain=1)
    assert codes["tap"] == 7 and codes["thr"] == 12, codes
    # a positive offset needs a negative trim
    slice_["offset_d_mv"] = 8.0
    assert logic.ideal_codes(slice_, 3)["trim_d"] == -4


def test_term_outcomes():
    slice_ = linear_slice()
    rcal = slice_["rcal_mv"]
    # code 8 sits at the target; an offset of 1 mV leaves passes 8 and 7, far from the 0.25 mV noise
    assert logic.term_target(rcal) == 7
    assert logic.term_outcomes(rcal, 1.0, 0.25) == {8}
    # an offset of 4 mV moves the passes to 9 and 6, and the mean (16/2) cancels it
    assert logic.term_outcomes(rcal, 4.0, 0.25) == {8}
    # the replica 0.5 mV up and no offset: each pass's step at code 8 lies within 3 sigma, so each pass
    # ends on 7 or 8, and the mean on 7 or 8
    assert logic.term_outcomes([v + 0.5 for v in rcal], 0.0, 0.25) == {7, 8}
    # every impedance above the target ends at 15; none ends at 0
    assert logic.term_outcomes([10.0] * 16, 1.0, 0.25) == {15}
    assert logic.term_outcomes([-10.0] * 16, 1.0, 0.25) == {0}
    assert logic.term_target([-10.0] * 16) == 0


def test_garbled_files():
    text = (HERE / "slice_tt.txt").read_text()
    with tempfile.TemporaryDirectory() as folder:
        for name, garbled, line in logic.garbles(text):
            path = Path(folder) / "garbled.txt"
            path.write_text(garbled)
            # the shared reader names the line, or the end of the file where a line is missing
            says = "end of file" if line > len(garbled.splitlines()) else f":{line}:"
            raises(logic.read_slice, path, says=says)
        raises(logic.read_slice, Path(folder) / "none.txt", says="no slice file")
        path = Path(folder) / "more.txt"
        # whole lines replaced, since the model writes the file and its values move
        for pattern, line, says in (
            (r"err_index .*", "err_index 11", "err_index"),
            (r"mission_ctle .*", "mission_ctle 16", "mission_ctle"),
            (r"cursors_mv 3 ", "cursors_mv 2 ", "a second cursors_mv line"),
            (r"cursors_gain1_mv 3 ", "cursors_gain1_mv 16 ", "outside 0..15"),
            (r"cursors_gain1_mv 4 ", "cursors_gain1_mv 5 ", "a second cursors_gain1_mv line"),
            (r"noise_mv .*", "noise_mv nan", "not a finite number"),
            (r"noise_gain1_mv .*", "noise_gain1_mv -1", "must not be negative"),
            (r"tia_offset_gain1_mv .*", "tia_offset_gain1_mv", "one value"),
            (r"rcal_offset_mv .*", "rcal_offset_mv 2mV", "not a number"),
            (r"rcal_mv .*", "rcal_mv " + " ".join(["1"] * 17), "17 values"),
            (r"ui_ps .*", "ui_ps 0", "must be positive"),
            (r"memory_d_mv .*", "memory_d_mv -1", "must not be negative"),
            (r"corner .*", "corner tt ss", "one value"),
        ):
            bad = re.sub(f"(?m)^{pattern}", line, text, count=1)
            assert bad != text, f"no line {pattern!r} in the tt slice"
            path.write_text(bad)
            raises(logic.read_slice, path, says=says)
        # a version 2 file, and a file with a key missing
        path.write_text(text.replace("anolat_slice 3", "anolat_slice 2"))
        raises(logic.read_slice, path, says="'anolat_slice 3'")
        for key in ("rcal_noise_mv", "tia_offset_gain1_mv"):
            path.write_text(re.sub(f"(?m)^{key} .*\n", "", text))
            raises(logic.read_slice, path, says=f"end of file: no {key}")


def test_figures():
    text = "slice = tests/x.txt\nseed = 1\ntap_code = -13\nprbs31_bits = 10000160\nphase = -5.5e-1\nnoise\n"
    figures = logic.parse_figures(text)
    assert figures == {"slice": "tests/x.txt", "seed": 1, "tap_code": -13, "prbs31_bits": 10000160, "phase": -0.55}
    assert logic.need(figures, "tap_code", "seed") == [-13, 1]
    raises(logic.need, figures, "thr_code", says="thr_code")
    raises(logic.need, figures, "slice", says="slice")
    raises(logic.parse_figures, "tap_code = 1\ntap_code = 2\n", says="twice")


def test_trace():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trace.csv"
        path.write_text("# slice tests/cases/logic/slice_tt.txt seed 3\nword,state,cal,ctle,tap,thr,trim_d,trim_e,flags\n"
                        "9,1,1,7,0,0,0,0,0\n10,2,1,7,0,0,-1,0,0\n")
        name, seed, data = logic.read_trace(path)
        assert name == "tests/cases/logic/slice_tt.txt" and seed == 3
        assert data["word"] == [9, 10] and data["trim_d"] == [0, -1] and data["state"] == [1, 2]
        path.write_text("word,state\n1,2\n")
        raises(logic.read_trace, path, says="not a training trace")
        path.write_text("# slice a seed 1\nword,state,cal,ctle,tap,thr,trim_d,trim_e,flags\n1,2,3\n")
        raises(logic.read_trace, path, says="wrong number")
        path.write_text("# slice a seed 1\nword,state,cal,ctle,tap,thr,trim_d,trim_e,flags\n1,2,3,4,5,6,7,8,x\n")
        raises(logic.read_trace, path, says="not an integer")


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("logic tests passed")
