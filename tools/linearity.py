#!/usr/bin/env python3
"""Integral nonlinearity of the integrator and comparator."""

import argparse
import os
import sys

from waveform import WaveformError, crossings, read_table, value_at, print_figures

LSB = 0.5e-3
CODES = 1024
FULL_SCALE_NA = 180.0


class LinearityError(Exception):
    pass


def conversion_codes(table, enable="v(cmp_en)", output="v(cmp)", ramp="v(dac)"):
    """The ramp count at the first cmp rise of every conversion."""
    times = table["time"]
    level = max(table[enable]) / 2
    if level <= 0:
        raise LinearityError("cmp_en never rises")
    starts = crossings(times, table[enable], level, rising=True)
    stops = crossings(times, table[enable], level, rising=False)
    codes = []
    for start in starts:
        stop = next((when for when in stops if when > start), times[-1])

        # Take a comparator that is already high as code 0
        if value_at(times, table[output], start) >= level:
            codes.append(0)
            continue

        # Read the count at the first rise, or report an overflow
        rises = crossings(times, table[output], level, rising=True, start=start, stop=stop)
        if not rises:
            codes.append(CODES - 1)
            continue
        codes.append(round(value_at(times, table[ramp], rises[0]) / LSB))
    return codes


def line_fit(xs, ys):
    """Least-squares line through the points, as (offset, slope)."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise LinearityError("the fitted points share one current")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def nonlinearity(currents, codes, low=0.1, high=0.9):
    """Largest deviation from the best-fit line, in % of full scale."""
    if len(currents) != len(codes):
        raise LinearityError(f"{len(codes)} conversions for {len(currents)} currents")
    chosen = [(current, code) for current, code in zip(currents, codes)
              if low * CODES <= code <= high * CODES]
    if len(chosen) < 3:
        raise LinearityError(f"only {len(chosen)} codes fall within the fitted range")
    xs, ys = zip(*chosen)
    offset, slope = line_fit(xs, ys)
    if slope <= 0:
        raise LinearityError("codes do not rise with the current")
    worst = max(abs(y - (offset + slope * x)) for x, y in chosen)
    return {"inl_pct": worst / CODES * 100, "inl_lsb": worst,
            "gain_codes_per_na": slope, "points_fitted": len(chosen)}


def bench_currents(points, first, last):
    """IS of each point in nA, evenly spaced in % of full scale."""
    step = (last - first) / (points - 1)
    return [FULL_SCALE_NA * (first + index * step) / 100 for index in range(points)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.txt"))
    parser.add_argument("--points", type=int, default=9)
    parser.add_argument("--first", type=float, default=5.0, help="first point, % of full scale")
    parser.add_argument("--last", type=float, default=95.0, help="last point, % of full scale")
    options = parser.parse_args(argv)

    print(f"linearity: reading {options.table}")
    try:
        table = read_table(options.table, ["v(cmp_en)", "v(cmp)", "v(dac)"])
        codes = conversion_codes(table)
        print(f"linearity: {len(codes)} conversions found")
        currents = bench_currents(options.points, options.first, options.last)
        result = nonlinearity(currents, codes)
    except (OSError, WaveformError, LinearityError) as error:
        print(f"linearity: {error}")
        return 1

    for index, (current, code) in enumerate(zip(currents, codes), 1):
        print(f"linearity: point {index} at {current:.3f} nA gives code {code}")
        print(f"code_{index} = {code}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
