"""Tests of the linearity figure: conversion codes and the line fit."""

import os
import sys
import tempfile
import unittest

from tool_runner import run_in_folder

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import linearity  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "linearity.py")
STEP = 0.25e-6
EDGE = 1e-9
VDD = 1.2

# Codes on an exact line of 110 codes a point; the first and last fall outside 10 to 90 %
LINE = [50 + 110 * index for index in range(9)]


def conversions(codes, steps=1030, gap=10e-6):
    """wrdata text of conversions whose comparator rises at the given counts.

    None never rises, and "high" is high from before the enable edge.
    """
    rows = []
    period = gap + steps * STEP
    for index, code in enumerate(codes):
        start = index * period + gap
        stop = start + steps * STEP
        high = code == "high"
        rise = None if code is None or high else start + (code + 0.5) * STEP

        def cmp_level(when):
            if high:
                return VDD
            if rise is None or when <= rise:
                return 0.0
            return VDD if when >= rise + EDGE else VDD * (when - rise) / EDGE

        # Idle, then the enable edge
        for when in (start - gap + EDGE, start - EDGE):
            rows.append((when, 0.0, cmp_level(when), 0.0))
        rows.append((start, VDD, cmp_level(start), 0.0))

        # Staircase, two samples a count, and the comparator edge
        instants = []
        for count in range(steps):
            instants.append((start + count * STEP + EDGE, count))
            instants.append((start + (count + 1) * STEP, count))
        if rise is not None:
            instants += [(rise, code), (rise + EDGE, code)]
        for when, count in sorted(instants):
            rows.append((when, VDD, cmp_level(when), count * 0.5e-3))

        # Disable
        rows.append((stop + EDGE, 0.0, 0.0, 0.0))
    lines = [" time v(cmp_en) v(cmp) v(dac)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def bumped(changes):
    codes = list(LINE)
    for index, change in changes.items():
        codes[index] += change
    return codes


CURRENTS = linearity.bench_currents(9, 5.0, 95.0)


class Codes(unittest.TestCase):

    def test_codes_read_back(self):
        print("linearity: codes read back from a staircase, 1023 without a rise, 0 if high at once")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "linearity.txt")
            with open(path, "w") as handle:
                handle.write(conversions([37, 512, None, "high", 1000], steps=1024))
            table = linearity.read_table(path, ["v(cmp_en)", "v(cmp)", "v(dac)"])
        self.assertEqual(linearity.conversion_codes(table), [37, 512, 1023, 0, 1000])


class Fit(unittest.TestCase):

    def test_line_has_no_error(self):
        print("linearity: an exact line")
        result = linearity.nonlinearity(CURRENTS, LINE)
        self.assertAlmostEqual(result["inl_pct"], 0.0, places=9)
        self.assertEqual(result["points_fitted"], 7)
        self.assertAlmostEqual(result["gain_codes_per_na"], 110 / 20.25, places=9)

    def test_known_bump(self):
        print("linearity: one bump of 8 codes at the centre")
        # Seven fitted points, so the centre keeps 6/7 of its bump: 6.857 codes
        for sign in (1, -1):
            result = linearity.nonlinearity(CURRENTS, bumped({4: 8 * sign}))
            self.assertAlmostEqual(result["inl_lsb"], 48 / 7, places=6)
            self.assertAlmostEqual(result["inl_pct"], 48 / 7 / 1024 * 100, places=6)

    def test_worst_in_both_orders(self):
        print("linearity: unequal bumps in both orders")
        # Bumps of +6 and -3 one point either side of the centre leave 5.25 codes at the +6
        for changes in ({3: 6, 5: -3}, {3: -3, 5: 6}, {3: -6, 5: 3}):
            result = linearity.nonlinearity(CURRENTS, bumped(changes))
            self.assertAlmostEqual(result["inl_lsb"], 5.25, places=6)

    def test_range_excludes_ends(self):
        print("linearity: points outside 10 to 90 % are not fitted")
        result = linearity.nonlinearity(CURRENTS, bumped({0: -40, 8: 40}))
        self.assertAlmostEqual(result["inl_pct"], 0.0, places=9)

    def test_swapped_inputs_fail(self):
        print("linearity: codes stuck at 0 or falling with the current fail")
        with self.assertRaises(linearity.LinearityError):
            linearity.nonlinearity(CURRENTS, [0] * 9)
        with self.assertRaises(linearity.LinearityError):
            linearity.nonlinearity(CURRENTS, list(reversed(LINE)))
        with self.assertRaises(linearity.LinearityError):
            linearity.nonlinearity(CURRENTS, LINE[:8])


class Command(unittest.TestCase):

    def run_tool(self, folder, text=None):
        return run_in_folder(TOOL, folder, None if text is None else {"linearity.txt": text})

    def test_figures_from_a_file(self):
        print("linearity: the command prints codes and the figure")
        with tempfile.TemporaryDirectory() as folder:
            run = self.run_tool(folder, conversions(bumped({4: 8})))
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertIn("code_5 = 498\n", run.stdout)
        self.assertIn("inl_pct = 0.669643\n", run.stdout)

    def test_missing_and_garbled_input_fail(self):
        print("linearity: missing, garbled and short input fail")
        with tempfile.TemporaryDirectory() as folder:
            runs = [self.run_tool(folder),
                    self.run_tool(folder, conversions(LINE).replace("v(dac)", "v(ramp)")),
                    self.run_tool(folder, conversions(LINE)[:-200]),
                    self.run_tool(folder, conversions(LINE[:8]))]
        for run in runs:
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("inl_pct", run.stdout)


if __name__ == "__main__":
    unittest.main()
