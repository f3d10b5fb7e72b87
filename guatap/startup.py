import argparse
import sys

import numpy as np

from guatap.waveform import WaveformError, crossings, explain, read_wrdata, report, run


def origin_time(time, ramp, level):
    # the 1 uV allowance finds a ramp that ends exactly at the level after %e rounding
    reach = level - 1e-6
    hits = np.flatnonzero(ramp >= reach)
    if len(hits) == 0:
        return None
    k = hits[0]
    if k == 0:
        return time[0]
    fraction = (reach - ramp[k - 1]) / (ramp[k] - ramp[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def line_delays(time, gate, phases, threshold, period=1 / 2.4e9):
    """line delay of each edge from the last start, as the sum of the eight intervals from P0
    to P8: each P8 edge is traced back through the latest edge of every phase before it, and a
    trace with an interval of half a period or more (a lost edge) is dropped, so every edge is
    paired with its own P0 edge whatever the line's length"""
    gate_rises = crossings(time, gate, threshold, "rise")
    if len(gate_rises) == 0:
        return None, 0, np.zeros(0), np.zeros(0)
    # a fall of the gate empties the line, so count from the start that stays
    ready = gate_rises[-1]
    rises = [crossings(time, values, threshold, "rise") for values in phases]
    starts = []
    delays = []
    for at in rises[-1][rises[-1] > ready]:
        edge = at
        for earlier in reversed(rises[:-1]):
            before = earlier[earlier < edge]
            if len(before) == 0 or edge - before[-1] >= period / 2:
                edge = None
                break
            edge = before[-1]
        if edge is None or edge <= ready or (starts and edge <= starts[-1]):
            continue
        starts.append(edge)
        delays.append(at - edge)
    return ready, len(gate_rises), np.array(starts), np.array(delays)


def lock_index(delays, period, window):
    inside = np.abs(delays - period) <= window
    if len(inside) == 0 or not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def window_mean(time, values, start, end):
    inner = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inner], [end]))
    level = np.interp(grid, time, values)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (end - start)


def settle_time(time, values, level):
    below = np.flatnonzero(values < level)
    if len(below) == 0:
        return time[0]
    k = below[-1]
    if k == len(values) - 1:
        return None
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def startup_figures(time, ramp, gate, phases, bias, vdd, period=1 / 2.4e9,
                    window=6.5e-12, average=64, origin_level=1.08, vctrl=None, control=None):
    """phases holds P0 to P8; vctrl and control (the control current, A) are optional columns
    of the same record"""
    figures = {}
    reasons = []

    origin = origin_time(time, ramp, min(origin_level, vdd))
    if origin is None:
        raise WaveformError(f"the ramp never reaches {min(origin_level, vdd):g} V")

    # line delay per edge
    ready, starts, entering, delays = line_delays(time, gate, phases, vdd / 2, period)
    if ready is None:
        reasons.append("the gate never rises, so no edge is counted")
    else:
        figures["ready_ns"] = (ready - origin) * 1e9
        figures["starts"] = starts
    figures["cycles"] = len(delays)
    if len(delays):
        figures["line_longest_periods"] = np.max(delays) / period

    # settled line and lock
    if len(delays) < average:
        reasons.append(f"only {len(delays)} edge pairs, fewer than the {average} averaged: no lock")
    else:
        settled = delays[-average:]
        figures["line_periods"] = np.mean(settled) / period
        figures["phase_error_ps"] = abs(np.mean(settled - period)) * 1e12
        settled_from = entering[-average]
        if vctrl is not None:
            figures["vctrl_lock_v"] = window_mean(time, vctrl, settled_from, time[-1])
        if control is not None:
            lock_current = window_mean(time, control, settled_from, time[-1])
            start_current = float(np.interp(ready, time, control))
            figures["control_start_ua"] = start_current * 1e6
            figures["control_lock_ua"] = lock_current * 1e6
            if lock_current > 0:
                figures["clamp_ratio"] = start_current / lock_current
            else:
                reasons.append(f"the control current at lock is {lock_current:.4g} A, not positive")
        n = lock_index(delays, period, window)
        if n is None:
            reasons.append(f"no lock: the last line delay is {(delays[-1] - period) * 1e12:.2f} ps "
                           f"from one period, outside {window * 1e12:g} ps")
        else:
            figures["lock_cycles"] = max(0.0, (entering[n] - origin) / period)

    # bias start
    start = time[-1] - average * period
    if start < time[0]:
        raise WaveformError(f"the file is shorter than {average} periods")
    settled_bias = window_mean(time, bias, start, time[-1])
    if settled_bias <= 0:
        reasons.append(f"the settled bias is {settled_bias:.4g} V, not positive")
    else:
        begin = settle_time(time, bias, settled_bias / 2)
        if begin is None:
            reasons.append("the bias ends below half its settled value")
        else:
            figures["bias_start_ns"] = max(0.0, (begin - origin) * 1e9)

    return figures, reasons


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m guatap.startup")
    parser.add_argument("file")
    parser.add_argument("--ramp", default="v(vramp)")
    parser.add_argument("--gate", default="v(xtdc.xpfd.run)")
    parser.add_argument("--phase-pattern", default="v(p{k})", help="columns of P0 to P8")
    parser.add_argument("--bias", default="v(xtdc.xbias.vr)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, default=1 / 2.4e9)
    parser.add_argument("--window", type=float, default=6.5e-12)
    parser.add_argument("--average", type=int, default=64)
    parser.add_argument("--origin-level", type=float, default=1.08)
    parser.add_argument("--vctrl")
    parser.add_argument("--control", help="column of a current proportional to the control current")
    parser.add_argument("--control-scale", type=float, default=1.0,
                        help="control current per unit of that column")
    return parser.parse_args(argv)


def startup(args):
    if args.vdd <= 0 or args.period <= 0 or args.average < 1:
        raise WaveformError("vdd, period and average must be positive")
    table = read_wrdata(args.file)
    ramp, gate, bias = (table.column(name) for name in (args.ramp, args.gate, args.bias))
    phases = [table.column(args.phase_pattern.format(k=k)) for k in range(9)]
    vctrl = None if args.vctrl is None else table.column(args.vctrl)
    control = None if args.control is None else table.column(args.control) * args.control_scale
    figures, reasons = startup_figures(
        table.time, ramp, gate, phases, bias, vdd=args.vdd, period=args.period, window=args.window,
        average=args.average, origin_level=args.origin_level, vctrl=vctrl, control=control)
    for reason in reasons:
        explain(reason)
    report(figures)
    return 0


def main(argv=None):
    args = parse(argv)
    return run(lambda: startup(args))


if __name__ == "__main__":
    sys.exit(main())
