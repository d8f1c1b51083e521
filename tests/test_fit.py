import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "lib"))
import fit  # noqa: E402
import measure  # noqa: E402

CODES = [0, 21, 42, 63]
VOLTS = [0.36, 0.6, 0.84]


def period(band, vctrl):
    # output period falls with vctrl and rises with the bank code
    return 0.55e-9 + 0.3e-9 * (vctrl - 0.6) ** 2 - 0.2e-9 * vctrl + band * (12e-12 - 2e-12 * vctrl)


def grid():
    return [[1 / period(band, vctrl) for vctrl in VOLTS] for band in CODES]


class Bank(unittest.TestCase):
    def test_frequency_between_the_measured_points(self):
        bank = fit.Bank(CODES, VOLTS, grid())
        for band, vctrl in ((10, 0.45), (63, 0.7), (0, 0.36)):
            self.assertAlmostEqual(bank.frequency(band, vctrl) * period(band, vctrl), 1.0, places=9)
        self.assertLess(bank.residual, 1e-12)

    def test_gain_is_the_slope_with_its_sign(self):
        bank = fit.Bank(CODES, VOLTS, grid())
        for band, vctrl in ((23, 0.36), (23, 0.84), (40, 0.5)):
            step = 1e-6
            want = (1 / period(band, vctrl + step) - 1 / period(band, vctrl - step)) / (2 * step)
            self.assertGreater(want, 0)
            self.assertAlmostEqual(bank.gain(band, vctrl) / want, 1.0, places=5)

    def test_outside_the_window_continues_along_the_end_slope(self):
        bank = fit.Bank(CODES, VOLTS, grid())
        below = bank.frequency(5, 0.26)
        self.assertLess(below, bank.frequency(5, 0.36))
        slope = (bank.frequency(5, 0.2601) - bank.frequency(5, 0.2599)) / 0.0002
        self.assertAlmostEqual(bank.gain(5, 0.26) / slope, 1.0, places=4)

    def test_bent_bank_shows_in_the_residual(self):
        bent = grid()
        bent[1] = [value * 1.01 for value in bent[1]]
        self.assertGreater(fit.Bank(CODES, VOLTS, bent).residual, 0.003)

    def test_base_capacitance_is_offset_over_slope(self):
        bank = fit.Bank(CODES, VOLTS, grid())
        # at 0.6 V the period is 0.43 ns plus 10.8 ps a code, and at 0.36 V 0.49528 ns plus 11.28 ps
        self.assertAlmostEqual(bank.base_capacitance(0.6), 0.43e-9 / 10.8e-12, places=6)
        self.assertAlmostEqual(bank.base_capacitance(0.36), 0.49528e-9 / 11.28e-12, places=6)
        falling = [[1 / (1e-9 - band * 1e-12) for _ in VOLTS] for band in CODES]
        with self.assertRaises(measure.MeasureError):
            fit.Bank(CODES, VOLTS, falling).base_capacitance(0.6)

    def test_garbled_inputs_fail(self):
        good = grid()
        cases = [
            (CODES[:1], VOLTS, good[:1]),
            (CODES, [0.6, 0.36, 0.84], good),
            (CODES, VOLTS, good[:3]),
            (CODES, VOLTS, [row[:2] for row in good]),
            (CODES, VOLTS, [[0.0] + row[1:] for row in good]),
            (CODES, VOLTS, [[math.nan] + row[1:] for row in good]),
        ]
        for codes, volts, frequencies in cases:
            with self.subTest(codes=codes, volts=volts), self.assertRaises(measure.MeasureError):
                fit.Bank(codes, volts, frequencies)


class Table(unittest.TestCase):
    def test_written_table_reads_back(self):
        bank = fit.Bank(CODES, VOLTS, grid())
        volts, rows = fit.read_table(fit.table_text(bank, [0.24, 0.6, 0.96], scale=1.05))
        self.assertEqual(volts, [0.24, 0.6, 0.96])
        self.assertEqual(len(rows), 64)
        self.assertAlmostEqual(rows[30][1] * 1.05 * period(30, 0.6), 1.0, places=5)
        self.assertGreater(rows[0][1], rows[63][1])
        self.assertGreater(rows[0][2], rows[0][1])

    def test_garbled_tables_fail(self):
        for name in ("osc_table_short.txt", "osc_table_garbled.txt", "table_empty.dat"):
            with open(os.path.join(HERE, "cases", name)) as handle:
                text = handle.read()
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                fit.read_table(text)


