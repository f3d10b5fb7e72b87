import argparse
import math
import sys
from pathlib import Path

import numpy as np

from guatap.trims import FINE_DWELL, FINE_START, FINE_WINDOWS, SAMPLE_WINDOWS, UNTRIMMED, parse_windows, windows_text
from guatap.waveform import WaveformError, crossings, explain, line_errors, read_wrdata, report, run

TAPS = 32
SLICES = 8

# what a mismatch sample's three windows decide
SAMPLE_FIGURES = {"step_mean_ps", "step_even_ps", "step_odd_ps", "step_min_ps", "step_max_ps",
                  "offset_max_ps", "trim_cover_ps", *(f"offset_ps_{i}" for i in range(SLICES))}


def edge_times(time, ref, taps, threshold, ref_edge="rise"):
    references = crossings(time, ref, threshold, ref_edge)
    edges = [crossings(time, values, threshold, "rise") for values in taps]
    return references, edges


def window_delays(references, edges, period, start, end):
    """mean delay of every tap after its reference edge, over the reference edges whose 32 taps
    all cross in [start, end), or None. The reference itself may come before start: the codes
    move only the taps, and a slice's taps trail P0 by up to a period and a half."""
    rows = []
    for reference in references[(references >= start - 2 * period) & (references < end)]:
        later = edges[0][edges[0] > reference]
        if len(later) == 0:
            continue
        first = later[0] - reference
        row = []
        for j, times in enumerate(edges):
            if len(times) == 0:
                break
            # take the crossing nearest the nominal tap position, so a tap more than a period
            # late still pairs with its own reference edge. One more than half a period away
            # belongs to a neighbour, which happens when the tap's own edge is past the file end.
            expected = reference + first + j * period / TAPS
            nearest = times[np.argmin(np.abs(times - expected))]
            if abs(nearest - expected) > period / 2 or not start <= nearest < end:
                break
            row.append(nearest - reference)
        else:
            rows.append(row)
    if not rows:
        return None
    return np.mean(rows, axis=0)


def code_delays(time, ref, taps, threshold, period, windows, start, dwell, settle, ref_edge="rise"):
    """mean tap delays in each of a number of windows, in the order the windows were applied"""
    references, edges = edge_times(time, ref, taps, threshold, ref_edge)
    delays = []
    for c in range(windows):
        begin = start + c * dwell
        delays.append(window_delays(references, edges, period, begin + settle, begin + dwell))
    return delays


def by_code(delays, codes, offsets, untrimmed=8):
    """span trim delays keyed by span code (offset untrimmed) and offset trim delays keyed by
    offset code (span untrimmed)"""
    spans = {}
    shifts = {}
    for delay, code, offset in zip(delays, codes, offsets):
        if offset == untrimmed:
            spans[code] = delay
        if code == untrimmed:
            shifts[offset] = delay
    return spans, shifts


def rail_residual(time, values, threshold, vdd, start, end):
    """closest approach to its rail in every whole half period inside [start, end): the
    largest such distance, or None when no half period lies inside"""
    inside = (time >= start) & (time < end)
    rises = crossings(time, values, threshold, "rise")
    falls = crossings(time, values, threshold, "fall")
    worst = None
    for begins, ends, low in ((falls, rises, True), (rises, falls, False)):
        for begin in begins[(begins >= start) & (begins < end)]:
            later = ends[ends > begin]
            if len(later) == 0 or later[0] >= end:
                continue
            span = inside & (time > begin) & (time < later[0])
            if not span.any():
                continue
            distance = values[span].min() if low else vdd - values[span].max()
            worst = distance if worst is None else max(worst, distance)
    return worst


def span_at(spans, code):
    low = math.floor(code)
    high = math.ceil(code)
    if low not in spans or high not in spans:
        return None
    return spans[low] + (code - low) * (spans[high] - spans[low])


def trim_figures(table, name, center):
    """step and reach of a trim from delays by code; table maps code to a per-slice array"""
    codes = sorted(table)
    values = np.array([table[code] for code in codes])
    highest = values.max(axis=0)
    lowest = values.min(axis=0)
    figures = {f"{name}_step_ps": np.mean(highest - lowest) / (codes[-1] - codes[0]) * 1e12}
    if center is None:
        return figures, []
    middle = span_at(table, center)
    if middle is None:
        return figures, [f"no {name} codes on both sides of the centre code {center}"]
    figures[f"{name}_reach_up_ps"] = np.min(highest - middle) * 1e12
    figures[f"{name}_reach_down_ps"] = np.min(middle - lowest) * 1e12
    figures[f"{name}_reach_ps"] = min(figures[f"{name}_reach_up_ps"], figures[f"{name}_reach_down_ps"])
    return figures, []


