import numpy as np
import pytest

from guatap.fine import by_code, code_delays, fine_figures, main, rail_residual
from guatap.trims import FINE_WINDOWS, windows_text
from guatap.waveform import write_wrdata

T = 1 / 2.4e9
VDD = 1.2
EDGE = 15e-12
START = 2e-9
DWELL = 1.25e-9
SETTLE = 0.4e-9
TRIM = 1.7e-12
OFFSET_TRIM = 1.6e-12
PS = 1e-12
NAMES = ["time", "v(xtdc.p0)", "v(xtdc.p8)"] + [f"v(t{j})" for j in range(32)]


def tap_model(code, offset_code, step=None, error=None, offset=None, offset_trim=None, base=80e-12):
    """tap delays after the reference edge: slice i has its own step, span error, offset and
    offset trim step, behind a delay common to every tap"""
    step = np.full(8, T / 32) if step is None else np.asarray(step)
    error = np.zeros(8) if error is None else np.asarray(error)
    offset = np.zeros(8) if offset is None else np.asarray(offset)
    offset_trim = np.full(8, OFFSET_TRIM) if offset_trim is None else np.asarray(offset_trim)
    delays = np.zeros(32)
    for i in range(8):
        shift = offset[i] + offset_trim[i] * (offset_code - 8)
        delays[4 * i:4 * i + 4] = base + i * T / 8 + shift + np.arange(4) * step[i]
        delays[4 * i + 3] += error[i] + TRIM * (code - 8)
    return delays


def pwl(transitions, start_level, fall=EDGE):
    times = [0.0]
    values = [start_level]
    level = start_level
    for at, new in sorted(transitions):
        edge = EDGE if new > level else fall
        times += [at - edge / 2, at + edge / 2]
        values += [level, new]
        level = new
    return np.array(times), np.array(values)


