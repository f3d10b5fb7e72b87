import numpy as np
import pytest

from guatap.skew import PHASES, main, point_figures, skew_figures
from guatap.waveform import write_wrdata

T = 1 / 2.4e9
VDD = 1.2
PS = 1e-12
SWING = 0.4


def ramp_wave(time, edges, low, high, rise, fall):
    """a signal toggling at edges (rising first), with linear rise and fall times"""
    wave = np.full(len(time), low)
    for k, at in enumerate(edges):
        target, edge = (high, rise) if k % 2 == 0 else (low, fall)
        start = low if k % 2 == 0 else high
        fraction = np.clip((time - at) / edge + 0.5, 0, 1)
        after = time >= at - edge / 2
        wave = np.where(after, start + (target - start) * fraction, wave)
    return wave


def line_record(intervals=None, converter=None, duty=None, lost=None, periods=12, polarity=1):
    """CKV, the stage outputs crossing every half period from 100 ps on, and each P rising
    converter[k] after its stage's upward crossing"""
    intervals = np.full(PHASES - 1, T / 8) if intervals is None else np.asarray(intervals)
    converter = np.full(PHASES, 110 * PS) if converter is None else np.asarray(converter)
    duty = np.full(PHASES, 0.5) if duty is None else np.asarray(duty)
    time = np.linspace(0, periods * T, periods * 4000 + 1)
    ckv_edges = np.arange(periods) * T
    ckv = ramp_wave(time, np.ravel(np.column_stack([ckv_edges, ckv_edges + T / 2])), 0, VDD, 20 * PS, 20 * PS)
    crossing = 100 * PS + np.concatenate([[0.0], np.cumsum(intervals)])
    positive, negative, phases = [], [], []
    for k in range(PHASES):
        edges = crossing[k] + np.arange(-1, periods) * T
        toggles = np.ravel(np.column_stack([edges, edges + T / 2]))
        # the stage's two outputs cross where the positive one rises through the negative one
        up = ramp_wave(time, toggles, VDD - SWING, VDD, 30 * PS, 30 * PS)
        down = 2 * VDD - SWING - up
        positive.append(up if polarity == 1 else down)
        negative.append(down if polarity == 1 else up)
        rises = edges + converter[k]
        if lost is not None and k == lost[0]:
            rises = np.delete(rises, lost[1])
        pulses = np.ravel(np.column_stack([rises, rises + duty[k] * T]))
        phases.append(ramp_wave(time, pulses, 0, VDD, 25 * PS, 40 * PS))
    return time, ckv, phases, positive, negative


def figures_of(polarity=1, analysed_polarity=None, **record):
    time, ckv, phases, positive, negative = line_record(polarity=polarity, **record)
    return point_figures(time, ckv, phases, positive, negative, VDD, T,
                         polarity if analysed_polarity is None else analysed_polarity)


@pytest.mark.parametrize("polarity", [1, -1])
def test_even_line(polarity):
    figures = figures_of(polarity)
    assert figures["edges_lost"] == 0 and figures["edges_extra"] == 0
    assert figures["converter_delay_max_ps"] == pytest.approx(110, abs=0.2)
    assert figures["converter_delay_spread_ps"] == pytest.approx(0, abs=0.2)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.2)
    assert figures["stage_delay_ps"] == pytest.approx(T / 8 / PS, abs=0.2)
    assert figures["interval_spread_ps"] == pytest.approx(0, abs=0.2)
    assert figures["line_periods"] == pytest.approx(1, abs=1e-3)
    assert figures["p8_error_ps"] == pytest.approx(0, abs=0.2)