def fine_figures(spans_by_code, period, untrimmed=8, target=None, center=7.5, shifts_by_code=None):
    """spans_by_code maps each span trim code to its 32 tap delays (s), or to None when it has
    none; shifts_by_code does the same for the offset trim codes"""
    if target is None:
        target = 3 * period / 32
    delays = spans_by_code
    figures = {}
    reasons = []

    # untrimmed steps and slice offsets
    if delays.get(untrimmed) is None:
        reasons.append(f"no tap delays at the untrimmed code {untrimmed}")
    else:
        slices = delays[untrimmed].reshape(SLICES, 4)
        steps = np.diff(slices, axis=1)
        figures["step_mean_ps"] = np.mean(steps) * 1e12
        figures["step_even_ps"] = np.mean(steps[0::2]) * 1e12
        figures["step_odd_ps"] = np.mean(steps[1::2]) * 1e12
        figures["step_min_ps"] = np.min(steps) * 1e12
        figures["step_max_ps"] = np.max(steps) * 1e12
        offsets = (slices[:, 0] - slices[0, 0] - np.arange(SLICES) * period / SLICES) * 1e12
        for i, offset in enumerate(offsets):
            figures[f"offset_ps_{i}"] = offset
        figures["offset_max_ps"] = np.max(np.abs(offsets))

    # offset trim: each slice's mean tap delay against the offset code
    if shifts_by_code:
        missing = [code for code, value in shifts_by_code.items() if value is None]
        if missing:
            reasons.append(f"no tap delays at offset codes {missing}, so no offset trim figures")
        elif len(shifts_by_code) > 1:
            shifts = {code: value.reshape(SLICES, 4).mean(axis=1) for code, value in shifts_by_code.items()}
            more, why = trim_figures(shifts, "offset_trim", center)
            figures.update(more)
            reasons += why

    # span against trim code
    missing = [code for code, value in delays.items() if value is None]
    if missing:
        reasons.append(f"no tap delays at codes {missing}, so no span figures")
        return figures, reasons
    codes = sorted(delays)
    spans = {code: delays[code][3::4] - delays[code][0::4] for code in codes}
    table = np.array([spans[code] for code in codes])
    highest = table.max(axis=0)
    lowest = table.min(axis=0)

    figures["span_error_ps"] = np.max(np.min(np.abs(table - target), axis=0)) * 1e12
    figures["trim_cover_ps"] = np.min(np.minimum(highest - target, target - lowest)) * 1e12
    more, why = trim_figures(spans, "trim", center)
    figures.update(more)
    reasons += why
    for code in (codes[0], untrimmed, codes[-1]):
        following = [other for other in codes if other > code]
        if following:
            figures[f"trim_step_ps_{code}"] = np.mean(spans[following[0]] - spans[code]) / (following[0] - code) * 1e12
        else:
            preceding = [other for other in codes if other < code]
            figures[f"trim_step_ps_{code}"] = np.mean(spans[code] - spans[preceding[-1]]) / (code - preceding[-1]) * 1e12
    return figures, reasons


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m guatap.fine")
    parser.add_argument("file")
    parser.add_argument("--ref", default="v(xtdc.p0)")
    parser.add_argument("--p8", default="v(xtdc.p8)")
    parser.add_argument("--tap-pattern", default="v(t{j})")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, default=1 / 2.4e9)
    parser.add_argument("--windows", default=windows_text(FINE_WINDOWS))
    parser.add_argument("--start", type=float, default=FINE_START)
    parser.add_argument("--dwell", type=float, default=FINE_DWELL)
    parser.add_argument("--settle", type=float, required=True)
    parser.add_argument("--untrimmed", type=int, default=UNTRIMMED)
    parser.add_argument("--target", type=float)
    parser.add_argument("--center", type=float, default=7.5)
    parser.add_argument("--locked", type=float, default=6.5e-12)
    parser.add_argument("--sample-windows", type=int, default=SAMPLE_WINDOWS,
                        help="leading windows that a mismatch sample's shorter record holds")
    parser.add_argument("--ref-edge", choices=("rise", "fall"), default="rise")
    return parser.parse_args(argv)


