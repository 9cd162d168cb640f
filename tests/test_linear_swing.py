"""Tests of the linear swing search."""

import math
import os
import sys
import tempfile
import unittest

from tool_runner import run_in_folder

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import linear_swing  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "linear_swing.py")
START = 10e-6
SLOPE = 0.01e6


def ramp(reset=0.05, knee=0.55, span=1.0, dip=None, stop=1000e-6, step=0.1e-6):
    """vint that rises at SLOPE from reset, then slows in proportion to its distance past the knee.

    Past the knee the slope is SLOPE * (1 - (v - knee) / span), so it is 1 % low at
    knee + 0.01 * span and vint settles at knee + span. A dip (low, high, share)
    lowers the slope by that share between two levels.
    """
    times, values = [], []
    level, when = reset, 0.0
    while when <= stop:
        times.append(when)
        values.append(level)
        if when >= START:
            rate = SLOPE * (1 - max(level - knee, 0.0) / span)
            if dip and dip[0] <= level < dip[1]:
                rate *= 1 - dip[2]
            level += rate * step
        when += step
    return times, values


def as_text(times, values, rises=True):
    lines = [" time v(int_en) v(vint)"]
    for when, level in zip(times, values):
        enable = 1.08 if (when >= START) == rises else 0.0
        lines.append(f" {when:.9e} {enable} {level:.9e}")
    return "\n".join(lines) + "\n"


class Swing(unittest.TestCase):

    def test_known_knee(self):
        print("linear swing: 1 % point of a known knee, measured from reset")
        times, values = ramp()
        result = linear_swing.linear_swing(times, values, START)
        self.assertAlmostEqual(result["reset_v"], 0.05, places=9)
        self.assertAlmostEqual(result["saturated_v"], 1.55, places=3)
        self.assertAlmostEqual(result["linear_swing_v"], 0.51, delta=0.001)
        self.assertAlmostEqual(result["slope_v_per_us"], 0.01, places=6)

    def test_swing_scales_with_the_knee(self):
        print("linear swing: a lower knee gives a smaller swing")
        times, values = ramp(knee=0.45)
        result = linear_swing.linear_swing(times, values, START)
        self.assertAlmostEqual(result["linear_swing_v"], 0.41, delta=0.001)

    def test_first_exit_is_taken(self):
        print("linear swing: a 3 % dip above 25 % ends the range at its start")
        times, values = ramp(dip=(0.45, 0.50, 0.03))
        result = linear_swing.linear_swing(times, values, START)
        self.assertAlmostEqual(result["linear_swing_v"], 0.40, delta=0.01)

    def test_dip_below_reference_empties_range(self):
        print("linear swing: a dip between reset and 25 % leaves no range from reset")
        times, values = ramp(dip=(0.15, 0.20, 0.03))
        result = linear_swing.linear_swing(times, values, START)
        self.assertEqual(result["linear_swing_v"], 0.0)
        self.assertLess(result["low_break_v"], 0.21)

    def test_bad_records_fail(self):
        print("linear swing: unsaturated, falling and late records fail")
        times, values = ramp(stop=100e-6)
        with self.assertRaises(linear_swing.SwingError):
            linear_swing.linear_swing(times, values, START)
        times, values = ramp()
        with self.assertRaises(linear_swing.SwingError):
            linear_swing.linear_swing(times, [-level for level in values], START)
        with self.assertRaises(linear_swing.SwingError):
            linear_swing.linear_swing(times, values, 2 * times[-1])


class Command(unittest.TestCase):

    def run_tool(self, folder, text=None):
        return run_in_folder(TOOL, folder, None if text is None else {"swing.txt": text})

    def test_figure_from_a_file(self):
        print("linear swing: the command prints the figure")
        with tempfile.TemporaryDirectory() as folder:
            run = self.run_tool(folder, as_text(*ramp()))
        self.assertEqual(run.returncode, 0, run.stdout)
        line = next(line for line in run.stdout.splitlines() if line.startswith("linear_swing_v = "))
        self.assertTrue(math.isclose(float(line.split("=")[1]), 0.51, abs_tol=0.001))

    def test_missing_garbled_and_inverted_input_fail(self):
        print("linear swing: missing, garbled and inverted-enable input fail")
        times, values = ramp()
        with tempfile.TemporaryDirectory() as folder:
            runs = [self.run_tool(folder),
                    self.run_tool(folder, as_text(times, values).replace("v(vint)", "v(out)")),
                    self.run_tool(folder, as_text(times, values).replace(" 1.08 ", " high ", 1)),
                    self.run_tool(folder, as_text(times, values, rises=False))]
        for run in runs:
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("linear_swing_v", run.stdout)


if __name__ == "__main__":
    unittest.main()
