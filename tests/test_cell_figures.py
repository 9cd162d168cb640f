"""Tests of the cell testbench figures."""

import os
import sys
import tempfile
import unittest

from tool_runner import run_in_folder

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cell_figures  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "cell_figures.py")


def integrals(error0_mv=0.5, error1_mv=-1.2, phase_current=1e-6):
    """Integrals of a run whose pixels show the given bias errors."""
    pedestal = 75
    lsb = 97.65625e-6
    values = {"done": 1, "fail": 0, "vdd": 1.2, "pedestal": pedestal}
    for pixel, (resistance, error_mv) in enumerate(((180e3, error0_mv), (220e3, error1_mv))):
        bias_current = 1.74e-6
        signal = (pedestal * lsb + error_mv * 1e-3) / resistance
        values[f"time_ib{pixel}"] = 40e-6
        values[f"charge_ib{pixel}"] = bias_current * 40e-6
        values[f"ib_early{pixel}"] = bias_current + 0.05e-9
        values[f"ib_late{pixel}"] = bias_current - 0.05e-9
        values[f"time_zero{pixel}"] = 40e-6
        values[f"charge_zero{pixel}"] = (bias_current + signal) * 40e-6
        values[f"ohm_seconds_zero{pixel}"] = resistance * 40e-6
    for phase in cell_figures.PHASE_STEPS:
        values[f"time_{phase}"] = 10e-6
        values[f"charge_{phase}"] = phase_current * 10e-6
    return values


def as_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name != "pedestal")


class CellFigures(unittest.TestCase):

    def test_known_bias_errors(self):
        print("cell figures: known bias errors")
        result = cell_figures.figures(integrals(0.5, -1.2))
        self.assertAlmostEqual(result["bias_error_p0_mv"], 0.5, places=6)
        self.assertAlmostEqual(result["bias_error_p1_mv"], -1.2, places=6)
        self.assertAlmostEqual(result["ib_p0_ua"], 1.74, places=6)

    def test_worst_keeps_sign_in_both_orders(self):
        print("cell figures: worst error in both orders")
        self.assertAlmostEqual(cell_figures.figures(integrals(0.5, -1.2))["bias_error_mv"], -1.2)
        self.assertAlmostEqual(cell_figures.figures(integrals(-1.2, 0.5))["bias_error_mv"], -1.2)
        self.assertAlmostEqual(cell_figures.figures(integrals(1.5, -0.3))["bias_error_mv"], 1.5)

    def test_power_of_a_constant_current(self):
        print("cell figures: power of a constant current")
        result = cell_figures.figures(integrals(phase_current=2e-6))
        self.assertAlmostEqual(result["power_uw"], 2.4, places=6)

    def test_power_weights_phases(self):
        print("cell figures: power weights each phase by its steps")
        values = integrals(phase_current=0.0)
        values["charge_conv"] = 8.32e-6 * values["time_conv"]
        result = cell_figures.figures(values)
        expected = 1.2 * 8.32e-6 * cell_figures.PHASE_STEPS["conv"] / 8320 * 1e6
        self.assertAlmostEqual(result["power_uw"], expected, places=6)

    def test_failed_run_raises(self):
        print("cell figures: a failed or unfinished run has no figures")
        for name, value in (("fail", 1), ("done", 0)):
            values = integrals()
            values[name] = value
            with self.assertRaises(cell_figures.FigureError):
                cell_figures.figures(values)

    def test_step_under_ib_marker_raises(self):
        print("cell figures: a step in the current under the IB marker, up and down")
        # Three steps of 24 nA after the window, inside a 14 us marker: the late half
        # reads 24 nA x 0.75 / 7 higher
        values = integrals()
        values["ib_late1"] = values["ib_early1"] + 24e-9 * 0.75 / 7
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.figures(values)
        values = integrals()
        values["ib_early0"] = values["ib_late0"] + 1.5e-9
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.figures(values)

    def test_flat_ib_marker_passes(self):
        print("cell figures: halves within 1 nA pass in either order")
        for early, late in ((0.9e-9, 0.0), (0.0, 0.9e-9)):
            values = integrals()
            values["ib_early0"] = values["ib_late0"] = 1.74e-6
            values["ib_early0"] += early
            values["ib_late0"] += late
            cell_figures.figures(values)

    def test_empty_marker_raises(self):
        print("cell figures: a marker that never asserted")
        values = integrals()
        values["time_zero1"] = 0.0
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.figures(values)

    def test_pedestal_from_the_log(self):
        print("cell figures: pedestal from the host's log")
        self.assertEqual(cell_figures.read_pedestal("x = 1\npedestal_codes = 112\n"), 112)
        for log in ("", "pedestal_codes = 112\npedestal_codes = 111\n", "pedestal_codes = many\n"):
            with self.assertRaises(cell_figures.FigureError):
                cell_figures.read_pedestal(log)

    def test_garbled_and_missing_input(self):
        print("cell figures: garbled and missing input")
        text = as_text(integrals())
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.read_integrals(text.replace("vdd = 1.2", "vdd = twelve"))
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.read_integrals(text.replace("vdd = 1.2\n", ""))
        with self.assertRaises(cell_figures.FigureError):
            cell_figures.read_integrals(text + "stray line\n")

    def test_command_fails_without_file(self):
        print("cell figures: the command fails without its files")
        with tempfile.TemporaryDirectory() as folder:
            run = run_in_folder(TOOL, folder)
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("bias_error_mv", run.stdout)
            run = run_in_folder(TOOL, folder, {"cell_integrals.txt": as_text(integrals(0.25, 0.1))})
            self.assertNotEqual(run.returncode, 0)
            run = run_in_folder(TOOL, folder, {"run.log": "code_p0_zero = 200\npedestal_codes = 75\n"})
            self.assertEqual(run.returncode, 0)
            self.assertIn("bias_error_mv = 0.25", run.stdout)

if __name__ == "__main__":
    unittest.main()
