import unittest

import numpy as np

from cvc import blocks, measure, model


def ideal(error_slope=0.0, settling=(0.0, 0.0), residue=0.0, gain=0.78):
    """Blocks of an ideal channel at 3.3 V: an op-amp of gain 1/error_slope, flat CDS gain, no injection."""
    outputs = np.linspace(0.0, 3.3, 34)
    return model.Blocks(
        levels=(0.66, 1.485, 1.485), level_supply_slope=(0.2, 0.45, 0.45), cf=50e-12, ccds=8e-12,
        error_low=(outputs, error_slope * outputs), error_high=(outputs, error_slope * outputs),
        cds_gain=(np.array([0.0, 3.3]), np.array([gain, gain])), injection=(np.array([0.0, 3.3]), np.zeros(2)),
        settling={5e-12: settling, 30e-12: settling}, clamp_residue={5e-12: (residue,), 30e-12: (residue,)})


class TransferTest(unittest.TestCase):
    def test_ideal_step_is_one_plus_c_over_cf(self):
        after = model.transfer(ideal(), 30e-12, 300e-12, 0.66, False, True)
        self.assertAlmostEqual(after - 0.66, 0.825 * (1 + 30 / 50), places=12)

    def test_finite_gain_loses_the_noise_gain_share(self):
        # e = out/A, so dout = dV(C + C_f)/(C_f + (C + C_p1 + C_f)/A)
        gain = 1e4
        after = model.transfer(ideal(1 / gain), 10e-12, 300e-12, 0.66, False, True)
        expected = 0.825 * 60e-12 / (50e-12 + 360e-12 / gain)
        self.assertAlmostEqual(after - 0.66, expected, places=9)

    def test_level_outside_the_runs_fails(self):
        with self.assertRaises(measure.MeasurementError):
            model.error_voltage(ideal(), True, 3.5)


class ReadingTest(unittest.TestCase):
    def test_ideal_channel_reads_its_sensor(self):
        for sensor in (5e-12, 10e-12, 20e-12, 30e-12):
            reading = model.reading(ideal(), sensor, 300e-12)
            self.assertAlmostEqual(reading / sensor, 1, places=9)

    def test_period_value_is_twice_the_cds_step(self):
        levels = model.levels_of_reading(ideal(gain=0.5), 10e-12, 300e-12)
        self.assertAlmostEqual(levels[2], 2 * 0.5 * 0.825 * (1 + 10 / 50), places=9)

    def test_common_settling_residual_cancels(self):
        reading = model.reading(ideal(settling=(-1e-3, -1e-3)), 10e-12, 300e-12)
        self.assertAlmostEqual(reading / 10e-12, 1, places=6)

    def test_uncommon_settling_bends_the_line(self):
        bent = ideal()
        bent.settling = {5e-12: (-1e-2, -1e-2), 30e-12: (-1e-3, -1e-3)}
        worst, _ = model.nonlinearity(bent, 300e-12)
        self.assertGreater(abs(worst), 1e-4)


class NoiseTest(unittest.TestCase):
    def test_white_noise_on_one_instant(self):
        frequencies = np.linspace(0, 1e6, 100001)
        density = [np.full_like(frequencies, 1e-6)] * 3
        rows = [(1e-6, 0, 0, 2.0)]
        self.assertAlmostEqual(model.variance(frequencies, density, rows) / (4 * 1e-12 * 1e6), 1, places=6)

    def test_equal_and_opposite_weights_at_one_instant_cancel(self):
        frequencies = np.linspace(0, 1e6, 1001)
        density = [np.full_like(frequencies, 1e-6)] * 3
        rows = [(1e-6, 0, 0, 1.0), (1e-6, 1, 0, -1.0)]
        self.assertLess(model.variance(frequencies, density, rows), 1e-30)

    def test_sensitivities_of_the_calibration(self):
        # C = 5p + 25p (M_x - M_1)/(M_2 - M_1) with M = 1, 2, 1.2: dC/dM_x = 25p, dC/dM_1 = -20p, dC/dM_2 = -5p
        first, second, sensor = model.sensitivities((1.0, 2.0, 1.2))
        self.assertAlmostEqual(sensor * 1e12, 25)
        self.assertAlmostEqual(first * 1e12, -20)
        self.assertAlmostEqual(second * 1e12, -5)

    def test_linear_clamp_drift_cancels(self):
        excitation, clamp = model.drift_sensitivity(ideal(), model.Timing.of(False), 10e-12, 300e-12)
        self.assertLess(abs(clamp), 1e-25)
        self.assertGreater(abs(excitation), 1e-18)


class NumberTest(unittest.TestCase):
    def test_scale_suffixes(self):
        self.assertEqual(blocks.value("300p"), 300e-12)
        self.assertEqual(blocks.value("1n"), 1e-9)
        self.assertEqual(blocks.value("3.0"), 3.0)

    def test_garbled_number_fails(self):
        with self.assertRaises(measure.MeasurementError):
            blocks.value("ten pF")


if __name__ == "__main__":
    unittest.main()
