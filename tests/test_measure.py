import unittest
from pathlib import Path

import numpy as np

from cvc import measure

CASES = Path(__file__).resolve().parent / "cases"


def reading(name, units=None):
    return measure.read(measure.read_table(CASES / f"{name}.txt"), measure.read_values(CASES / f"{units or name}_units.txt"))


class StaircaseTest(unittest.TestCase):
    def test_known_capacitance_comes_back(self):
        result = reading("staircase")
        self.assertAlmostEqual(result.capacitance * 1e12, 12.0, delta=0.01)
        for value in result.per_round:
            self.assertAlmostEqual(value * 1e12, 12.0, delta=0.01)
        self.assertFalse(result.flagged)

    def test_swapped_reference_phases_fail(self):
        with self.assertRaisesRegex(measure.MeasurementError, "reference phases are swapped"):
            reading("swapped", "staircase")

    def test_references_from_their_units(self):
        result = reading("scaled")
        self.assertAlmostEqual(result.capacitance * 1e12, 20.0, delta=0.005)
        nominal = measure.calibrate(*result.levels.values(), 5e-12, 30e-12)
        self.assertGreater(abs(nominal - 20e-12), 0.5e-12)


class RangeTest(unittest.TestCase):
    def test_flags_outside_2_to_32_pf(self):
        for corner in ("bcs", "wcs"):
            for sensor, flagged in ((0, True), (31, False), (35, True), (40, True)):
                with self.subTest(corner=corner, sensor=sensor):
                    result = reading(f"range_{corner}_{sensor}pf")
                    self.assertEqual(result.flagged, flagged, f"{result.capacitance * 1e12:.3f} pF")


class WorstTest(unittest.TestCase):
    def test_either_order(self):
        for values in ([0.02, -0.07, 0.05], [0.05, -0.07, 0.02], [-0.07, 0.05, 0.02]):
            self.assertEqual(measure.worst(values), -0.07)

    def test_equal_magnitudes(self):
        self.assertEqual(measure.worst([0.03, -0.03]), measure.worst([-0.03, 0.03]))

    def test_nothing_to_pick(self):
        with self.assertRaises(measure.MeasurementError):
            measure.worst([])
        with self.assertRaises(measure.MeasurementError):
            measure.worst([0.1, float("nan")])


class BiasTest(unittest.TestCase):
    def table(self, supply=3.3, current=10e-6, diode=0.8):
        time = np.linspace(0, 10e-6, 11)
        flat = np.ones_like(time)
        return {"time": time, "v(vdd)": supply * flat, "i(vbias_sense)": current * flat, "v(ibias)": diode * flat}

    def test_a_biased_run_passes(self):
        measure.check_bias(self.table(), 2e-6, 8e-6)

    def test_each_window_fails_on_either_side(self):
        for name, low, high in (("supply", 2.9, 3.7), ("current", 9.8e-6, 10.2e-6), ("diode", 0.5, 1.0)):
            for wrong in (low, high):
                with self.subTest(name=name, value=wrong):
                    with self.assertRaises(measure.MeasurementError):
                        measure.check_bias(self.table(**{name: wrong}), 2e-6, 8e-6)

    def test_only_the_window_counts(self):
        table = self.table()
        table["v(ibias)"][0] = 0.1  # still ramping at the first point
        measure.check_bias(table, 2e-6, 8e-6)
        with self.assertRaisesRegex(measure.MeasurementError, "bias diode"):
            measure.check_bias(table, 0, 8e-6)

    def test_missing_column(self):
        table = self.table()
        del table["v(ibias)"]
        with self.assertRaisesRegex(measure.MeasurementError, "no column v\\(ibias\\)"):
            measure.check_bias(table, 2e-6, 8e-6)


class InputTest(unittest.TestCase):
    def test_missing_table(self):
        with self.assertRaisesRegex(measure.MeasurementError, "no such waveform table"):
            measure.read_table(CASES / "absent.txt")

    def test_missing_units(self):
        with self.assertRaisesRegex(measure.MeasurementError, "no such file"):
            measure.read_values(CASES / "absent_units.txt")

    def test_garbled_table(self):
        with self.assertRaisesRegex(measure.MeasurementError, "garbled.txt:3"):
            measure.read_table(CASES / "garbled.txt")

    def test_units_without_a_reference(self):
        with self.assertRaisesRegex(measure.MeasurementError, "ref2"):
            measure.reference_values({"r1u1": 2.5e-12, "r1u2": 2.5e-12})


if __name__ == "__main__":
    unittest.main()
