#!/usr/bin/env python3
"""Linear swing of the integrator from reset."""

import argparse
import os
import sys

from waveform import WaveformError, crossings, read_table, value_at, print_figures

# The swing is the distance from the reset level to the saturated level (vint
# at the end of the record). The slope is referred to its value at 25 % of that
# distance and read over a window of 1 % of it centred on each level. The first
# 2 % is left out because the switch edges and their charge land there.
TOLERANCE = 0.01
REFERENCE_SHARE = 0.25
HALF_WINDOW_SHARE = 1 / 200
EXEMPT_SHARE = 0.02
SETTLED_SLOPE = 0.02


class SwingError(Exception):
    pass


def first_reach(times, values, level, start):
    """The first instant after start at which the waveform reaches the level."""
    found = crossings(times, values, level, rising=True, start=start)
    if not found:
        raise SwingError(f"vint never reaches {level:.4f} V")
    return found[0]


def linear_swing(times, vint, start):
    """Linear swing and the levels it rests on, for an integration starting at start."""
    if not times[0] < start < times[-1]:
        raise SwingError("the integration starts outside the record")
    reset = value_at(times, vint, start)
    saturated = vint[-1]
    swing = saturated - reset
    if swing <= 0:
        raise SwingError("vint does not rise from its reset level")
    window = swing * HALF_WINDOW_SHARE

    def slope(level):
        return 2 * window / (first_reach(times, vint, level + window, start)
                             - first_reach(times, vint, level - window, start))

    # Refer every slope to the one at 25 % of the swing
    reference_level = reset + REFERENCE_SHARE * swing
    reference = slope(reference_level)

    # Check that the record ends saturated
    tail_start = times[-1] - 0.1 * (times[-1] - start)
    tail_slope = (saturated - value_at(times, vint, tail_start)) / (times[-1] - tail_start)
    if tail_slope > SETTLED_SLOPE * reference:
        raise SwingError("vint is still rising at the end of the record")

    def deviation(level):
        return abs(slope(level) / reference - 1)

    # Walk down to the exempt start, where one failure empties the range
    level = reference_level - window
    while level - window >= reset + EXEMPT_SHARE * swing:
        if deviation(level) > TOLERANCE:
            return {"linear_swing_v": 0.0, "reset_v": reset, "saturated_v": saturated,
                    "slope_v_per_us": reference * 1e-6, "low_break_v": level}
        level -= window

    # Walk up to the first step outside the band
    below, level = reference_level, reference_level + window
    while level + window < saturated:
        error = deviation(level)
        if error > TOLERANCE:
            previous = deviation(below)
            edge = below + (level - below) * (TOLERANCE - previous) / (error - previous)
            return {"linear_swing_v": edge - reset, "reset_v": reset, "saturated_v": saturated,
                    "slope_v_per_us": reference * 1e-6}
        below, level = level, level + window
    raise SwingError("the slope never leaves its band before saturation")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "swing.txt"))
    options = parser.parse_args(argv)

    print(f"linear_swing: reading {options.table}")
    try:
        table = read_table(options.table, ["v(int_en)", "v(vint)"])
        times = table["time"]
        level = max(table["v(int_en)"]) / 2
        starts = crossings(times, table["v(int_en)"], level, rising=True)
        if len(starts) != 1:
            raise SwingError(f"int_en rises {len(starts)} times, not once")
        print(f"linear_swing: integration starts at {starts[0] * 1e6:.3f} us")
        result = linear_swing(times, table["v(vint)"], starts[0])
    except (OSError, WaveformError, SwingError) as error:
        print(f"linear_swing: {error}")
        return 1

    if "low_break_v" in result:
        print(f"linear_swing: the slope leaves its band at {result['low_break_v']:.4f} V, below 25 %")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