class Temperature(unittest.TestCase):
    def test_coefficients_in_any_order(self):
        linear, quadratic = -8e-4, 2e-6

        def reading(celsius):
            return celsius, 1e9 * fit.temperature_scale(linear, quadratic, celsius)

        for order in ((-40, 25, 125), (125, -40, 25), (25, 125, -40)):
            found = fit.temperature_coefficients([reading(celsius) for celsius in order])
            self.assertAlmostEqual(found[0] / linear, 1.0, places=9)
            self.assertAlmostEqual(found[1] / quadratic, 1.0, places=9)

    def test_missing_or_repeated_temperature_fails(self):
        for readings in ([(-40, 1e9), (125, 0.9e9)], [(-40, 1e9), (-40, 1e9), (125, 0.9e9)],
                         [(-40, 1e9), (0, 1e9), (125, 0.9e9)], [(-40, 1e9), (25, 0.0), (125, 0.9e9)]):
            with self.subTest(readings=readings), self.assertRaises(measure.MeasureError):
                fit.temperature_coefficients(readings)


class Filter(unittest.TestCase):
    values = {"r1": 12e3, "c1": 39e-12, "c2": 0.32e-12, "r3": 2.2e3, "c3": 0.8e-12}

    def test_values_from_two_points(self):
        low = fit.filter_response(self.values, 2 * math.pi * 100)
        middle = fit.filter_response(self.values, 2 * math.pi * 1e6)
        found = fit.filter_values(low, middle)
        for name, want in self.values.items():
            self.assertAlmostEqual(found[name] / want, 1.0, delta=1e-5, msg=name)

    def test_doubled_resistor_reads_double(self):
        doubled = dict(self.values, r1=24e3)
        found = fit.filter_values(fit.filter_response(doubled, 2 * math.pi * 100),
                                  fit.filter_response(doubled, 2 * math.pi * 1e6))
        self.assertAlmostEqual(found["r1"] / 24e3, 1.0, delta=1e-5)

    def test_no_resistor_fails(self):
        low = fit.filter_response(self.values, 2 * math.pi * 100)
        middle = dict(fit.filter_response(self.values, 2 * math.pi * 1e6))
        middle["open"] = complex(0.0, middle["open"].imag)
        with self.assertRaises(measure.MeasureError):
            fit.filter_values(low, middle)

    def test_missing_ac_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            fit.complex_pairs({"open_re_0": 1.0}, "open", 1)


class Pump(unittest.TestCase):
    def test_unit_and_offset(self):
        unit, offset = fit.pump_units({0: 10 * 13.3e-6, 15: 25 * 13.3e-6})
        self.assertAlmostEqual(unit / 13.3e-6, 1.0, places=9)
        self.assertAlmostEqual(offset, 10.0, places=9)

    def test_falling_or_single_code_fails(self):
        for currents in ({0: 2e-4, 15: 1e-4}, {5: 1e-4}):
            with self.subTest(currents=currents), self.assertRaises(measure.MeasureError):
                fit.pump_units(currents)


class Pulses(unittest.TestCase):
    def test_width_and_threshold(self):
        time = [index * 1e-11 for index in range(2001)]
        pulse = [1.2 if 5e-9 <= moment < 5.4e-9 or 15e-9 <= moment < 15.6e-9 else 0.0 for moment in time]
        self.assertAlmostEqual(fit.pulse_width(time, pulse, 0.6, 1e-9) * 1e12, 400, delta=15)
        self.assertAlmostEqual(fit.pulse_width(time, pulse, 0.6, 10e-9) * 1e12, 600, delta=15)
        ramp = [0.1 + 40e6 * moment for moment in time]
        flag = [1.2 if value > 0.7 else 0.0 for value in ramp]
        self.assertAlmostEqual(fit.threshold(time, ramp, flag, 0.6, rising=True), 0.7, delta=0.001)

    def test_no_pulse_fails(self):
        time = [index * 1e-11 for index in range(100)]
        with self.assertRaises(measure.MeasureError):
            fit.pulse_width(time, [0.0] * 100, 0.6, 0.0)
        with self.assertRaises(measure.MeasureError):
            fit.threshold(time, time, [0.0] * 100, 0.6, rising=True)


