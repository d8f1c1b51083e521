import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import noise_budget as budget  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
PLAN = dict(budget.PLAN)


class Integration(unittest.TestCase):
    def test_flat_plateau_gives_the_textbook_jitter(self):
        frequencies = budget.offsets()
        found = budget.jitter(frequencies, np.full_like(frequencies, -100.0), 1e9)
        want = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(found / want, 1.0, delta=1e-3)
        self.assertAlmostEqual(found * 1e12, 22.5, delta=0.1)

    def test_twenty_db_per_decade_slope(self):
        frequencies = budget.offsets()
        level = -90.0 - 20.0 * np.log10(frequencies / 1e6)
        want = math.sqrt(2 * 1e-9 * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(budget.jitter(frequencies, level, 1e9) / want, 1.0, delta=5e-3)

    def test_garbled_spectrum_fails(self):
        with self.assertRaises(budget.NoiseError):
            budget.jitter([1e4], [-100.0], 1e9)
        with self.assertRaises(budget.NoiseError):
            budget.jitter([1e5, 1e4], [-100.0, -100.0], 1e9)
        with self.assertRaises(budget.NoiseError):
            budget.jitter([1e4, 1e5], [-100.0, float("nan")], 1e9)


class Sensitivity(unittest.TestCase):
    charge, q_max = 3e-15, 100e-15

    def kicks(self, count=24):
        phases = np.arange(count) * 2 * math.pi / count + 0.05
        return phases, (np.sin(phases) + 0.25) * self.charge / self.q_max

    def test_known_isf_gives_its_rms_and_mean(self):
        phases, shifts = self.kicks()
        _, _, gamma_rms, gamma_dc = budget.sensitivity(phases, shifts, self.charge, self.q_max)
        self.assertAlmostEqual(gamma_rms, 0.75, delta=0.01)
        self.assertAlmostEqual(gamma_dc, 0.25, delta=0.005)

    def test_too_few_or_bunched_kicks_fail(self):
        phases, shifts = self.kicks(6)
        with self.assertRaises(budget.NoiseError):
            budget.sensitivity(phases, shifts, self.charge, self.q_max)
        phases, shifts = self.kicks()
        with self.assertRaises(budget.NoiseError):
            budget.sensitivity(phases / 2, shifts, self.charge, self.q_max)
        shifts[3] = float("nan")
        with self.assertRaises(budget.NoiseError):
            budget.sensitivity(phases, shifts, self.charge, self.q_max)

    def test_flat_noise_weights_are_gamma_rms_and_dc_squared(self):
        phases, shifts = self.kicks()
        grid, gamma, gamma_rms, gamma_dc = budget.sensitivity(phases, shifts, self.charge, self.q_max)
        points = np.linspace(0, 2 * math.pi, 12, endpoint=False)
        frequencies = np.array(budget.NOISE_FREQUENCIES)
        spectra = np.tile(1e-23 + 1e-17 / frequencies, (12, 1))
        offset = np.array([1e4, 1e6])
        mean, harmonics = budget.node_weights(grid, gamma, points, frequencies, spectra, offset)
        white = spectra[0, -1]
        self.assertAlmostEqual(harmonics / ((gamma_rms ** 2 - gamma_dc ** 2) * white), 1.0, delta=1e-6)
        for value, frequency in zip(mean, offset):
            self.assertAlmostEqual(value / (gamma_dc ** 2 * (1e-23 + 1e-17 / frequency)), 1.0, delta=0.02)

    def test_noise_on_half_the_cycle_halves_the_white_weight(self):
        points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
        grid = np.linspace(0, 2 * math.pi, 2400, endpoint=False)
        gamma = np.ones_like(grid)
        frequencies = np.array(budget.NOISE_FREQUENCIES)
        level = np.where(np.sin(points + 0.1) > 0, 1e-22, 0.0)
        spectra = np.outer(level, np.ones_like(frequencies))
        mean, harmonics = budget.node_weights(grid, gamma, points, frequencies, spectra, np.array([1e6]))
        self.assertAlmostEqual((mean[0] + harmonics) / 0.5e-22, 1.0, delta=0.05)
        self.assertAlmostEqual(mean[0] / 0.25e-22, 1.0, delta=0.1)

    def test_garbled_noise_spectra_fail(self):
        points = np.linspace(0, 2 * math.pi, 12, endpoint=False)
        frequencies = np.array(budget.NOISE_FREQUENCIES)
        grid, gamma = points, np.ones(12)
        with self.assertRaises(budget.NoiseError):
            budget.node_weights(grid, gamma, points, frequencies, np.ones((11, frequencies.size)), [1e6])
        spectra = np.ones((12, frequencies.size))
        spectra[3, 2] = float("nan")
        with self.assertRaises(budget.NoiseError):
            budget.node_weights(grid, gamma, points, frequencies, spectra, [1e6])

    def test_hajimiri_lee_white_noise_level(self):
        level = budget.ring_phase_noise(1e6, 0.5625 * 1e-22, 1e-13)
        self.assertAlmostEqual(float(level), -101.47, delta=0.02)

    def test_flicker_corner_of_a_one_over_f_rise(self):
        offset = budget.offsets()
        for corner in (3e5, 2e3, 60e6, 400e6):
            found = budget.flicker_corner(offset, 1.0 + corner / offset, 1.0)
            self.assertAlmostEqual(found / corner, 1.0, delta=0.01)

    def test_figure_of_merit(self):
        self.assertAlmostEqual(budget.figure_of_merit(-100.0, 1e9, 1e6, 1e-3), 160.0, delta=1e-9)
        self.assertAlmostEqual(budget.figure_of_merit(-100.0, 1e9, 1e6, 10e-3), 150.0, delta=1e-9)


def rings(period, steps, kicks, stop, step=5e-12):
    """Twelve sine phases 30 deg apart whose phase jumps by steps[k] (rad) at kicks[k]."""
    time = np.arange(0.0, stop, step)
    jumps = np.zeros_like(time)
    for moment, size in zip(kicks, steps):
        jumps[time >= moment + budget.KICK_EDGE + budget.KICK_FLAT] += size
    columns = [list(0.6 + 0.4 * np.sin(2 * math.pi * time / period + jumps - math.radians(angle)))
               for angle in budget.ANGLES]
    return list(time), columns


class Kicks(unittest.TestCase):
    def test_phase_steps_are_read_back_with_their_sign_and_phase(self):
        period = 3e-9
        kicks = [3e-9 + index * (budget.KICK_CYCLES + 1 / 12) * period for index in range(12)]
        steps = [0.01 * math.sin(index) for index in range(12)]
        stop = kicks[-1] + 3 * period
        time, reference = rings(period, [0] * 12, kicks, stop)
        time_kicked, kicked = rings(period, steps, kicks, stop)
        phases, shifts, delays = budget.kick_shifts((time, reference, 0.6), (time_kicked, kicked), period, kicks)
        for found, want in zip(shifts, steps):
            self.assertAlmostEqual(found, want, delta=2e-4)
        middle = budget.KICK_EDGE + budget.KICK_FLAT / 2
        for index, found in enumerate(phases):
            want = 2 * math.pi * ((index / 12 + middle / period) % 1.0)
            self.assertAlmostEqual(found, want, delta=0.01)
        self.assertAlmostEqual(delays[1], -steps[0] * period / (2 * math.pi), delta=1e-13)

    def test_planned_kicks_step_once_across_the_cycle(self):
        period = 3e-9
        kicks = budget.kick_times(period)
        self.assertEqual(len(kicks), budget.KICKS)
        self.assertAlmostEqual(kicks[0], budget.SETTLE_NS * 1e-9 + period, delta=1e-15)
        self.assertAlmostEqual(budget.planned_period(kicks), period, delta=1e-15)
        phases = sorted(((kick - kicks[0]) / period) % 1.0 for kick in kicks)
        for index, phase in enumerate(phases):
            self.assertAlmostEqual(phase, index / budget.KICKS, delta=1e-9)
        self.assertAlmostEqual(budget.kick_times(period, 21e-9)[0], 21e-9, delta=1e-15)

    def test_planned_kicks_stand_only_near_the_measured_period(self):
        planned = budget.kick_times(3e-9)
        kicks, kept = budget.choose_kicks(planned, 21e-9, 3e-9 * 1.0015)
        self.assertIs(kept, planned)
        self.assertEqual(kicks, planned)
        for measured in (3e-9 * 1.0043, 3e-9 / 1.0043):
            kicks, kept = budget.choose_kicks(planned, 21e-9, measured)
            self.assertIsNone(kept)
            self.assertAlmostEqual(kicks[0], 21e-9, delta=1e-15)
            self.assertAlmostEqual(budget.planned_period(kicks), measured, delta=1e-15)
        kicks, kept = budget.choose_kicks(None, 21e-9, 3e-9)
        self.assertIsNone(kept)
        self.assertAlmostEqual(kicks[1] - kicks[0], (budget.KICK_CYCLES + 1 / budget.KICKS) * 3e-9, delta=1e-15)

    def test_stopped_ring_fails(self):
        period = 3e-9
        kicks = [3e-9, 9.25e-9]
        time = list(np.arange(0.0, 20e-9, 5e-12))
        flat = [[0.6] * len(time) for _ in budget.ANGLES]
        with self.assertRaises((budget.NoiseError, measure.MeasureError)):
            budget.kick_shifts((time, flat, 0.5), (time, flat), period, kicks)


class Loop(unittest.TestCase):
    def test_second_order_filter_without_the_third_pole(self):
        loop = dict(PLAN, r3=1e-3, c3=1e-21)
        for frequency in (1e4, 1e6, 1e8):
            s = 2j * math.pi * frequency
            c1, c2, r1 = loop["c1"], loop["c2"], loop["r1"]
            want = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
            found = budget.filter_transfer(s, loop)[0]
            self.assertAlmostEqual(abs(found / want), 1.0, delta=1e-4)

    def test_resistor_sources_reach_vctrl_where_their_capacitors_short_or_open(self):
        s = 2j * math.pi * 10e6
        r1_only = dict(PLAN, r1=1e3, c1=1e-9, c2=1e-18, r3=1e-3, c3=1e-21)
        self.assertAlmostEqual(abs(budget.filter_transfer(s, r1_only)[1]), 1.0, delta=0.01)
        s = 2j * math.pi * 1e6
        r3_only = dict(PLAN, c2=1e-6, r3=1e3, c3=1e-12)
        self.assertAlmostEqual(abs(budget.filter_transfer(s, r3_only)[2]), 1.0, delta=0.01)

    def test_in_band_and_out_of_band_limits(self):
        gains = budget.loop_transfer([1e3, 1e9], PLAN)
        self.assertAlmostEqual(gains["reference"][0] / PLAN["divide"] ** 2, 1.0, delta=0.01)
        pump = (2 * math.pi * PLAN["divide"] / PLAN["icp"]) ** 2
        self.assertAlmostEqual(gains["pump"][0] / pump, 1.0, delta=0.01)
        self.assertLess(gains["ring"][0], 1e-4)
        self.assertAlmostEqual(gains["ring"][1], 1.0, delta=0.01)

    def test_plan_crossover_near_two_megahertz(self):
        frequencies = np.logspace(5, 8, 3000)
        crossing = frequencies[np.argmin(np.abs(np.abs(budget.open_loop(frequencies, PLAN)) - 1.0))]
        self.assertGreater(crossing, 1.5e6)
        self.assertLess(crossing, 3.5e6)

    def test_pump_code_from_the_current(self):
        self.assertEqual(budget.pump_code(20 * budget.UNIT_AMPS), 14)
        self.assertEqual(budget.pump_code(37 * budget.UNIT_AMPS), 31)
        self.assertEqual(budget.pump_code(60 * budget.UNIT_AMPS), 31)
        self.assertEqual(budget.pump_code(4 * budget.UNIT_AMPS), 0)

    def test_pump_deck_drives_five_gain_bits_and_the_taps(self):
        deck = budget.pump_deck("", 1.2, 17, 0.6)
        self.assertIn(" g4 preset preset_tap0 preset_tap1 vp ", deck)
        self.assertIn("vg0 g0 0 pwl(0 1.2)", deck)
        self.assertIn("vg4 g4 0 pwl(0 1.2)", deck)
        self.assertIn("vg1 g1 0 pwl(0 0.0)", deck)


class Readings(unittest.TestCase):
    def test_spectrum_reads_the_squared_density(self):
        frequencies, density = budget.read_spectrum(os.path.join(CASES, "noise_good.dat"))
        self.assertEqual(len(frequencies), 13)
        self.assertAlmostEqual(density[-1] / 5.64376492e-12 ** 2, 1.0, delta=1e-6)
        self.assertAlmostEqual(density[0] / density[6], (8.84665336e-10 / 2.84719104e-11) ** 2, delta=1e-3)

    def test_garbled_or_short_spectrum_fails(self):
        for name in ("noise_garbled.dat", "noise_short.dat", "table_empty.dat", "no_such_file.dat"):
            with self.assertRaises((budget.NoiseError, measure.MeasureError)):
                budget.read_spectrum(os.path.join(CASES, name))

    def test_temperature_from_the_corner_header(self):
        self.assertAlmostEqual(budget.temperature_of(f".include {CASES}/header_hot.sp\n"), 398.15, delta=1e-9)
        saved = os.environ.pop("SIGNOFF_TEMP", None)
        try:
            with self.assertRaises(budget.NoiseError):
                budget.temperature_of(f".include {CASES}/noise_good.dat\n")
            os.environ["SIGNOFF_TEMP"] = "-40"
            self.assertAlmostEqual(budget.temperature_of(f".include {CASES}/noise_good.dat\n"), 233.15, delta=1e-9)
        finally:
            os.environ.pop("SIGNOFF_TEMP", None)
            if saved is not None:
                os.environ["SIGNOFF_TEMP"] = saved

    def test_loop_without_its_parameters_fails(self):
        with self.assertRaises(budget.NoiseError):
            budget.estimate("", 1.2, "/nonexistent", {"icp": 1e-4})


if __name__ == "__main__":
    unittest.main()
