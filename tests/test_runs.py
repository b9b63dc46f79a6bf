import shutil
import tempfile
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
