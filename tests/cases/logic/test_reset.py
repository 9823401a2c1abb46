#!/usr/bin/env python3
"""Known answers for the reset test's figure parsing."""
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "bench"))
import reset  # noqa: E402

GOOD = """check 1, reset asserted: 0 bits unknown, outputs 0000
checks = 5
x_outputs = 3
wrong_reset_values = 0
bits_checked = 110
active_bits_before_reset = 21
"""


def raises(text, says):
    try:
        reset.figures(text)
    except reset.ResetError as error:
        assert says in str(error), error
        return
    raise AssertionError("a bad testbench output was accepted")


def test_figures():
    found = reset.figures(GOOD)
    assert found == {"checks": 5, "x_outputs": 3, "wrong_reset_values": 0, "bits_checked": 110,
                     "active_bits_before_reset": 21}


def test_bad_output():
    raises(GOOD.replace("x_outputs = 3\n", ""), "x_outputs")
    raises(GOOD.replace("bits_checked = 110", "bits_checked = many"), "bits_checked")
    raises(GOOD + "x_outputs = 0\n", "twice")
    raises("", "checks")


def test_sources():
    files = reset.sources()
    assert files[0].endswith("rtl/rx_logic_pkg.sv") and files[-1].endswith("tb/reset_tb.sv")
    assert any(name.endswith("rtl/rx_logic.sv") for name in files)
    assert all(Path(name).exists() for name in files)


if __name__ == "__main__":
    test_figures()
    test_bad_output()
    test_sources()
    print("reset tests passed")