if __name__ == "__main__":
    unittest.main()


class LocalGains(unittest.TestCase):
    def test_parabola_slopes_at_each_point(self):
        # f = 1e9 + 2e8 v + 1e8 v^2 has slope 2e8 + 2e8 v
        volts = [0.36, 0.6, 0.84]
        gains = fit.local_gains(volts, [1e9 + 2e8 * v + 1e8 * v * v for v in volts])
        for value, gain in zip(volts, gains):
            self.assertAlmostEqual(gain / (2e8 + 2e8 * value), 1.0, places=9)

    def test_table_departure_at_either_end(self):
        volts = [0.36, 0.6, 0.84]
        table = [0.90e9, 0.92e9, 0.94e9]
        for settled, worst in (([0.90e9, 0.92e9, 0.944e9], 2), ([0.896e9, 0.92e9, 0.94e9], 0)):
            ours, theirs, errors = fit.gain_errors(volts, table, settled)
            self.assertEqual(max(range(3), key=lambda index: abs(errors[index])), worst)
            self.assertLess(errors[worst], -10)
            self.assertAlmostEqual(ours[1], 0.04e9 / 0.48, delta=1)

    def test_garbled_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            fit.local_gains([0.36, 0.6], [0.9e9, 0.92e9])
        with self.assertRaises(measure.MeasureError):
            fit.local_gains([0.36, 0.6, 0.6], [0.9e9, 0.92e9, 0.93e9])
        with self.assertRaises(measure.MeasureError):
            fit.local_gains([0.36, 0.6, 0.84], [0.9e9, float("nan"), 0.93e9])
        with self.assertRaises(measure.MeasureError):
            fit.gain_errors([0.36, 0.6, 0.84], [0.9e9, 0.92e9, 0.94e9], [0.94e9, 0.92e9, 0.90e9])


class FivePointBank(unittest.TestCase):
    VOLTS = [0.36, 0.48, 0.6, 0.72, 0.84]

    def test_quadratic_period_is_exact_at_every_voltage(self):
        def period(band, vctrl):
            return (0.6e-9 + band * 1e-11) * (1 - 0.08 * vctrl - 0.03 * vctrl * vctrl)

        bank = fit.Bank(CODES, self.VOLTS, [[1 / period(band, v) for v in self.VOLTS] for band in CODES])
        for vctrl in self.VOLTS + [0.42, 0.66]:
            expected = (0.6e-9 + 20 * 1e-11) * (0.08 + 0.06 * vctrl) / period(20, vctrl) ** 2
            self.assertAlmostEqual(bank.gain(20, vctrl) / expected, 1.0, places=9)

    def test_dip_inside_the_window_leaves_the_end_gains_to_their_neighbours(self):
        # 113, 93, 114 and 113 MHz/V across the four steps, as the settled runs read at fast
        steps = [113e6, 93e6, 114e6, 113e6]
        row = [0.874e9]
        for gain in steps:
            row.append(row[-1] + gain * 0.12)
        bank = fit.Bank([0, 63], self.VOLTS, [row, [value * 0.5 for value in row]])
        top = fit.lagrange_slope(self.VOLTS[2:], row[2:], self.VOLTS[-1])
        bottom = fit.lagrange_slope(self.VOLTS[:3], row[:3], self.VOLTS[0])
        # the bank's parabolas run through the periods, so they differ from these by under 0.6 %
        self.assertAlmostEqual(bank.gain(0, 0.84) / top, 1.0, delta=6e-3)
        self.assertAlmostEqual(bank.gain(0, 0.36) / bottom, 1.0, delta=6e-3)
        self.assertAlmostEqual(bank.gain(0, 0.6) / ((93e6 + 114e6) / 2), 1.0, delta=6e-3)
        self.assertGreater(bank.gain(0, 0.84), 105e6)
        for vctrl, value in zip(self.VOLTS, row):
            self.assertAlmostEqual(bank.frequency(0, vctrl) / value, 1.0, places=9)
