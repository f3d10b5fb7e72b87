import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guatap.convert import decode, main, read_words, sweep_figures
from guatap.waveform import write_wrdata

ROOT = Path(__file__).parent.parent
VDDD = 1.2
PERIOD = 2.5065e-9
FIRST = 5e-9
NAMES = ["time"] + [f"v(q{j})" for j in range(32)]


def sweep(start, step, count=64):
    return [int(np.floor(start + n * step)) % 32 for n in range(count)]


def word_for(code):
    word = np.zeros(32, dtype=int)
    word[[(code - k) % 32 for k in range(16)]] = 1
    return word


def write_words(path, words, high=VDDD, low=0.0):
    # each word appears 0.5 ns after its FREF edge with 50 ps edges
    words = [np.asarray(word) for word in words]
    times = [0.0]
    rows = [words[0]]
    for n, word in enumerate(words):
        change = FIRST + n * PERIOD + 0.5e-9
        times += [change - 25e-12, change + 25e-12]
        rows += [rows[-1], word]
    times.append(FIRST + len(words) * PERIOD + 0.5e-9)
    rows.append(words[-1])
    levels = np.where(np.array(rows) == 1, high, low)
    write_wrdata(path, NAMES, [np.array(times)] + list(levels.T))
    return path


def convert(capsys, path, *options):
    code = main([str(path), "--first", str(FIRST), "--vddd", str(VDDD), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_ideal_sweep_from_mid_code(tmp_path, capsys):
    codes = sweep(13.5, 0.5)
    path = write_words(tmp_path / "convert.txt", [word_for(code) for code in codes])
    code, figures, _ = convert(capsys, path)
    assert code == 0
    assert figures == {"codes_seen": 32, "backsteps": 0, "wraps": 1, "first_code": 13}

    lines = (tmp_path / "codes.txt").read_text().splitlines()
    assert len(lines) == 64
    n, at, first, word = lines[0].split()
    assert (n, first) == ("0", "13")
    assert float(at) == pytest.approx(FIRST + 1.25e-9)
    assert word == "11" + "0" * 16 + "1" * 14
    assert lines[63].split()[2] == str(codes[63])


def test_reversed_sweep(tmp_path, capsys):
    codes = sweep(13.5, 0.5)[::-1]
    path = write_words(tmp_path / "convert.txt", [word_for(code) for code in codes])
    code, figures, _ = convert(capsys, path)
    assert code == 0
    # 32 decreases and a backward wrap, which is two wraps short of one forward wrap
    assert figures["wraps"] == -1
    assert figures["backsteps"] == 34


def test_stuck_converter(tmp_path, capsys):
    path = write_words(tmp_path / "convert.txt", [word_for(7)] * 64)
    code, figures, _ = convert(capsys, path)
    assert code == 0
    assert figures == {"codes_seen": 1, "backsteps": 1, "wraps": 0, "first_code": 7}


def missing_code(codes):
    return [19 if code == 20 and k == codes.index(20) else 21 if code == 20 else code
            for k, code in enumerate(codes)]


def bubble(codes):
    return codes[:30] + [codes[30] - 1] + codes[31:]


@pytest.mark.parametrize("change, seen, backsteps", [
    (missing_code, 31, 0),
    (bubble, 32, 1),
    (lambda codes: bubble(missing_code(codes)), 31, 1),
])
def test_missing_code_and_bubble(change, seen, backsteps):
    codes = change(sweep(13.5, 0.5))
    figures = sweep_figures(codes)
    assert figures["codes_seen"] == seen
    assert figures["backsteps"] == backsteps
    assert figures["wraps"] == 1


def test_one_backstep_mid_sweep():
    codes = sweep(13.5, 0.5)
    codes = codes[:32] + [(code - 1) % 32 for code in codes[32:]]
    assert codes[31] - codes[32] == 1
    figures = sweep_figures(codes)
    assert figures["backsteps"] == 1
    assert figures["wraps"] == 1


def test_two_wraps(tmp_path, capsys):
    codes = sweep(3, 1)
    path = write_words(tmp_path / "convert.txt", [word_for(code) for code in codes])
    code, figures, _ = convert(capsys, path)
    assert code == 0
    assert figures == {"codes_seen": 32, "backsteps": 1, "wraps": 2, "first_code": 3}


def test_words_without_single_boundary(tmp_path, capsys):
    words = [word_for(code) for code in sweep(13.5, 0.5)]
    words[10] = word_for(13)
    words[10][[5, 6]] = 0
    words[20] = np.zeros(32, dtype=int)
    path = write_words(tmp_path / "convert.txt", words)
    code, figures, err = convert(capsys, path)
    assert code == 0
    assert figures == {}
    assert "conversion 10 " in err
    assert "".join(str(bit) for bit in words[10][::-1]) in err
    assert "conversion 20 " in err and "0" * 32 in err
    assert "conversion 11 " not in err


def test_decode():
    assert decode(word_for(0)) == 0
    assert decode(word_for(31)) == 31
    assert decode(np.ones(32, dtype=int)) is None
    assert decode(np.zeros(32, dtype=int)) is None


@pytest.mark.parametrize("high, low, expected", [
    (0.55 * VDDD, 0.45 * VDDD, {"codes_seen": 32, "backsteps": 0, "wraps": 1, "first_code": 13}),
    (0.45 * VDDD, 0.0, {}),
    (VDDD, 0.55 * VDDD, {}),
])
def test_threshold_is_half_vddd(tmp_path, capsys, high, low, expected):
    words = [word_for(code) for code in sweep(13.5, 0.5)]
    path = write_words(tmp_path / "convert.txt", words, high, low)
    code, figures, _ = convert(capsys, path)
    assert code == 0
    assert figures == expected


def test_read_time_interpolates():
    # at 40% of the interval the interpolated levels give code 1, while the nearest or the
    # previous sample would give all zeros
    time = np.array([0.0, 1e-9])
    start = np.where(np.arange(32) < 2, 0.4, 0.0) * VDDD
    end = np.where(np.arange(32) < 2, 0.9, 0.0) * VDDD
    bits = [np.array([a, b]) for a, b in zip(start, end)]
    word = read_words(time, bits, [0.4e-9], VDDD / 2)[0]
    assert decode(word) == 1
    assert read_words(time, bits, [0.2e-9], VDDD / 2)[0].sum() == 0


def test_missing_column(tmp_path, capsys):
    path = write_words(tmp_path / "convert.txt", [word_for(5)] * 64)
    code, figures, err = convert(capsys, path, "--q-pattern", "v(xtdc.q{j})")
    assert code == 1 and figures == {}
    assert err.startswith("error:")

    text = path.read_text().replace("v(q31)", "v(qx)")
    path.write_text(text)
    code, figures, err = convert(capsys, path)
    assert code == 1 and figures == {}


def test_short_file_fails(tmp_path, capsys):
    path = write_words(tmp_path / "convert.txt", [word_for(5)] * 30)
    code, figures, err = convert(capsys, path)
    assert code == 1 and figures == {}
    assert "outside the file" in err


@pytest.mark.parametrize("text", [None, "", " time v(q0)\n", "garbled"])
def test_bad_input_fails(tmp_path, capsys, text):
    path = tmp_path / "convert.txt"
    if text == "garbled":
        write_words(path, [word_for(5)] * 64)
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e+00", "e+0O", 1)
        path.write_text("\n".join(lines) + "\n")
    elif text is not None:
        path.write_text(text)
    code, figures, err = convert(capsys, path)
    assert code == 1
    assert figures == {}
    assert err.startswith("error:")


def with_line(path, error, stop=None):
    """adds P0 rising every CKV period and P8 one period plus error later, P8 stopping at stop"""
    from guatap.waveform import read_wrdata
    table = read_wrdata(path)
    period = 1 / 2.4e9
    end = table.time[-1]
    rises = np.arange(0.1e-9, end, period)
    times = np.unique(np.concatenate([table.time, rises - 10e-12, rises + 10e-12, rises + 200e-12,
                                      rises + 220e-12, rises + period + error - 15e-12,
                                      rises + period + error + 15e-12]))
    times = times[(times >= 0) & (times <= end)]

    def level(rise_times, width, edge):
        high = np.zeros_like(times)
        for rise in rise_times:
            high = np.maximum(high, np.clip(np.minimum((times - rise + edge) / (2 * edge),
                                                       (rise + width + edge - times) / (2 * edge)), 0, 1))
        return 1.2 * high

    p0 = level(rises, 200e-12, 10e-12)
    later = rises + period + error
    p8 = level(later if stop is None else later[later < stop], 180e-12, 15e-12)
    columns = [np.interp(times, table.time, table.data[:, k]) for k in range(1, table.data.shape[1])]
    write_wrdata(path, NAMES + ["v(p0)", "v(p8)"], [times] + columns + [p0, p8])
    return path


LINE = ["--p0", "v(p0)", "--p8", "v(p8)", "--vdd", "1.2"]


@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_locked_line(tmp_path, capsys, error):
    path = with_line(write_words(tmp_path / "convert.txt", [word_for(c) for c in sweep(13.5, 0.5)]), error)
    code, figures, _ = convert(capsys, path, *LINE)
    assert code == 0
    assert figures["line_error_ps"] == pytest.approx(3, abs=0.01)
    assert figures["line_error_mean_ps"] == pytest.approx(error * 1e12, abs=0.01)
    assert figures["backsteps"] == 0 and figures["codes_seen"] == 32


@pytest.mark.parametrize("error", [7e-12, -7e-12])
def test_unlocked_line_gives_no_codes(tmp_path, capsys, error):
    path = with_line(write_words(tmp_path / "convert.txt", [word_for(c) for c in sweep(13.5, 0.5)]), error)
    code, figures, err = convert(capsys, path, *LINE)
    assert code == 0
    assert figures == {"line_error_ps": pytest.approx(7, abs=0.01),
                       "line_error_mean_ps": pytest.approx(error * 1e12, abs=0.01)}
    assert "more than 6.5 ps" in err


def test_stopped_line_gives_nothing(tmp_path, capsys):
    path = with_line(write_words(tmp_path / "convert.txt", [word_for(c) for c in sweep(13.5, 0.5)]), 0,
                     stop=FIRST)
    code, figures, err = convert(capsys, path, *LINE)
    assert code == 0 and figures == {}
    assert "not locked" in err


def test_line_options_go_together(tmp_path, capsys):
    path = write_words(tmp_path / "convert.txt", [word_for(5)] * 64)
    code, figures, err = convert(capsys, path, "--p0", "v(q0)")
    assert code == 1 and err.startswith("error:")


def test_module_entry(tmp_path):
    path = write_words(tmp_path / "convert.txt", [word_for(code) for code in sweep(13.5, 0.5)])
    result = subprocess.run(
        [sys.executable, "-m", "guatap.convert", str(path), "--first", str(FIRST), "--vddd", "1.2"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "backsteps = 0" in result.stdout.splitlines()
    result = subprocess.run(
        [sys.executable, "-m", "guatap.convert", str(tmp_path / "absent.txt"), "--first", "0",
         "--vddd", "1.2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
