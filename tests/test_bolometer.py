"""Tests of the testbench bolometer model."""

import os
import re
import subprocess
import unittest

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_deck():
    run = subprocess.run(["ngspice", "-b", "bolometer.sp"], cwd=CASES, capture_output=True,
                         text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


class Bolometer(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("bolometer: running tests/cases/bolometer.sp")
        cls.figures = run_deck()

    def test_resistance_at_300_kelvin(self):
        self.assertAlmostEqual(self.figures["r_26.85"] / 200e3, 1.0, delta=1e-4)

    def test_temperature_coefficient(self):
        tcr = self.figures["r_27.85"] / self.figures["r_26.85"] - 1
        self.assertGreater(tcr, -0.0205)
        self.assertLess(tcr, -0.0195)

    def test_range_ends(self):
        self.assertAlmostEqual(self.figures["r_-20"] / 610e3, 1.0, delta=0.01)
        self.assertAlmostEqual(self.figures["r_50"] / 130e3, 1.0, delta=0.01)

    def test_scene_adds_to_temperature(self):
        self.assertAlmostEqual(self.figures["r_scene_26.85"], self.figures["r_27.85"], delta=1.0)

    def test_self_heating(self):
        # 0.35 V on 200 kohm for 50 us into 5e-11 J/K is 0.6125 K before the resistance drops
        self.assertGreater(self.figures["rise_50us"], 0.60)
        self.assertLess(self.figures["rise_50us"], 0.63)


if __name__ == "__main__":
    unittest.main()
