import numpy as np
import pytest

from guatap.startup import main, startup_figures
from guatap.waveform import write_wrdata

T = 1 / 2.4e9
EDGE = 20e-12
NAMES = (["time", "v(vramp)", "v(xtdc.xpfd.run)"] + [f"v(p{k})" for k in range(9)]
         + ["v(xtdc.xbias.vr)"])


def pulses(rises, width, high, edge=EDGE):
    times = []
    values = []
    for rise in rises:
        times += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def scenario(delay, vdd=1.2, ramp_time=100e-9, ramp_top=None, ready=80e-9, cycles=700,
             bias_rise=120e-9, gate=True):
    """signals of a start-up with line delay delay(n) on edge n"""
    entering = ready + 0.3 * T + np.arange(cycles) * T
    leaving = entering + np.array([delay(n) for n in range(cycles)])
    end = leaving[-1] + T
    top = vdd if ramp_top is None else ramp_top

    # stray pulses before the gate opens must not be paired; P1 to P7 divide each delay evenly
    stray = np.array([ready - 3 * T, ready - 2 * T])
    inner = [pulses(entering + (leaving - entering) * k / 8, 0.45 * T, vdd) for k in range(1, 8)]
    signals = [
        (np.array([0.0, ramp_time]), np.array([0.0, top])),
        (np.array([ready - EDGE / 2, ready + EDGE / 2]), np.array([0.0, vdd if gate else 0.0])),
        # phi8 has a slower edge and a shorter pulse than phi0, so timing the wrong edge or
        # at the wrong level changes the delay
        pulses(np.concatenate(([ready - 4 * T], entering)), T / 2, vdd),
        *inner,
        pulses(np.concatenate((stray, leaving)), 0.4 * T, vdd, 3 * EDGE),
        # a glitch above half the settled bias comes well before the real start
        (np.array([10e-9, 10.1e-9, 11e-9, 11.1e-9, bias_rise, bias_rise + 2e-9]),
         np.array([0.0, 0.3, 0.3, 0.0, 0.0, 0.4])),
    ]
    grid = np.unique(np.concatenate([[0.0, end]] + [times for times, _ in signals]))
    columns = [np.interp(grid, times, values) for times, values in signals]
    return grid, columns, entering


def split(columns):
    """ramp, gate, the nine phases and the bias of a scenario's columns"""
    return columns[0], columns[1], columns[2:11], columns[11]


def figures_of(delay, **options):
    vdd = options.get("vdd", 1.2)
    time, columns, _ = scenario(delay, **options)
    return startup_figures(time, *split(columns), vdd=vdd)


