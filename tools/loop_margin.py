#!/usr/bin/env python3
"""Loop phase margin from loop-gain data"""

import argparse
import cmath
import math
import os
import sys

CASES = [f"{rb}_{mode}" for rb in ("130k", "200k", "383k", "610k") for mode in ("ped", "fs", "trip")]

# Cases of the search, where the trip digitiser closes the loop through the replica
SEARCH_SUFFIX = "_trip"


class MarginError(Exception):
    pass


def read_gain(path):
    """Read wrdata columns (f, re, f, im) into (frequency, complex gain) pairs."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MarginError(f"{path}:{number}: not a number")
            if len(values) == 4:
                frequency, real, imag = values[0], values[1], values[3]
            elif len(values) == 3:
                frequency, real, imag = values
            else:
                raise MarginError(f"{path}:{number}: expected 3 or 4 columns, found {len(values)}")
            if frequency <= 0 or not all(math.isfinite(v) for v in (frequency, real, imag)):
                raise MarginError(f"{path}:{number}: bad point")
            points.append((frequency, complex(real, imag)))
    if len(points) < 2:
        raise MarginError(f"{path}: fewer than two points")
    for (f0, _), (f1, _) in zip(points, points[1:]):
        if f1 <= f0:
            raise MarginError(f"{path}: frequencies do not rise")
    return points


def margin(points):
    """Return (unity-gain frequency in Hz, phase margin in degrees, DC gain in dB)."""
    first = points[0][1]
    if abs(first) <= 1:
        raise MarginError("loop gain is below unity at the lowest frequency")
    if first.real <= 0:
        raise MarginError("loop gain is not positive at the lowest frequency (feedback sign)")

    # Unwrap the phase from the lowest frequency
    phases = []
    previous = None
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase

    # Find the first fall through unity, interpolated in log frequency
    for index in range(1, len(points)):
        low, high = abs(points[index - 1][1]), abs(points[index][1])
        if low > 1 >= high:
            f0, f1 = points[index - 1][0], points[index][0]
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return frequency, 180 + phase, 20 * math.log10(abs(first))
    raise MarginError("loop gain never falls through unity")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("cases", nargs="*", default=CASES)
    args = parser.parse_args(argv)

    results = {}
    for case in args.cases:
        path = os.path.join(args.dir, f"loop_{case}.dat")
        try:
            results[case] = margin(read_gain(path))
        except MarginError as error:
            print(f"loop_margin: {case}: {error}", file=sys.stderr)
            return 1
        print(f"loop_margin: {case} read", file=sys.stderr)

    for case, (frequency, phase_margin, dc_gain) in results.items():
        print(f"pm_{case}_deg = {phase_margin:.2f}")
        print(f"fu_{case}_khz = {frequency / 1e3:.1f}")
        print(f"t0_{case}_db = {dc_gain:.2f}")
    worst = min(results, key=lambda case: results[case][1])
    slowest = min(results, key=lambda case: results[case][0])
    for name, keep in (("slot", False), ("search", True)):
        group = [case for case in results if case.endswith(SEARCH_SUFFIX) == keep]
        if group:
            print(f"pm_{name}_deg = {min(results[case][1] for case in group):.2f}")
    print(f"pm_deg = {results[worst][1]:.2f}")
    print(f"fu_min_khz = {results[slowest][0] / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
