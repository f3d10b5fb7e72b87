import argparse
import sys
from pathlib import Path

import numpy as np

from guatap.waveform import WaveformError, explain, line_errors, read_wrdata, report, run, sample


def read_words(time, bits, read_times, threshold):
    words = np.zeros((len(read_times), len(bits)), dtype=int)
    for j, values in enumerate(bits):
        words[:, j] = sample(time, values, read_times) > threshold
    return words


def decode(word):
    word = np.asarray(word)
    boundaries = np.flatnonzero((word == 1) & (np.roll(word, -1) == 0))
    if len(boundaries) != 1:
        return None
    return int(boundaries[0])


def word_text(word):
    return "".join(str(int(bit)) for bit in word[::-1])


def unwrap(codes, bits=32):
    half = bits // 2
    steps = []
    wraps = 0
    for previous, code in zip(codes[:-1], codes[1:]):
        step = code - previous
        if step < -half:
            step += bits
            wraps += 1
        elif step > half - 1:
            step -= bits
            wraps -= 1
        steps.append(step)
    return steps, wraps


def sweep_figures(codes, bits=32):
    steps, wraps = unwrap(codes, bits)
    decreases = sum(1 for step in steps if step < 0)
    return {
        "codes_seen": len(set(codes)),
        "backsteps": decreases + abs(wraps - 1),
        "wraps": wraps,
        "first_code": codes[0],
    }


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m guatap.convert")
    parser.add_argument("file")
    parser.add_argument("--first", type=float, required=True)
    parser.add_argument("--period", type=float, default=2.5065e-9)
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--delay", type=float, default=1.25e-9)
    parser.add_argument("--vddd", type=float, required=True)
    parser.add_argument("--bits", type=int, default=32)
    parser.add_argument("--q-pattern", default="v(q{j})")
    parser.add_argument("--p0", help="P0 column; with --p8 the sweep counts only on a locked line")
    parser.add_argument("--p8")
    parser.add_argument("--vdd", type=float, help="VDDA, whose half is the P0 and P8 threshold")
    parser.add_argument("--line-period", type=float, default=1 / 2.4e9)
    parser.add_argument("--locked", type=float, default=6.5e-12)
    return parser.parse_args(argv)


def convert(args):
    if args.count < 1 or args.bits < 2 or args.vddd <= 0:
        raise WaveformError("count, bits and vddd must be positive")
    if (args.p0 is None) != (args.p8 is None) or (args.p0 is not None and not args.vdd):
        raise WaveformError("--p0 and --p8 go together, with --vdd")
    table = read_wrdata(args.file)
    bits = [table.column(args.q_pattern.format(j=j)) for j in range(args.bits)]
    read_times = args.first + np.arange(args.count) * args.period + args.delay

    # the codes count only on a locked line
    lock = {}
    if args.p0 is not None:
        errors = line_errors(table.time, table.column(args.p0), table.column(args.p8), args.vdd / 2,
                             args.line_period, args.first, read_times[-1])
        if errors is None:
            explain("P8 has no edge near one period after P0 during the sweep: the line is not locked, "
                    "so no code figure is given")
            return 0
        worst = float(np.max(np.abs(errors)))
        lock = {"line_error_ps": worst * 1e12, "line_error_mean_ps": float(np.mean(errors)) * 1e12}
        if worst > args.locked:
            explain(f"the line is {worst * 1e12:.2f} ps from one period during the sweep, more than "
                    f"{args.locked * 1e12:g} ps, so no code figure is given")
            report(lock)
            return 0

    words = read_words(table.time, bits, read_times, args.vddd / 2)
    codes = [decode(word) for word in words]

    lines = []
    for n, (at, code, word) in enumerate(zip(read_times, codes, words)):
        shown = "-" if code is None else str(code)
        lines.append(f"{n} {at:.6e} {shown} {word_text(word)}\n")
    try:
        (Path(args.file).parent / "codes.txt").write_text("".join(lines))
    except OSError as exc:
        raise WaveformError(f"cannot write codes.txt: {exc}") from None

    bad = [n for n, code in enumerate(codes) if code is None]
    for n in bad:
        explain(f"conversion {n} at {read_times[n]:.6e} s has no single boundary: "
                f"q[{args.bits - 1}:0] = {word_text(words[n])}")
    if bad:
        report(lock)
        return 0

    report({**lock, **sweep_figures(codes, args.bits)})
    return 0


def main(argv=None):
    args = parse(argv)
    return run(lambda: convert(args))


if __name__ == "__main__":
    sys.exit(main())