def test_exponential_approach_locks():
    tau = 40
    figures, reasons = figures_of(lambda n: T - 0.2 * T * np.exp(-n / tau))
    # first edge within 6.5 ps is n = 103, entering at ready + 103.3 T, and the origin
    # (ramp at 1.08 V) is 90 ns, 10 ns after ready
    expected = 103.3 - 10e-9 / T
    assert figures["lock_cycles"] == pytest.approx(expected, abs=1)
    assert figures["line_periods"] == pytest.approx(1, abs=1e-4)
    assert figures["phase_error_ps"] == pytest.approx(0, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(-10, abs=0.01)
    assert figures["cycles"] == 700
    assert reasons == []


def test_lock_needs_to_stay():
    figures, _ = figures_of(lambda n: T + (30e-12 if n in (150, 300) else 1e-12))
    assert figures["lock_cycles"] == pytest.approx(301.3 - 10e-9 / T, abs=1e-3)


def test_harmonic_lock():
    figures, reasons = figures_of(lambda n: 2 * T)
    assert figures["line_periods"] == pytest.approx(2, abs=0.01)
    assert "lock_cycles" not in figures
    assert any("no lock" in reason for reason in reasons)


def test_stuck_fast_line():
    figures, reasons = figures_of(lambda n: 0.8 * T)
    assert figures["line_periods"] == pytest.approx(0.8, abs=1e-3)
    assert "lock_cycles" not in figures
    assert reasons


@pytest.mark.parametrize("error", [2e-12, -2e-12])
def test_static_phase_error(error):
    figures, _ = figures_of(lambda n: T + error)
    assert figures["phase_error_ps"] == pytest.approx(2, abs=0.05)
    assert figures["line_periods"] == pytest.approx(1 + error / T, abs=1e-4)
    assert figures["lock_cycles"] == 0


@pytest.mark.parametrize("bias_rise, expected", [(60e-9, 0), (189e-9, 100)])
def test_bias_start(bias_rise, expected):
    figures, _ = figures_of(lambda n: T, bias_rise=bias_rise)
    assert figures["bias_start_ns"] == pytest.approx(expected, abs=0.5)


def test_bias_that_never_settles():
    time, columns, _ = scenario(lambda n: T)
    columns[11] = np.zeros_like(time)
    figures, reasons = startup_figures(time, *split(columns), vdd=1.2)
    assert "bias_start_ns" not in figures
    assert any("bias" in reason for reason in reasons)


def test_ramp_ending_at_the_origin_level():
    figures, _ = figures_of(lambda n: T, vdd=1.08)
    assert figures["ready_ns"] == pytest.approx(-20, abs=0.01)
    figures, _ = figures_of(lambda n: T, vdd=1.08, ramp_top=1.08 - 5e-7)
    assert figures["ready_ns"] == pytest.approx(-20, abs=0.01)


def test_origin_at_fast_corner():
    # the ramp passes 1.08 V at 108 ns, long before it reaches 1.32 V at 132 ns
    figures, _ = figures_of(lambda n: T, vdd=1.32, ramp_time=132e-9)
    assert figures["ready_ns"] == pytest.approx(-28, abs=0.01)


def test_gate_never_rises():
    figures, reasons = figures_of(lambda n: T, gate=False)
    assert figures["cycles"] == 0
    for name in ("ready_ns", "line_periods", "phase_error_ps", "lock_cycles"):
        assert name not in figures
    assert figures["bias_start_ns"] == pytest.approx(31, abs=0.5)
    assert any("gate" in reason for reason in reasons)


def test_too_few_cycles():
    figures, _ = figures_of(lambda n: T, cycles=40)
    assert figures["cycles"] == 40
    assert "lock_cycles" not in figures and "line_periods" not in figures


def run_main(capsys, path, *options):
    code = main([str(path), "--vdd", "1.2", *options])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, figures, captured.err


def control_columns(time, ready=80e-9, tau=20e-9):
    """VCTRL falls from the clamp at VDDA to 0.5 V after ready; the meter reads twice the
    control current, 110 uA at the clamp and 80 uA at lock"""
    fall = np.where(time < ready, 0.0, 1 - np.exp(-(time - ready) / tau))
    vctrl = 1.2 - 0.7 * fall
    current = 110e-6 - 30e-6 * fall
    return vctrl, 2 * current


def test_control_figures():
    time, columns, _ = scenario(lambda n: T - 0.2 * T * np.exp(-n / 40))
    vctrl, meter = control_columns(time)
    figures, reasons = startup_figures(time, *split(columns), vdd=1.2, vctrl=vctrl, control=meter / 2)
    assert reasons == []
    assert figures["vctrl_lock_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["control_start_ua"] == pytest.approx(110, abs=0.1)
    assert figures["control_lock_ua"] == pytest.approx(80, abs=0.1)
    assert figures["clamp_ratio"] == pytest.approx(110 / 80, abs=1e-3)


@pytest.mark.parametrize("overshoot", [1.25, 1.1])
def test_longest_line(overshoot):
    # the line starts short, rises 1 % of a period a cycle to its longest, and settles
    peak = int(round((overshoot - 0.6) / 0.01))

    def delay(n):
        if n <= peak:
            return (0.6 + 0.01 * n) * T
        return T + (overshoot - 1) * T * np.exp(-(n - peak) / 20)
    figures, _ = figures_of(delay)
    assert figures["line_longest_periods"] == pytest.approx(overshoot, abs=1e-3)


def test_lost_edge_keeps_the_pairing():
    # P0 loses one edge soon after the start; the pairs after it keep their own P8 edges
    time, columns, entering = scenario(lambda n: T - 2e-12)
    ramp, gate, phases, bias = split(columns)
    lost = (time > entering[3] - 0.2 * T) & (time < entering[3] + 0.45 * T)
    phases[0] = np.where(lost, 0.0, phases[0])
    figures, reasons = startup_figures(time, ramp, gate, phases, bias, vdd=1.2)
    assert figures["line_periods"] == pytest.approx(1 - 2e-12 / T, abs=1e-4)
    assert figures["line_longest_periods"] == pytest.approx(1 - 2e-12 / T, abs=1e-4)
    assert figures["cycles"] == 699


def test_first_edges_through_the_idle_line():
    # P8 fires once as the gate opens and misses its first edge; neither shifts the pairs
    time, columns, entering = scenario(lambda n: 0.5 * T)
    ramp, gate, phases, bias = split(columns)
    early = (time > entering[0] - 0.3 * T) & (time < entering[0] - 0.1 * T)
    missing = (time > entering[0] + 0.3 * T) & (time < entering[0] + 0.9 * T)
    phases[8] = np.where(early, 1.2, np.where(missing, 0.0, phases[8]))
    figures, _ = startup_figures(time, ramp, gate, phases, bias, vdd=1.2)
    assert figures["line_periods"] == pytest.approx(0.5, abs=1e-4)
    assert figures["line_longest_periods"] == pytest.approx(0.5, abs=1e-4)
    assert figures["cycles"] == 699


def test_main_reads_file(tmp_path, capsys):
    time, columns, _ = scenario(lambda n: T + 2e-12, bias_rise=189e-9)
    path = tmp_path / "startup.txt"
    write_wrdata(path, NAMES, [time] + columns)
    code, figures, _ = run_main(capsys, path)
    assert code == 0
    assert list(figures) == ["ready_ns", "starts", "cycles", "line_longest_periods", "line_periods",
                             "phase_error_ps", "lock_cycles", "bias_start_ns"]
    assert figures["starts"] == "1"
    assert float(figures["phase_error_ps"]) == pytest.approx(2, abs=0.05)
    assert float(figures["bias_start_ns"]) == pytest.approx(100, abs=0.5)


def test_main_reads_control_current(tmp_path, capsys):
    time, columns, _ = scenario(lambda n: T)
    vctrl, meter = control_columns(time)
    path = tmp_path / "startup.txt"
    write_wrdata(path, NAMES + ["v(vctrl)", "i(vmeter)"], [time] + columns + [vctrl, meter])
    code, figures, _ = run_main(capsys, path, "--vctrl", "v(vctrl)", "--control", "i(vmeter)",
                                "--control-scale", "0.5")
    assert code == 0
    assert float(figures["control_lock_ua"]) == pytest.approx(80, abs=0.1)
    assert float(figures["clamp_ratio"]) == pytest.approx(110 / 80, abs=1e-3)
    code, figures, err = run_main(capsys, path, "--control", "i(vprobe)")
    assert code == 1 and err.startswith("error:")


def test_main_without_lock_exits_zero(tmp_path, capsys):
    time, columns, _ = scenario(lambda n: 2 * T)
    path = tmp_path / "startup.txt"
    write_wrdata(path, NAMES, [time] + columns)
    code, figures, err = run_main(capsys, path)
    assert code == 0
    assert "lock_cycles" not in figures
    assert "no lock" in err


def test_ramp_short_of_origin_fails(tmp_path, capsys):
    time, columns, _ = scenario(lambda n: T, vdd=1.08, ramp_top=1.07)
    path = tmp_path / "startup.txt"
    write_wrdata(path, NAMES, [time] + columns)
    code, figures, err = run_main(capsys, path, "--vdd", "1.08")
    assert code == 1 and figures == {}
    assert err.startswith("error:")


@pytest.mark.parametrize("fault", ["missing file", "missing column", "garbled", "nan", "empty"])
def test_bad_input_fails(tmp_path, capsys, fault):
    time, columns, _ = scenario(lambda n: T, cycles=100)
    path = tmp_path / "startup.txt"
    write_wrdata(path, NAMES, [time] + columns)
    lines = path.read_text().splitlines(keepends=True)
    options = []
    if fault == "missing file":
        path.unlink()
    elif fault == "missing column":
        options = ["--phase-pattern", "v(xtdc.p{k})"]
    elif fault == "garbled":
        lines[200] = lines[200].replace("e-", "e_", 1)
        path.write_text("".join(lines))
    elif fault == "nan":
        fields = lines[200].split()
        fields[3] = "nan"
        lines[200] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    else:
        path.write_text(lines[0])
    code, figures, err = run_main(capsys, path, *options)
    assert code == 1 and figures == {}
    assert err.startswith("error:")


def test_restart_counts_from_the_last_start():
    time, columns, _ = scenario(lambda n: T - 3e-12)
    ramp, gate, phases, bias = split(columns)
    # an earlier start that the gate took back: its stray edges must not be paired
    early = (time > 80e-9 - 6 * T) & (time < 80e-9 - 1.5 * T)
    gate = np.where(early, 1.2, gate)
    figures, _ = startup_figures(time, ramp, gate, phases, bias, vdd=1.2)
    assert figures["starts"] == 2
    assert figures["ready_ns"] == pytest.approx(-10.0, abs=0.01)
    assert figures["line_periods"] == pytest.approx(1 - 3e-12 / T, abs=1e-4)
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=0.05)
