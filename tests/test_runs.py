import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from cvc import runs
from cvc.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(parent, name, table, units="staircase_units"):
    """A folder laid out as a channel run: channel.txt and units.txt."""
    folder = Path(parent, name)
    folder.mkdir()
    shutil.copy(CASES / f"{table}.txt", folder / "channel.txt")
    shutil.copy(CASES / f"{units}.txt", folder / "units.txt")
    return folder


class LinearityTest(unittest.TestCase):
    def test_known_bow(self):
        sensors = [5e-12, 10e-12, 20e-12, 30e-12]
        # A parabolic bow, 1e-3 of the span at 17.5 pF and none at the ends.
        readings = [c + 25e-12 * 1e-3 * (c - 5e-12) * (30e-12 - c) / (12.5e-12 ** 2) for c in sensors]
        worst, deviations = runs.deviation_from_line(sensors, readings)
        self.assertAlmostEqual(worst, 1e-3 * (15 * 10) / 12.5 ** 2, delta=1e-6)  # at 20 pF
        self.assertAlmostEqual(deviations[5e-12], 0.0, delta=1e-12)

    def test_order_of_the_runs_does_not_matter(self):
        sensors = [30e-12, 5e-12, 20e-12, 10e-12]
        readings = [30e-12, 5e-12, 20.01e-12, 9.99e-12]
        forward, _ = runs.deviation_from_line(sensors, readings)
        backward, _ = runs.deviation_from_line(sensors[::-1], readings[::-1])
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward, 0.01 / 25, delta=1e-9)

    def test_too_few_points(self):
        with self.assertRaises(MeasurementError):
            runs.deviation_from_line([5e-12, 30e-12], [5e-12, 30e-12])


class RangeTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_error_from_the_bench_sensor(self):
        exact = run_folder(self.folder, "exact", "staircase")
        off = run_folder(self.folder, "off", "staircase")
        units = (off / "units.txt").read_text().replace("sensor = 1.2000000000e-11", "sensor = 1.1990000000e-11")
        (off / "units.txt").write_text(units)
        read, stopped = runs.range_errors([exact, off])
        self.assertEqual(stopped, [])
        errors = {folder: error for folder, _, _, error in read}
        self.assertAlmostEqual(errors[exact], 0.0, delta=1e-18)
        self.assertAlmostEqual(errors[off], 0.01e-12, delta=1e-18)

    def test_a_run_without_table_is_listed(self):
        exact = run_folder(self.folder, "exact", "staircase")
        read, stopped = runs.range_errors([exact, Path(self.folder, "absent")])
        self.assertEqual(len(read), 1)
        self.assertEqual([folder for folder, _ in stopped], [Path(self.folder, "absent")])
        with self.assertRaisesRegex(MeasurementError, "1 of 2 runs gave no reading"):
            runs.main(["range", str(exact), str(Path(self.folder, "absent"))])


class SwapTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ideal_channel_does_not_move(self):
        normal = run_folder(self.folder, "normal", "staircase")
        swapped = run_folder(self.folder, "swapped", "swapped")
        self.assertAlmostEqual(runs.swap_shift(normal, swapped), 0.0, delta=1e-18)

    def test_known_shift(self):
        normal = run_folder(self.folder, "normal", "staircase")
        swapped = run_folder(self.folder, "swapped", "swapped_shift")
        self.assertAlmostEqual(runs.swap_shift(normal, swapped), 2e-15, delta=0.01e-15)

    def test_missing_run(self):
        normal = run_folder(self.folder, "normal", "staircase")
        with self.assertRaisesRegex(MeasurementError, "no such waveform table"):
            runs.swap_shift(normal, Path(self.folder, "absent"))


class NominalTest(unittest.TestCase):
    def test_scaled_references_read_scaled(self):
        # tests/cases/scaled has its reference units 10 % over nominal and reads 20 pF with them; with the nominal
        # references the same levels read about 20/1.1 pF, less the perimeter term of the units.
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        run = run_folder(folder, "scaled", "scaled", "scaled_units")
        nominal, sensor, references = runs.nominal_reading(run)
        self.assertGreater(references[0], 5.4e-12)
        self.assertAlmostEqual(nominal * 1e12, 20 / (references[1] / 30e-12), delta=0.3)
        self.assertLess(nominal, 19e-12)


class LoopCheckTest(unittest.TestCase):
    def second_order(self, margin):
        """T = K/(s(1 + s/p)) with its pole at 1 MHz and the phase margin given, and the overshoot of its closed
        loop, exp(-pi zeta/sqrt(1 - zeta^2))."""
        crossing = np.tan(np.radians(90 - margin))
        gain = crossing * np.sqrt(1 + crossing ** 2)
        frequency = np.logspace(2, 8, 121)
        s = 1j * frequency / 1e6
        zeta = 1 / (2 * np.sqrt(gain))
        return frequency, gain / (s * (1 + s)), np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))

    def test_known_overshoot(self):
        times = np.linspace(0, 10e-6, 1000)
        for margin in (45, 60):
            with self.subTest(margin=margin):
                frequency, loop, expected = self.second_order(margin)
                found = runs.overshoot(times, runs.step_from_loop(frequency, loop, times), 0)
                self.assertAlmostEqual(found, expected, delta=0.005)

    def test_overshoot_of_either_sign(self):
        time = np.linspace(0, 10, 1001)
        rise = np.where(time > 1, 1 - np.exp(-(time - 1)) * np.cos(3 * (time - 1)), 0)
        up = runs.overshoot(time, 2 + rise, 1)
        down = runs.overshoot(time, 2 - rise, 1)
        self.assertAlmostEqual(up, down, delta=1e-12)
        self.assertGreater(up, 0.3)

    def test_loop_that_does_not_span(self):
        frequency, loop, _ = self.second_order(60)
        with self.assertRaises(MeasurementError):
            runs.step_from_loop(frequency[:60], loop[:60], [1e-6])

    def test_missing_step(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaisesRegex(MeasurementError, "no such waveform table"):
            runs.loop_check(folder)


if __name__ == "__main__":
    unittest.main()