def fine(args):
    try:
        windows = parse_windows(args.windows)
    except ValueError as exc:
        raise WaveformError(f"windows {args.windows}: {exc}") from None
    if len(set(windows)) != len(windows):
        raise WaveformError(f"windows {args.windows} repeat a pair of codes")
    codes = [code for code, offset in windows]
    offsets = [offset for code, offset in windows]
    span_codes = {code for code, offset in windows if offset == args.untrimmed}
    needed = {args.untrimmed, math.floor(args.center), math.ceil(args.center)}
    if not needed <= span_codes:
        raise WaveformError(f"windows {args.windows} must hold span codes {sorted(needed)} "
                            f"at offset code {args.untrimmed}")
    if args.vdd <= 0 or args.period <= 0 or args.dwell <= args.settle:
        raise WaveformError("vdd and period must be positive and the dwell longer than the settle time")

    table = read_wrdata(args.file)
    ref = table.column(args.ref)
    phi8 = table.column(args.p8)
    taps = [table.column(args.tap_pattern.format(j=j)) for j in range(TAPS)]

    # a mismatch sample runs only the leading windows, which decide the trim's cover
    whole = int((table.time[-1] + 1e-15 - args.start) // args.dwell)
    if whole >= len(windows):
        sample = False
    elif whole == args.sample_windows:
        sample = True
        ends = {(min(span_codes), args.untrimmed), (max(span_codes), args.untrimmed),
                (args.untrimmed, args.untrimmed)}
        if not ends <= set(windows[:whole]):
            raise WaveformError(f"a sample's windows {windows_text(windows[:whole])} must hold "
                                f"{windows_text(sorted(ends))}")
        windows = windows[:whole]
        codes = codes[:whole]
        offsets = offsets[:whole]
        explain(f"a mismatch sample's record: windows {windows_text(windows)} only")
    else:
        raise WaveformError(f"the file ends at {table.time[-1]:.6e} s, after {whole} whole windows, "
                            f"neither all {len(windows)} nor a sample's {args.sample_windows}")
    end = args.start + len(windows) * args.dwell

    # the taps count only on a locked line
    errors = line_errors(table.time, ref, phi8, args.vdd / 2, args.period, args.start, end)
    if errors is None:
        explain("P8 has no edge near one period after P0 in the measuring window: the line is not locked, "
                "so no step or span figure is given")
        return 0
    worst = float(np.max(np.abs(errors)))
    lock = {"line_error_ps": worst * 1e12, "line_error_mean_ps": float(np.mean(errors)) * 1e12}
    if worst > args.locked:
        explain(f"the line is {worst * 1e12:.2f} ps from one period in the measuring window, more than "
                f"{args.locked * 1e12:g} ps, so no step or span figure is given")
        report(lock)
        return 0

    delays = code_delays(table.time, ref, taps, args.vdd / 2, args.period, len(windows),
                         args.start, args.dwell, args.settle, args.ref_edge)
    spans, shifts = by_code(delays, codes, offsets, args.untrimmed)
    if sample:
        figures, reasons = fine_figures(spans, args.period, args.untrimmed, args.target, None, shifts)
        figures = {name: value for name, value in figures.items() if name in SAMPLE_FIGURES}
    else:
        figures, reasons = fine_figures(spans, args.period, args.untrimmed, args.target, args.center, shifts)

    # rail residual before each edge, at every span code
    residuals = []
    for c, (code, offset) in enumerate(windows):
        if offset != args.untrimmed:
            continue
        begin = args.start + c * args.dwell
        for values in taps:
            residual = rail_residual(table.time, values, args.vdd / 2, args.vdd, begin + args.settle,
                                     begin + args.dwell)
            if residual is not None:
                residuals.append(residual)
    if residuals:
        figures["tap_residual_mv"] = max(residuals) * 1e3
    else:
        reasons.append("no whole half period of a tap inside any window, so no rail residual")

    lines = []
    for (code, offset), delay in zip(windows, delays):
        if delay is None:
            continue
        for i, row in enumerate(delay.reshape(SLICES, 4)):
            lines.append(f"{code} {offset} {i} " + " ".join(f"{value * 1e12:.3f}" for value in row) + "\n")
    try:
        (Path(args.file).parent / "fine.txt").write_text("".join(lines))
    except OSError as exc:
        raise WaveformError(f"cannot write fine.txt: {exc}") from None

    for reason in reasons:
        explain(reason)
    report({**lock, **figures})
    return 0


def main(argv=None):
    args = parse(argv)
    return run(lambda: fine(args))


if __name__ == "__main__":
    sys.exit(main())
