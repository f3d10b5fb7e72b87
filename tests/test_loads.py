import re
from pathlib import Path

import pytest

SPICE = Path(__file__).parent.parent / "spice"


def devices(path, subckt):
    """device name to (model, w, l) of one subcircuit, with ng folded into w"""
    text = (SPICE / path).read_text()
    body = re.search(rf"^\.subckt {subckt} .*?$(.*?)^\.ends {subckt}", text, re.S | re.M)
    if body is None:
        raise AssertionError(f"no subcircuit {subckt} in {path}")
    found = {}
    for line in body[1].splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next((word for word in words if word.startswith("sg13_lv")), None)
        if model is None:
            continue
        size = dict(re.findall(r"(\w+)=([\w.{}]+)", line))
        found[words[0]] = (model, size["w"], size["l"], size.get("m", "1"))
    return found


def test_slice_dummy_copies_the_input_buffer():
    real = devices("fine_line.spice", "fine_slice")
    dummy = devices("vcdl.spice", "vcdl_input_dummy")
    for name in ("XAP", "XAN", "XAP2", "XAN2", "XIP", "XIN", "XIS"):
        assert dummy[name] == real[name], name


def test_slice_dummy_holds_nothing_the_slice_lacks():
    real = devices("fine_line.spice", "fine_slice")
    for name, device in devices("vcdl.spice", "vcdl_input_dummy").items():
        assert real.get(name) == device, name


def test_pfd_dummy_copies_the_pfd_input():
    assert devices("vcdl.spice", "vcdl_pfd_dummy") == devices("pfd.spice", "pfd_inv_in")


def test_pfd_clock_dummy_copies_the_pfd_clock_inverter():
    assert devices("vcdl.spice", "vcdl_pfd_clock") == devices("pfd.spice", "pfd_inv_clk")


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        devices("vcdl.spice", "nokit_dummy")