def test_wrong_polarity_moves_the_delay_by_half_a_period():
    figures = figures_of(1, analysed_polarity=-1)
    assert figures["converter_delay_max_ps"] == pytest.approx(110 + T / 2 / PS, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_converter_and_duty_either_order(order):
    converter = np.array([110, 112, 108, 131, 110, 110, 110, 110, 109])[::order] * PS
    duty = np.array([0.5, 0.5, 0.44, 0.5, 0.5, 0.57, 0.5, 0.5, 0.5])[::order]
    figures = figures_of(converter=converter, duty=duty)
    assert figures["converter_delay_max_ps"] == pytest.approx(131, abs=0.2)
    assert figures["converter_delay_spread_ps"] == pytest.approx(23, abs=0.3)
    assert figures["duty_min_pct"] == pytest.approx(44, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(57, abs=0.2)
    k = 3 if order == 1 else 5
    assert figures[f"converter_delay_ps_{k}"] == pytest.approx(131, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_interval_spread_either_order(order):
    intervals = np.array([52, 52, 53.5, 52, 52, 51.2, 52, 52])[::order] * PS
    figures = figures_of(intervals=intervals)
    assert figures["interval_spread_ps"] == pytest.approx(2.3, abs=0.1)
    assert figures["p8_error_ps"] == pytest.approx((intervals.sum() - T) / PS, abs=0.2)
    assert figures["stage_delay_max_ps"] == pytest.approx(53.5, abs=0.2)


def test_long_line_pairs_each_interval():
    figures = figures_of(intervals=np.full(8, 1.3 * T / 8))
    assert figures["line_periods"] == pytest.approx(1.3, abs=1e-3)
    assert figures["stage_delay_ps"] == pytest.approx(1.3 * T / 8 / PS, abs=0.2)


def test_lost_edge():
    figures = figures_of(lost=(6, 5))
    assert figures["edges_lost"] == 1
    assert figures["edges_lost_6"] == 1
    assert "converter_delay_max_ps" not in figures


def point(line=1.0, lost=0, delay=110.0, low=48.0, high=52.0, spread=0.5):
    return {"edges_lost": lost, "edges_extra": 0, "converter_delay_max_ps": delay, "duty_min_pct": low,
            "duty_max_pct": high, "interval_spread_ps": spread, "line_periods": line}


def test_rows_over_points():
    points = {"clamp": point(0.55, delay=90, low=45), "lock": point(1.0, spread=0.7),
              "long": point(1.29, delay=125, high=58)}
    figures, reasons = skew_figures(points)
    assert reasons == []
    assert figures["edges_lost"] == 0
    assert figures["converter_delay_max_ps"] == 125
    assert figures["duty_min_pct"] == 45 and figures["duty_max_pct"] == 58
    assert figures["interval_spread_ps"] == 0.7
    assert figures["line_periods_long"] == 1.29


def test_point_off_its_target_gives_no_rows():
    points = {"clamp": point(0.55), "lock": point(1.0), "long": point(1.2)}
    figures, reasons = skew_figures(points)
    assert "edges_lost" not in figures and "converter_delay_max_ps" not in figures
    assert figures["line_periods_long"] == 1.2
    assert any("long" in reason for reason in reasons)


def test_lost_edges_add_up():
    points = {"clamp": point(0.55), "lock": point(1.0, lost=2), "long": point(1.3, lost=1)}
    figures, _ = skew_figures(points)
    assert figures["edges_lost"] == 3
    assert "converter_delay_max_ps" not in figures


def write_point(folder, name, **record):
    time, ckv, phases, positive, negative = line_record(**record)
    names = (["time", "v(ckv)"] + [f"v(p{k})" for k in range(PHASES)]
             + [f"v(xvcdl.op{k})" for k in range(PHASES)] + [f"v(xvcdl.on{k})" for k in range(PHASES)])
    write_wrdata(folder / f"skew_{name}.dat", names, [time, ckv] + phases + positive + negative)


def run_main(capsys, folder, *options):
    code = main([str(folder), "--vdd", str(VDD), *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    return code, figures, captured.err


def test_main_reads_three_points(tmp_path, capsys):
    write_point(tmp_path, "clamp", intervals=np.full(8, 0.6 * T / 8), periods=8)
    write_point(tmp_path, "lock", periods=8)
    write_point(tmp_path, "long", intervals=np.full(8, 1.3 * T / 8), converter=np.full(9, 130 * PS), periods=8)
    code, figures, _ = run_main(capsys, tmp_path)
    assert code == 0
    assert figures["edges_lost"] == 0
    assert figures["converter_delay_max_ps"] == pytest.approx(130, abs=0.2)
    assert figures["line_periods_clamp"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("fault", ["missing point", "missing column", "garbled", "short"])
def test_bad_input_fails(tmp_path, capsys, fault):
    for name in ("clamp", "lock", "long"):
        write_point(tmp_path, name, periods=3 if fault == "short" else 8)
    if fault == "missing point":
        (tmp_path / "skew_long.dat").unlink()
    elif fault == "missing column":
        text = (tmp_path / "skew_lock.dat").read_text().replace("v(xvcdl.on3)", "v(xvcdl.onx)")
        (tmp_path / "skew_lock.dat").write_text(text)
    elif fault == "garbled":
        lines = (tmp_path / "skew_clamp.dat").read_text().splitlines(keepends=True)
        lines[300] = lines[300].replace("e", "x", 1)
        (tmp_path / "skew_clamp.dat").write_text("".join(lines))
    code, figures, err = run_main(capsys, tmp_path)
    assert code == 1 and figures == {}
    assert err.startswith("error:")