def waveforms(windows=FINE_WINDOWS, duty=0.4, line_error=0.0, low=0.0, high=VDD, **model):
    """P0 rises every period, P8 one period plus line_error later, and each tap follows P0 with
    the delays of the codes applied then; taps turn back at low and high instead of the rails"""
    windows = list(windows)
    end = START + len(windows) * DWELL
    references = np.arange(START - 6.3 * T, end + T, T)
    ref = []
    phi8 = []
    taps = [[] for _ in range(32)]
    nominal = tap_model(8, 8, base=model.get("base", 80e-12))
    for reference in references:
        ref += [(reference, VDD), (reference + T / 2, 0.0)]
        phi8 += [(reference + T + line_error, VDD), (reference + T + line_error + 0.45 * T, 0.0)]
        # each tap takes the codes of the window it crosses in
        for j in range(32):
            c = min(max(int((reference + nominal[j] - START) // DWELL), 0), len(windows) - 1)
            delay = tap_model(*windows[c], **model)[j]
            taps[j] += [(reference + delay, high), (reference + delay + duty * T, low)]
    # taps fall three times slower than they rise, so a wrong threshold moves their timing
    signals = [pwl(ref, 0.0), pwl(phi8, 0.0, 2 * EDGE)] + [pwl(edges, low, 3 * EDGE) for edges in taps]
    grid = np.unique(np.concatenate([[0.0, end]] + [np.linspace(0, end, 20001)]
                                    + [times for times, _ in signals]))
    grid = grid[grid <= end]
    return grid, [np.interp(grid, times, values) for times, values in signals]


def analyse(windows=FINE_WINDOWS, center=7.5, **model):
    windows = list(windows)
    time, columns = waveforms(windows, **model)
    delays = code_delays(time, columns[0], columns[2:], VDD / 2, T, len(windows), START, DWELL, SETTLE)
    spans, shifts = by_code(delays, [code for code, _ in windows], [offset for _, offset in windows])
    return fine_figures(spans, T, 8, 3 * T / 32, center, shifts)


def test_ideal_taps():
    figures, reasons = analyse()
    assert reasons == []
    for name in ("step_mean_ps", "step_even_ps", "step_odd_ps", "step_min_ps", "step_max_ps"):
        assert figures[name] == pytest.approx(13.0208, abs=0.01)
    assert figures["span_error_ps"] == pytest.approx(0, abs=0.01)
    assert figures["trim_cover_ps"] == pytest.approx(7 * 1.7, abs=0.01)
    assert figures["trim_step_ps"] == pytest.approx(1.7, abs=0.01)
    assert figures["trim_reach_up_ps"] == pytest.approx(7.5 * 1.7, abs=0.01)
    assert figures["trim_reach_down_ps"] == pytest.approx(7.5 * 1.7, abs=0.01)
    assert figures["trim_reach_ps"] == pytest.approx(7.5 * 1.7, abs=0.01)
    for code in (0, 8, 15):
        assert figures[f"trim_step_ps_{code}"] == pytest.approx(1.7, abs=0.01)
    assert figures["offset_trim_step_ps"] == pytest.approx(1.6, abs=0.01)
    assert figures["offset_trim_reach_up_ps"] == pytest.approx(7.5 * 1.6, abs=0.01)
    assert figures["offset_trim_reach_down_ps"] == pytest.approx(7.5 * 1.6, abs=0.01)
    assert figures["offset_max_ps"] == pytest.approx(0, abs=0.01)


def test_integer_centre():
    figures, _ = analyse(center=8)
    assert figures["trim_reach_up_ps"] == pytest.approx(7 * 1.7, abs=0.01)
    assert figures["trim_reach_down_ps"] == pytest.approx(8 * 1.7, abs=0.01)
    assert figures["trim_reach_ps"] == pytest.approx(7 * 1.7, abs=0.01)


def test_windows_in_another_order():
    windows = [(8, 8)] + [(code, 8) for code in range(15, -1, -1) if code != 8] + [(8, 15), (8, 7), (8, 0)]
    figures, _ = analyse(windows=windows, center=8)
    assert figures["trim_reach_up_ps"] == pytest.approx(7 * 1.7, abs=0.01)
    assert figures["trim_reach_down_ps"] == pytest.approx(8 * 1.7, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(13.0208, abs=0.01)
    assert figures["offset_trim_reach_up_ps"] == pytest.approx(7 * 1.6, abs=0.01)


def test_uneven_trim_steps():
    # the steps at the ends of the code range come from their own neighbours
    windows = [(8, 8), (0, 8), (1, 8), (7, 8), (9, 8), (15, 8)]
    figures, _ = analyse(windows=windows)
    assert figures["trim_step_ps_0"] == pytest.approx(1.7, abs=0.01)
    assert figures["trim_step_ps_15"] == pytest.approx(1.7, abs=0.01)
    assert "offset_trim_step_ps" not in figures


def test_even_and_odd_steps():
    step = np.array([12, 14] * 4) * PS
    figures, _ = analyse(step=step)
    assert figures["step_mean_ps"] == pytest.approx(13, abs=0.01)
    assert figures["step_even_ps"] == pytest.approx(12, abs=0.01)
    assert figures["step_odd_ps"] == pytest.approx(14, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(12, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(14, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slice_either_order(order):
    # the best codes leave 0.8 ps on the first slice and 0.4 ps on the -3.0 ps slice, which
    # also has the least cover (11.9 - 3.0 ps)
    error = np.array([0.8, 0, 0, 0, 0, 0, 0, -3.0])[::order] * PS
    figures, _ = analyse(error=error)
    assert figures["span_error_ps"] == pytest.approx(0.8, abs=0.01)
    assert figures["trim_cover_ps"] == pytest.approx(8.9, abs=0.01)
    assert figures["trim_step_ps"] == pytest.approx(1.7, abs=0.01)


def test_span_out_of_reach():
    error = np.array([0, 0, 0, -15, 0, 0, 0, 0]) * PS
    figures, _ = analyse(error=error)
    assert figures["trim_cover_ps"] == pytest.approx(-3.1, abs=0.01)
    assert figures["span_error_ps"] == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_slice_offsets(order):
    offset = np.array([0, 1.0, 0, 0, -2.5, 0, 0, 0.3])[::order] * PS
    figures, _ = analyse(offset=offset)
    for i in range(8):
        assert figures[f"offset_ps_{i}"] == pytest.approx((offset[i] - offset[0]) / PS, abs=0.01)
    expected = np.max(np.abs(offset - offset[0])) / PS
    assert figures["offset_max_ps"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_offset_trim_either_order(order):
    steps = np.array([1.6, 1.6, 1.2, 1.6, 1.6, 1.6, 1.6, 2.0])[::order] * PS
    figures, _ = analyse(offset_trim=steps)
    assert figures["offset_trim_step_ps"] == pytest.approx(1.6, abs=0.01)
    assert figures["offset_trim_reach_ps"] == pytest.approx(7.5 * 1.2, abs=0.01)


@pytest.mark.parametrize("low, high, expected", [(0.008, VDD, 8), (0.0, VDD - 0.003, 3),
                                                 (0.003, VDD - 0.008, 8)])
def test_rail_residual(low, high, expected):
    time, columns = waveforms(low=low, high=high)
    residual = rail_residual(time, columns[2], VDD / 2, VDD, START, START + 4 * DWELL)
    assert residual * 1e3 == pytest.approx(expected, abs=0.01)


def test_rail_residual_needs_a_whole_half_period():
    time, columns = waveforms()
    assert rail_residual(time, columns[2], VDD / 2, VDD, START, START + 0.1 * T) is None


def write_case(path, **model):
    time, columns = waveforms(**model)
    write_wrdata(path, NAMES, [time] + columns)
    return path


def run_main(capsys, path, *options):
    code = main([str(path), "--vdd", str(VDD), "--start", str(START), "--dwell", str(DWELL),
                 "--settle", str(SETTLE), *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines())}
    return code, figures, captured.err


def test_main_reads_file(tmp_path, capsys):
    path = write_case(tmp_path / "fine.raw", error=np.array([0.5] * 8) * PS, line_error=2 * PS, low=0.004)
    code, figures, _ = run_main(capsys, path)
    assert code == 0
    assert figures["step_mean_ps"] == pytest.approx(13.0208 + 0.5 / 3, abs=0.01)
    assert figures["span_error_ps"] == pytest.approx(0.5, abs=0.01)
    assert figures["trim_reach_ps"] == pytest.approx(7.5 * 1.7, abs=0.01)
    assert figures["offset_trim_reach_ps"] == pytest.approx(7.5 * 1.6, abs=0.01)
    assert figures["line_error_ps"] == pytest.approx(2, abs=0.01)
    assert figures["line_error_mean_ps"] == pytest.approx(2, abs=0.01)
    assert figures["tap_residual_mv"] == pytest.approx(4, abs=0.01)

    rows = (tmp_path / "fine.txt").read_text().splitlines()
    assert len(rows) == len(FINE_WINDOWS) * 8
    code, offset, slice_, *delays = rows[1].split()
    assert (code, offset, slice_) == ("8", "8", "1")
    expected = (80e-12 + T / 8 + np.arange(4) * T / 32) / PS
    expected[3] += 0.5
    assert [float(value) for value in delays] == pytest.approx(expected, abs=0.05)


def test_taps_late_after_their_reference(tmp_path, capsys):
    # the taps trail P0 by 300 to 730 ps, so the reference edges of a window's whole rows
    # come before the window opens
    path = write_case(tmp_path / "fine.raw", error=np.array([0.5] * 8) * PS, base=300e-12)
    code, figures, _ = run_main(capsys, path)
    assert code == 0
    assert figures["step_mean_ps"] == pytest.approx(13.0208 + 0.5 / 3, abs=0.01)
    assert figures["trim_reach_ps"] == pytest.approx(7.5 * 1.7, abs=0.01)
    assert figures["offset_trim_reach_ps"] == pytest.approx(7.5 * 1.6, abs=0.01)


@pytest.mark.parametrize("line_error", [8 * PS, -8 * PS])
def test_unlocked_line_gives_no_step(tmp_path, capsys, line_error):
    path = write_case(tmp_path / "fine.raw", line_error=line_error)
    code, figures, err = run_main(capsys, path)
    assert code == 0
    assert figures["line_error_ps"] == pytest.approx(8, abs=0.01)
    assert figures["line_error_mean_ps"] == pytest.approx(line_error / PS, abs=0.01)
    assert "step_mean_ps" not in figures and "span_error_ps" not in figures
    assert "not" in err or "more than" in err


def test_stopped_line_gives_nothing(tmp_path, capsys):
    time, columns = waveforms()
    columns[1] = np.zeros_like(time)
    path = tmp_path / "fine.raw"
    write_wrdata(path, NAMES, [time] + columns)
    code, figures, err = run_main(capsys, path)
    assert code == 0 and figures == {}
    assert "not locked" in err


def test_reference_edge(tmp_path, capsys):
    # timed from the falling reference edge, tap 0 comes half a period earlier
    path = write_case(tmp_path / "fine.raw")
    run_main(capsys, path, "--ref-edge", "fall")
    first = float((tmp_path / "fine.txt").read_text().split()[3])
    assert first == pytest.approx(80 + T / 2 / PS, abs=0.01)


def test_sample_record_gives_the_cover(tmp_path, capsys):
    error = np.array([0, 0, 0, 0, 0, -3.0, 0, 0]) * PS
    path = write_case(tmp_path / "fine.raw", windows=FINE_WINDOWS[:3], error=error)
    code, figures, err = run_main(capsys, path)
    assert code == 0
    assert figures["trim_cover_ps"] == pytest.approx(8.9, abs=0.01)
    assert figures["step_mean_ps"] == pytest.approx(13.0208 - 1 / 8, abs=0.01)
    for name in ("span_error_ps", "trim_reach_ps", "trim_step_ps", "offset_trim_step_ps"):
        assert name not in figures
    assert "sample" in err


def test_sample_windows_must_hold_the_ends(tmp_path, capsys):
    windows = [(8, 8), (0, 8), (3, 8)] + [w for w in FINE_WINDOWS if w not in [(8, 8), (0, 8), (3, 8)]]
    path = write_case(tmp_path / "fine.raw", windows=windows[:3])
    code, figures, err = run_main(capsys, path, "--windows", windows_text(windows))
    assert code == 1 and figures == {}
    assert err.startswith("error:")


@pytest.mark.parametrize("written, listed", [(FINE_WINDOWS[:5], FINE_WINDOWS),
                                             (FINE_WINDOWS, list(FINE_WINDOWS) + [(8, 1)])])
def test_file_between_sample_and_whole(tmp_path, capsys, written, listed):
    path = write_case(tmp_path / "fine.raw", windows=written)
    code, figures, err = run_main(capsys, path, "--windows", windows_text(listed))
    assert code == 1 and figures == {}
    assert err.startswith("error:")


@pytest.mark.parametrize("fault", ["missing file", "missing column", "missing p8", "garbled", "empty",
                                   "header only"])
def test_bad_input_fails(tmp_path, capsys, fault):
    path = tmp_path / "fine.raw"
    options = []
    if fault == "missing column":
        write_case(path)
        options = ["--tap-pattern", "v(tap{j})"]
    elif fault == "missing p8":
        write_case(path)
        options = ["--p8", "v(xtdc.p9)"]
    elif fault == "garbled":
        write_case(path)
        lines = path.read_text().splitlines(keepends=True)
        lines[500] = lines[500].replace(".", ",", 1)
        path.write_text("".join(lines))
    elif fault == "empty":
        path.write_text("")
    elif fault == "header only":
        path.write_text(" ".join(NAMES) + "\n")
    code, figures, err = run_main(capsys, path, *options)
    assert code == 1 and figures == {}
    assert err.startswith("error:")


@pytest.mark.parametrize("options", [["--untrimmed", "16"], ["--center", "15.5"],
                                     ["--windows", "8:8,7:8,x:8"], ["--windows", "8:8,7:8,7:8"],
                                     ["--windows", "8:8,7:8,16:8"], ["--windows", "8:8,9:8"],
                                     ["--dwell", "0.3e-9"]])
def test_bad_options_fail(tmp_path, capsys, options):
    path = write_case(tmp_path / "fine.raw")
    code, figures, err = run_main(capsys, path, *options)
    assert code == 1 and figures == {}
    assert err.startswith("error:")
