import re
from pathlib import Path

import numpy as np
import pytest

from guatap.trims import FINE_DWELL, FINE_START, FINE_WINDOWS, SAMPLE_WINDOWS, main, parse_windows, sources, windows_text

ROOT = Path(__file__).parent.parent
VDDD = 1.2


def levels(line):
    """time and value points of a pwl source line, with {vddd} as VDDD"""
    fields = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(text.rstrip("n")) * (1e-9 if text.endswith("n") else 1) for text in fields[0::2]]
    values = [VDDD if text == "{vddd}" else float(text) for text in fields[1::2]]
    return np.array(times), np.array(values)


def codes_at(lines, name, times):
    code = np.zeros(len(times), dtype=int)
    for bit in range(4):
        line = next(line for line in lines if line.startswith(f"V{name}{bit} "))
        points = levels(line)
        code += (np.interp(times, *points) > VDDD / 2).astype(int) << bit
    return code


@pytest.mark.parametrize("windows", [FINE_WINDOWS, [(3, 12), (12, 3), (15, 0), (0, 15)]])
def test_codes_in_every_window(windows):
    lines = sources(windows, FINE_START, FINE_DWELL)
    middles = FINE_START + (np.arange(len(windows)) + 0.5) * FINE_DWELL
    assert list(codes_at(lines, "trim", middles)) == [code for code, _ in windows]
    assert list(codes_at(lines, "offset", middles)) == [offset for _, offset in windows]
    # the loop settles at the first window's codes
    assert codes_at(lines, "trim", [0.0])[0] == windows[0][0]
    assert codes_at(lines, "offset", [0.0])[0] == windows[0][1]


def test_windows_round_trip():
    assert parse_windows(windows_text(FINE_WINDOWS)) == FINE_WINDOWS


@pytest.mark.parametrize("text", ["8", "8:8:8", "a:8", "16:0", "0:-1"])
def test_bad_windows(text):
    with pytest.raises(ValueError):
        parse_windows(text)


def test_committed_file_is_generated(tmp_path):
    main([str(tmp_path / "fine_trims.sp")])
    assert (tmp_path / "fine_trims.sp").read_text() == (ROOT / "bench" / "fine_trims.sp").read_text()


def test_bench_times_follow_the_schedule():
    # the deck stops a mismatch sample after its windows and a nominal run after all of them
    deck = (ROOT / "bench" / "fine.sp").read_text()
    stop = float(re.search(r"stop when time = ([0-9.]+)n", deck)[1]) * 1e-9
    end = float(re.search(r"^\.tran \S+ ([0-9.]+)n", deck, re.M)[1]) * 1e-9
    assert stop == pytest.approx(FINE_START + SAMPLE_WINDOWS * FINE_DWELL, abs=1e-12)
    assert end == pytest.approx(FINE_START + len(FINE_WINDOWS) * FINE_DWELL, abs=1e-12)
