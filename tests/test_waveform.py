"""Tests of the wrdata reader and the crossing search."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import waveform  # noqa: E402


def write(folder, text):
    path = os.path.join(folder, "table.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Waveform(unittest.TestCase):

    def test_reads_columns(self):
        print("waveform: columns by name")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, " time v(a) v(b)\n 0 1 2\n 1e-6 3 4\n 2e-6 5 6\n")
            table = waveform.read_table(path, ["v(a)", "v(b)"])
        self.assertEqual(table["time"], [0.0, 1e-6, 2e-6])
        self.assertEqual(table["v(b)"], [2.0, 4.0, 6.0])

    def test_rejects_garbled_tables(self):
        print("waveform: garbled, short and missing tables")
        cases = {"missing column": " time v(a)\n 0 1\n 1 2\n",
                 "short row": " time v(a) v(b)\n 0 1 2\n 1 2\n",
                 "text in a field": " time v(a) v(b)\n 0 1 2\n 1 x 2\n",
                 "time runs backwards": " time v(a) v(b)\n 1 1 2\n 0 2 3\n",
                 "one sample": " time v(a) v(b)\n 0 1 2\n"}
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name):
                    with self.assertRaises(waveform.WaveformError):
                        waveform.read_table(write(folder, text), ["v(a)", "v(b)"])
            with self.assertRaises(OSError):
                waveform.read_table(os.path.join(folder, "absent.txt"), ["v(a)"])

    def test_crossings_by_edge(self):
        print("waveform: rising and falling crossings are told apart")
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 2.0, 0.0]
        self.assertEqual(waveform.crossings(times, values, 0.5, rising=True), [0.5, 2.25])
        self.assertEqual(waveform.crossings(times, values, 0.5, rising=False), [1.5, 3.75])
        self.assertEqual(waveform.crossings(times, values, 0.5, rising=True, start=1.0), [2.25])
        self.assertEqual(waveform.crossings(times, values, 0.5, rising=False, stop=3.0), [1.5])

    def test_value_at(self):
        print("waveform: interpolation and ends")
        times = [0.0, 1.0, 3.0]
        values = [0.0, 2.0, -2.0]
        self.assertAlmostEqual(waveform.value_at(times, values, 0.25), 0.5)
        self.assertAlmostEqual(waveform.value_at(times, values, 2.0), 0.0)
        self.assertEqual(waveform.value_at(times, values, -1.0), 0.0)
        self.assertEqual(waveform.value_at(times, values, 9.0), -2.0)


if __name__ == "__main__":
    unittest.main()
