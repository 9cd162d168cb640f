"""Tests of the loop phase margin figure."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop_margin  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "loop_margin.py")


def two_pole(gain, pole_low, pole_high, sign=1):
    """Loop gain of two real poles (Hz) at 40 points a decade, 10 Hz to 100 MHz."""
    points = []
    for index in range(281):
        frequency = 10 * 10 ** (index / 40)
        s = 2j * math.pi * frequency
        value = sign * gain / ((1 + s / (2 * math.pi * pole_low)) * (1 + s / (2 * math.pi * pole_high)))
        points.append((frequency, value))
    return points


def exact_crossing(gain, pole_low, pole_high):
    """Unity-gain frequency and phase margin of the two-pole loop, by bisection."""
    low, high = pole_low, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / pole_low) ** 2) * (1 + (middle / pole_high) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    phase = -math.degrees(math.atan(frequency / pole_low) + math.atan(frequency / pole_high))
    return frequency, 180 + phase


def wrdata_text(points):
    """Rows as ngspice wrdata writes two real vectors: f re f im."""
    return "".join(f" {f:.9e} {g.real:.9e} {f:.9e} {g.imag:.9e}\n" for f, g in points)


class MarginTest(unittest.TestCase):
    def test_known_two_pole_loop(self):
        print("known answer: 100, 1 kHz, 300 kHz", file=sys.stderr)
        frequency, phase_margin, dc_gain = loop_margin.margin(two_pole(100, 1e3, 300e3))
        expected_frequency, expected_margin = exact_crossing(100, 1e3, 300e3)
        self.assertAlmostEqual(frequency / expected_frequency, 1, delta=0.01)
        self.assertAlmostEqual(phase_margin, expected_margin, delta=0.3)
        self.assertAlmostEqual(dc_gain, 40, delta=0.01)
        # A loop with half the gain must give a clearly different answer
        half = loop_margin.margin(two_pole(50, 1e3, 300e3))
        self.assertLess(half[0], 0.6 * frequency)
        self.assertGreater(half[1], phase_margin + 5)

    def test_inverted_feedback_fails(self):
        print("feedback sign flipped", file=sys.stderr)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(two_pole(100, 1e3, 300e3, sign=-1))

    def test_gain_below_unity_fails(self):
        print("loop gain never reaches unity", file=sys.stderr)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(two_pole(0.5, 1e3, 300e3))

    def test_no_fall_through_unity_fails(self):
        print("loop gain stays above unity", file=sys.stderr)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(two_pole(1e9, 1e6, 1e9))


class ToolTest(unittest.TestCase):
    def run_tool(self, folder, files, cases):
        for name, text in files.items():
            with open(os.path.join(folder, f"loop_{name}.dat"), "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, TOOL, "--dir", folder] + cases,
                                capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result.returncode, figures

    def test_worst_case_in_both_orders(self):
        print("lowest margin picked in either order", file=sys.stderr)
        wide = wrdata_text(two_pole(30, 1e3, 1e6))
        narrow = wrdata_text(two_pole(300, 1e3, 300e3))
        _, expected = exact_crossing(300, 1e3, 300e3)
        for order in (["a", "b"], ["b", "a"]):
            with tempfile.TemporaryDirectory() as folder:
                code, figures = self.run_tool(folder, {"a": wide, "b": narrow}, order)
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.3)
                self.assertAlmostEqual(figures["pm_b_deg"], expected, delta=0.3)
                self.assertGreater(figures["pm_a_deg"], figures["pm_b_deg"] + 10)

    def test_search_and_slot_margins_apart(self):
        print("search and slot margins reported apart, the lower as the figure", file=sys.stderr)
        wide = wrdata_text(two_pole(30, 1e3, 1e6))
        narrow = wrdata_text(two_pole(300, 1e3, 300e3))
        _, low = exact_crossing(300, 1e3, 300e3)
        _, high = exact_crossing(30, 1e3, 1e6)
        for slot, search in ((wide, narrow), (narrow, wide)):
            with tempfile.TemporaryDirectory() as folder:
                code, figures = self.run_tool(folder, {"610k_fs": slot, "610k_trip": search},
                                              ["610k_fs", "610k_trip"])
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["pm_deg"], low, delta=0.3)
                expected_slot, expected_search = (high, low) if slot is wide else (low, high)
                self.assertAlmostEqual(figures["pm_slot_deg"], expected_slot, delta=0.3)
                self.assertAlmostEqual(figures["pm_search_deg"], expected_search, delta=0.3)

    def test_missing_file_fails(self):
        print("missing case file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            code, figures = self.run_tool(folder, {"a": wrdata_text(two_pole(100, 1e3, 300e3))}, ["a", "b"])
            self.assertNotEqual(code, 0)
            self.assertNotIn("pm_deg", figures)

    def test_garbled_file_fails(self):
        print("garbled case file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            code, figures = self.run_tool(folder, {"a": " 1.0 2.0 nonsense\n 2.0 3.0\n"}, ["a"])
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})

    def test_empty_file_fails(self):
        print("empty case file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            code, _ = self.run_tool(folder, {"a": ""}, ["a"])
            self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
