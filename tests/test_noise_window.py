"""Tests of the window-weighted noise integral."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_window  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "noise_window.py")

# Integral of sinc^2(pi f T) from 1 Hz to 100 MHz for T = 40 us: 1/(2T) less the
# first hertz and the tail past 100 MHz
WHITE_BANDWIDTH = 12500.0 - 1.0 - 1.0 / (2 * math.pi ** 2 * (40e-6) ** 2 * 100e6)

# Integral of sin^2(u)/u^3 from pi T (1 Hz) to pi T 100 MHz, worked out by series
# below u = 1 and by Simpson's rule above it: the weight of a 1/f density
FLICKER_WEIGHT = 9.21154


def frequencies(start=1.0, stop=100e6, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_raw(path, freq, vectors, plotname="Noise Spectral Density Curves"):
    names = ["frequency"] + list(vectors)
    lines = ["Title: * test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(freq):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def spectra(density, shares, transfer):
    """Output spectra (A/rtHz) of devices that split a density, plus total and input."""
    freq = frequencies()
    total = [math.sqrt(density(f)) * transfer for f in freq]
    vectors = {"inoise_spectrum": [value / transfer for value in total], "onoise_spectrum": total}
    for device, share in shares.items():
        vectors[f"onoise_{device}"] = [value * math.sqrt(share) for value in total]
        vectors[f"onoise_{device}_flicker"] = [value * math.sqrt(share) for value in total]
    return freq, vectors


class WindowIntegral(unittest.TestCase):
    def test_white_density(self):
        print("white density over the 40 us window")
        freq = frequencies()
        power = noise_window.window_power(freq, [1e-24] * len(freq))
        self.assertAlmostEqual(power / (1e-24 * WHITE_BANDWIDTH), 1.0, delta=1e-3)

    def test_flicker_density(self):
        print("1/f density over the 40 us window")
        freq = frequencies()
        power = noise_window.window_power(freq, [1e-22 / f for f in freq])
        self.assertAlmostEqual(power / (1e-22 * FLICKER_WEIGHT), 1.0, delta=2e-3)

    def test_window_length_counts(self):
        print("a 20 us window doubles the white bandwidth")
        freq = frequencies()
        power = noise_window.window_power(freq, [1e-24] * len(freq), window=20e-6)
        self.assertAlmostEqual(power / (1e-24 * WHITE_BANDWIDTH), 2.0, delta=5e-3)

    def test_short_spectrum_fails(self):
        print("a spectrum that starts at 10 Hz is refused")
        freq = frequencies(start=10.0)
        with self.assertRaises(noise_window.NoiseError):
            noise_window.window_power(freq, [1e-24] * len(freq))

    def test_negative_density_fails(self):
        print("a negative density is refused")
        freq = frequencies()
        density = [1e-24] * len(freq)
        density[5] = -1e-24
        with self.assertRaises(noise_window.NoiseError):
            noise_window.window_power(freq, density)


class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "noise.raw")

    def tearDown(self):
        self.folder.cleanup()

    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, TOOL, self.path, *arguments], capture_output=True, text=True)

    def test_groups_keep_their_own_share(self):
        print("two unequal groups in both orders, referred through a transfer of 1/8")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 0.64, "n.xb.xm2.nsg13": 0.36}, 0.125)
        write_raw(self.path, freq, vectors)
        expected = {"noise_pa": 1.0, "noise_first_pa": 0.8, "noise_second_pa": 0.6}
        for order in (["first=xa", "second=xb"], ["second=xb", "first=xa"]):
            arguments = [item for group in order for item in ("--group", group)]
            result = self.run_tool(*arguments)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            scale = 1e12 * math.sqrt(1e-24 * WHITE_BANDWIDTH)
            for name, share in expected.items():
                self.assertAlmostEqual(float(figures[name]) / scale, share, delta=2e-3)
            self.assertAlmostEqual(float(figures["noise_transfer"]), 0.125, places=5)

    def test_missing_file_fails(self):
        print("a missing rawfile fails")
        result = self.run_tool("--group", "first=xa")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("noise_pa", result.stdout)

    def test_garbled_file_fails(self):
        print("a truncated or garbled rawfile fails")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 1.0}, 1.0)
        write_raw(self.path, freq, vectors)
        with open(self.path) as handle:
            text = handle.read()
        head, values = text.split("Values:\n")
        for broken in (text[: len(text) // 2], head + "Values:\n" + values.replace("e-", "x-", 3)):
            with open(self.path, "w") as handle:
                handle.write(broken)
            result = self.run_tool("--group", "first=xa")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("noise_pa", result.stdout)

    def test_other_plot_fails(self):
        print("an integrated-noise plot is refused")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 1.0}, 1.0)
        write_raw(self.path, freq, vectors, plotname="Integrated Noise")
        self.assertNotEqual(self.run_tool("--group", "first=xa").returncode, 0)

    def test_empty_group_fails(self):
        print("a group that matches no device fails")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 1.0}, 1.0)
        write_raw(self.path, freq, vectors)
        result = self.run_tool("--group", "first=xa", "--group", "second=xc")
        self.assertNotEqual(result.returncode, 0)

    def test_devices_must_add_up(self):
        print("device spectra that do not add up to the total fail")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 0.5}, 1.0)
        write_raw(self.path, freq, vectors)
        self.assertNotEqual(self.run_tool("--group", "first=xa").returncode, 0)

    def test_quiet_device_fails(self):
        print("a device required to be noisy that is silent fails")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.xm1.nsg13": 1.0, "n.xa.xr1.nr1": 0.0}, 1.0)
        write_raw(self.path, freq, vectors)
        self.assertEqual(self.run_tool("--group", "first=xa", "--noisy", "xa.xm1").returncode, 0)
        self.assertNotEqual(self.run_tool("--group", "first=xa", "--noisy", "xa.xr1").returncode, 0)

    def test_noisy_pattern_is_a_regular_expression(self):
        print("a pattern for any noisy device of an instance")
        freq, vectors = spectra(lambda f: 1e-24, {"n.xa.x7.nsg13": 1.0, "n.xa.x9.nr1": 0.0}, 1.0)
        write_raw(self.path, freq, vectors)
        self.assertEqual(self.run_tool("--group", "first=xa", "--noisy", r"xa\..*\.nsg13$").returncode, 0)
        self.assertNotEqual(self.run_tool("--group", "first=xa", "--noisy", r"xa\..*\.nr1$").returncode, 0)


if __name__ == "__main__":
    unittest.main()
