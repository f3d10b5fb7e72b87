import argparse
import sys
from pathlib import Path

import numpy as np

from guatap.waveform import WaveformError, crossings, explain, read_wrdata, report, run

PHASES = 9
POINTS = {"clamp": None, "lock": 1.0, "long": 1.3}


def latest_before(times, later):
    """for each of later, the latest of times before it, or nan"""
    k = np.searchsorted(times, later) - 1
    found = k >= 0
    result = np.full(len(later), np.nan)
    result[found] = times[k[found]]
    return result


def count_edges(rises, period, periods):
    """rises inside a window of whole periods that starts half a period after the first rise"""
    if len(rises) == 0:
        return 0
    start = rises[0] + period / 2
    return int(np.count_nonzero((rises >= start) & (rises < start + periods * period)))


def point_figures(time, ckv, phases, positive, negative, vdd, period, polarity=1):
    """figures of one point: phases are the converter outputs P0 to P8, positive and negative
    the differential stage outputs that feed them; polarity 1 when P rises after the positive
    output crosses above the negative one"""
    threshold = vdd / 2
    periods = int((time[-1] - time[0]) / period) - 2
    if periods < 2:
        raise WaveformError(f"the record holds {time[-1] - time[0]:.3e} s, less than four periods")

    clock = crossings(time, ckv, threshold, "rise")
    clock_count = count_edges(clock, period, periods)
    rises = [crossings(time, p, threshold, "rise") for p in phases]
    falls = [crossings(time, p, threshold, "fall") for p in phases]
    counts = [count_edges(r, period, periods) for r in rises]
    figures = {"edges_lost": sum(max(0, clock_count - n) for n in counts),
               "edges_extra": sum(max(0, n - clock_count) for n in counts)}
    for k, n in enumerate(counts):
        figures[f"edges_lost_{k}"] = max(0, clock_count - n)
    if figures["edges_lost"] or figures["edges_extra"]:
        return figures

    # converter delay and duty
    up = []
    down = []
    for k in range(PHASES):
        difference = polarity * (positive[k] - negative[k])
        cross_up = crossings(time, difference, 0.0, "rise")
        cross_down = crossings(time, difference, 0.0, "fall")
        rise_delay = rises[k][1:] - latest_before(cross_up, rises[k][1:])
        fall_delay = falls[k][1:] - latest_before(cross_down, falls[k][1:])
        rise_delay = rise_delay[np.isfinite(rise_delay)]
        fall_delay = fall_delay[np.isfinite(fall_delay)]
        if len(rise_delay) == 0 or len(fall_delay) == 0:
            raise WaveformError(f"converter {k} has no stage crossing before its edges")
        up.append(np.mean(rise_delay))
        down.append(np.mean(fall_delay))
        high = falls[k] - latest_before(rises[k], falls[k])
        high = high[np.isfinite(high)]
        figures[f"converter_delay_ps_{k}"] = up[-1] * 1e12
        figures[f"duty_pct_{k}"] = np.mean(high) / period * 100
    figures["converter_delay_max_ps"] = max(up) * 1e12
    figures["converter_delay_spread_ps"] = (max(up) - min(up)) * 1e12
    figures["converter_fall_delay_max_ps"] = max(down) * 1e12
    duties = [figures[f"duty_pct_{k}"] for k in range(PHASES)]
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)

    # stage delay and p intervals
    stages = []
    intervals = []
    for k in range(PHASES - 1):
        now = crossings(time, polarity * (positive[k] - negative[k]), 0.0, "rise")
        following = crossings(time, polarity * (positive[k + 1] - negative[k + 1]), 0.0, "rise")
        stage = following[1:] - latest_before(now, following[1:])
        interval = rises[k + 1][1:] - latest_before(rises[k], rises[k + 1][1:])
        stages.append(np.nanmean(stage))
        intervals.append(np.nanmean(interval))
    figures["stage_delay_ps"] = np.mean(stages) * 1e12
    figures["stage_delay_max_ps"] = max(stages) * 1e12
    for k, interval in enumerate(intervals):
        figures[f"interval_ps_{k}"] = interval * 1e12
    figures["interval_spread_ps"] = (max(intervals) - min(intervals)) * 1e12
    figures["line_periods"] = sum(intervals) / period
    figures["p8_error_ps"] = (sum(intervals) - period) * 1e12
    return figures


def read_point(path, vdd, period, polarity, ckv, phase, positive, negative):
    table = read_wrdata(path)
    return point_figures(table.time, table.column(ckv),
                         [table.column(phase.format(k=k)) for k in range(PHASES)],
                         [table.column(positive.format(k=k)) for k in range(PHASES)],
                         [table.column(negative.format(k=k)) for k in range(PHASES)],
                         vdd, period, polarity)


def skew_figures(points, tolerance=0.03):
    """points maps clamp, lock and long to their figures; the lock and long points count only
    where their line is within tolerance of 1 and 1.3 periods"""
    figures = {}
    reasons = []
    whole = True
    for name, figures_of in points.items():
        target = POINTS[name]
        if "line_periods" in figures_of and target is not None:
            line = figures_of["line_periods"]
            if abs(line - target) > tolerance * target:
                reasons.append(f"the {name} point's line is {line:.4f} periods, not within "
                               f"{tolerance:.0%} of {target}, so it gives no figure")
                figures[f"line_periods_{name}"] = line
                whole = False
                continue
        if figures_of["edges_lost"] or figures_of["edges_extra"]:
            reasons.append(f"the {name} point lost {figures_of['edges_lost']} and gained "
                           f"{figures_of['edges_extra']} edges")
        for key, value in figures_of.items():
            figures[f"{key}_{name}"] = value

    if not whole:
        return figures, reasons
    figures["edges_lost"] = sum(p["edges_lost"] + p["edges_extra"] for p in points.values())
    if figures["edges_lost"] == 0:
        figures["converter_delay_max_ps"] = max(p["converter_delay_max_ps"] for p in points.values())
        figures["duty_min_pct"] = min(p["duty_min_pct"] for p in points.values())
        figures["duty_max_pct"] = max(p["duty_max_pct"] for p in points.values())
        figures["interval_spread_ps"] = points["lock"]["interval_spread_ps"]
    return figures, reasons


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m guatap.skew")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, default=1 / 2.4e9)
    parser.add_argument("--polarity", type=int, choices=(1, -1), default=1)
    parser.add_argument("--tolerance", type=float, default=0.03)
    parser.add_argument("--ckv", default="v(ckv)")
    parser.add_argument("--phase", default="v(p{k})")
    parser.add_argument("--positive", default="v(xvcdl.op{k})")
    parser.add_argument("--negative", default="v(xvcdl.on{k})")
    return parser.parse_args(argv)


def skew(args):
    if args.vdd <= 0 or args.period <= 0 or args.tolerance <= 0:
        raise WaveformError("vdd, period and tolerance must be positive")
    points = {}
    for name in POINTS:
        points[name] = read_point(Path(args.folder) / f"skew_{name}.dat", args.vdd, args.period,
                                  args.polarity, args.ckv, args.phase, args.positive, args.negative)
    figures, reasons = skew_figures(points, args.tolerance)
    for reason in reasons:
        explain(reason)
    report(figures)
    return 0


def main(argv=None):
    args = parse(argv)
    return run(lambda: skew(args))


if __name__ == "__main__":
    sys.exit(main())
