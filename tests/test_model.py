import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402

VDD = 1.2


def bank(span=0.10):
    """Output 1.8 GHz at band 0 falling to 0.6 GHz at band 63, tuning `span` of it across 0.36 to 0.84 V."""
    def hertz(band, vctrl):
        return (1.8e9 - band * 1.2e9 / 63) * (1 + span * (vctrl - 0.6) / 0.48)

    volts = [0.36, 0.6, 0.84]
    return model.fit.Bank(list(model.FIT_BANDS), volts, [[hertz(band, v) for v in volts] for band in model.FIT_BANDS])


def values(unit=8.2e-6):
    return {"r1": 12e3, "c1": 39e-12, "c2": 0.32e-12, "r3": 2.2e3, "c3": 0.8e-12, "unit_current": unit,
            "offset_units": 6.0, "tap_low": 0.36, "tap_centre": 0.6, "tap_high": 0.84, "code_max": 31}


def figures(fitted, found, variants=("counted",)):
    def current(code, volts):
        return (code + found["offset_units"]) * found["unit_current"]

    return model.loop_figures(fitted, fitted, found, VDD, current, variants)


class Loop(unittest.TestCase):
    def test_centre_band_of_each_divide_ratio(self):
        fitted = bank()
        _, codes = figures(fitted, values())
        for divide, (band, *_rest) in codes.items():
            target = divide * 50e6
            best = min(range(64), key=lambda b: abs(fitted.frequency(b, 0.6) - target))
            self.assertEqual(band, best)
        self.assertGreater(codes[20][0], 0)
        self.assertLess(codes[20][0], codes[16][0])

    def test_every_band_in_use_at_both_window_ends(self):
        cases, _ = figures(bank(), values())
        self.assertEqual(len(cases), 5 * 3 * 2)
        self.assertEqual({case[4] for case in cases}, {0.3, 0.7})

    def test_more_unit_current_raises_every_crossover(self):
        low, _ = figures(bank(), values(8.2e-6))
        high, _ = figures(bank(), values(16.4e-6))
        for slow, fast in zip(low, high):
            self.assertGreater(fast[0], 1.5 * slow[0])

    def test_narrow_window_saturates_the_code(self):
        _, codes = figures(bank(span=0.25), values())
        self.assertTrue(codes[16][2])
        self.assertEqual(codes[16][1], 0)

    def test_window_that_misses_the_target_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            figures(bank(span=0.004), values())


def spread_values(ratio=0.7, linear=2e-4):
    found = values()
    amps = {(code, volts): ratio * (code + 6.0) * 8.2e-6 for code in (0, 31) for volts in (0.36, 0.6, 0.84)}
    found.update({"charge": model.pump_charge.ChargeFit(amps), "temp_coefficient": linear, "temp_coefficient2": 0.0})
    return found


class Spread(unittest.TestCase):
    def test_charge_ratio_scales_the_crossover(self):
        families, _ = model.spread_cases(bank(), spread_values(), VDD, 25.0)
        for direct, charged in zip(families["dc"], families["charge"]):
            self.assertEqual(direct[2:5], charged[2:5])
            self.assertLess(charged[0], 0.85 * direct[0])
            self.assertGreater(charged[0], 0.6 * direct[0])

    def test_count_error_widens_both_ends(self):
        families, _ = model.spread_cases(bank(), spread_values(), VDD, 25.0)
        low, high, narrow = model.gain_spread.extremes(families["charge"])
        error_low, error_high, error_narrow = model.gain_spread.extremes(families["count_error"])
        self.assertLess(error_low[0], low[0])
        self.assertEqual(error_low[7], "low_gain")
        self.assertGreater(error_high[0], high[0])
        self.assertEqual(error_high[7], "high_gain")
        self.assertLessEqual(error_narrow[1], narrow[1])

    def test_hot_end_after_cold_calibration_has_less_gain(self):
        # The window spans less in slower bands, as a bank that adds capacitance does. The bank runs
        # 3.3 % slower at -40 C and 5 % faster at 125 C, so each end runs in a band of its own.
        def hertz(band, vctrl):
            return (1.8e9 - band * 1.2e9 / 63) * (1 + 0.12 * (1 - band / 80) * (vctrl - 0.6) / 0.48)

        volts = [0.36, 0.6, 0.84]
        shrinking = model.fit.Bank(list(model.FIT_BANDS), volts,
                                   [[hertz(band, v) for v in volts] for band in model.FIT_BANDS])
        families, _ = model.spread_cases(shrinking, spread_values(linear=5e-4), VDD, 25.0)

        def counted(name):
            return [case for case in families[name] if case[7] == "counted"]

        here = model.gain_spread.extremes(counted("charge"))
        hot = model.gain_spread.extremes(counted("at_125c"))
        cold = model.gain_spread.extremes(counted("at_m40c"))
        self.assertLess(hot[0][0], 0.97 * here[0][0])
        self.assertGreater(cold[1][0], 1.03 * here[1][0])
        self.assertGreater(max(case[3] for case in counted("at_125c")), max(case[3] for case in counted("charge")))
        # the hot end runs in slower bands, so the drift tracker has raised the code
        self.assertGreater(max(case[5] for case in counted("at_125c")), max(case[5] for case in counted("charge")))

    def test_rows_skip_the_dc_family_in_either_order(self):
        families, _ = model.spread_cases(bank(), spread_values(), VDD, 25.0)
        worst = min(case[0] for name, cases in families.items() if name != "dc" for case in cases)
        for order in (list(families), list(families)[::-1]):
            lines = model.spread_lines({name: families[name] for name in order})
            rows = [line for line in lines if line.startswith("bandwidth_mhz")]
            self.assertEqual(rows[0], f"bandwidth_mhz = {worst / 1e6:.4f}")
            self.assertIn("crossover_low_dc_mhz", " ".join(lines))

    def test_missing_charge_fit_fails(self):
        found = spread_values()
        del found["charge"]
        with self.assertRaises(KeyError):
            model.spread_cases(bank(), found, VDD, 25.0)


def pair_log(amps, offset=2e-15):
    """A pulse-pair log whose pairs deliver amps times their net width above a fixed offset."""
    lines = []
    for width in model.pump_charge.pair_widths(model.CHARGE_PAIRS_NS):
        name = model.pump_charge.pair_name(width)
        charge = offset + amps * width * 1e-9
        lines += [f"{name}_sum_begin = 0.1", f"{name}_sum_end = {0.1 + charge / 1e-12:.9e}",
                  f"{name}_begin = 0.6", f"{name}_end = 0.6"]
    return "\n".join(lines) + "\n"


class Charge(unittest.TestCase):
    def found(self):
        direct = {(code, share): amps for share in model.CHARGE_SHARES for code, amps in ((0, 50e-6), (31, 300e-6))}
        return {"code_max": 31, "vp_cap": 100e-15, "direct": direct}

    def test_known_ratio_and_fit(self):
        logs = [pair_log(amps) for amps in (40e-6,) * 3 + (250e-6,) * 3]
        fitted, ratios = model.charge_read(logs, self.found(), VDD)
        self.assertAlmostEqual(ratios[(0, 0.3)], 0.8, places=6)
        self.assertAlmostEqual(ratios[(31, 0.7)], 250 / 300, places=6)
        self.assertAlmostEqual(fitted.current(10, 0.6), 40e-6 + 10 * 210e-6 / 31, delta=1e-12)

    def test_missing_log_or_figure_fails(self):
        logs = [pair_log(40e-6)] * 3 + [pair_log(250e-6)] * 3
        with self.assertRaises(model.measure.MeasureError):
            model.charge_read(logs[:5], self.found(), VDD)
        garbled = logs[:5] + [logs[5].replace("q_dn200ps_sum_end", "q_dn200ps_sum_nd")]
        with self.assertRaises(model.measure.MeasureError):
            model.charge_read(garbled, self.found(), VDD)


class Fixtures(unittest.TestCase):
    def test_pump_state_sets_the_code_bits(self):
        ports = ["up", "upb", "dn", "dnb", "g0", "g1", "g2", "g3", "g4", "preset", "preset_tap0", "preset_tap1"]
        state = model.pump_state(ports, 1, 0, 19, tap=2)
        self.assertEqual([state[f"g{bit}"] for bit in range(5)], [1, 1, 0, 0, 1])
        self.assertEqual((state["up"], state["upb"], state["dn"], state["dnb"]), (1, 0, 0, 1))
        self.assertEqual((state["preset_tap0"], state["preset_tap1"]), (0, 1))

    def test_control_load_reads_the_upward_steps(self):
        bands = 2
        segments = model.LEAD_SEGMENTS + bands * len(model.FIT_SHARES)
        begin = model.oscillator.starts(segments)
        time = [index * 0.1e-9 for index in range(int(model.oscillator.stop_ns(segments) * 10) + 1)]
        current = [0.0] * len(time)
        for index, amps in enumerate((-0.06e-3, -0.03e-3)):
            for step in (1, 2):
                start = begin[model.LEAD_SEGMENTS + index * 3 + step] * 1e-9
                for point, moment in enumerate(time):
                    if start + 1.05e-9 <= moment < start + 3.05e-9:
                        current[point] = amps
        # 0.12 and 0.06 pC a step, two steps across 0.48 V
        loads = model.control_load(time, current, segments, bands, VDD)
        self.assertEqual(len(loads), bands)
        self.assertAlmostEqual(loads[0] * 1e12, 0.5, delta=0.01)
        self.assertAlmostEqual(loads[1] * 1e12, 0.25, delta=0.01)

    def test_grid_chunks_cover_the_fit_bands_in_order(self):
        self.assertEqual(tuple(band for chunk in model.GRID_CHUNKS for band in chunk), model.FIT_BANDS)
        bands, shares = model.grid_steps((42, 63))
        self.assertEqual(bands[:model.LEAD_SEGMENTS], [42] * model.LEAD_SEGMENTS)
        self.assertEqual(bands[model.LEAD_SEGMENTS:], [42, 42, 42, 63, 63, 63])
        self.assertEqual(shares[model.LEAD_SEGMENTS:], list(model.FIT_SHARES) * 2)

    def test_comparator_deck_without_the_ramp_has_no_transient(self):
        with mock.patch.object(model, "bias_line", return_value="xbias vbn vbn_ring vbp vvar_low vvar_high vdd 0 bias"):
            self.assertIn("tran ", model.comparator_deck("", VDD))
            deck = model.comparator_deck("", VDD, ramp=False)
        self.assertNotIn("tran ", deck)
        self.assertIn("echo vctrl_cap", deck)


class TrackedCode(unittest.TestCase):
    def test_code_follows_the_capacitance(self):
        # 16 units at band 10 with a base of 40 steps, five bands slower: 16 * 55 / 50 = 17.6 units
        self.assertEqual(model.tracked_code(10, 10, 5, 40.0, 31), 12)
        # five bands faster: 16 * 45 / 50 = 14.4 units
        self.assertEqual(model.tracked_code(10, 10, -5, 40.0, 31), 8)

    def test_code_saturates(self):
        self.assertEqual(model.tracked_code(30, 0, 40, 40.0, 31), 31)
        self.assertEqual(model.tracked_code(0, 30, -30, 40.0, 31), 0)

    def test_base_must_be_positive(self):
        with self.assertRaises(model.measure.MeasureError):
            model.tracked_code(10, 10, 5, 0.0, 31)


class CaseLines(unittest.TestCase):
    DRIFT = {"drift_slips": 0, "drift_lost": 0, "drift_recover_us": 0.059, "drift_band_steps": 1}

    def runs(self):
        return [("lock", {"divide": 16, "start_phase": 0}, "a.log"),
                ("band_edge", {"divide": 20, "start_phase": 3}, "b.log"),
                ("band_edge", {"divide": 16, "start_phase": 5}, "c.log")]

    def figures(self, lines):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("note")}

    def test_slowest_lock_in_both_orders(self):
        results = [{"lock_us": 17.2}, {"edge_found": 1, "lock_us": 18.5}, {"edge_found": 1, "lock_us": 16.9}]
        lines = model.case_lines(self.runs(), results, self.DRIFT)
        self.assertEqual(self.figures(lines)["lock_us"], 18.5)
        self.assertIn("note: slowest lock in case band_edge at N = 20, counter phase 3", lines)
        results = [{"lock_us": 18.5}, {"edge_found": 1, "lock_us": 17.2}, {"edge_found": 1, "lock_us": 16.9}]
        lines = model.case_lines(self.runs(), results, self.DRIFT)
        self.assertEqual(self.figures(lines)["lock_us"], 18.5)
        self.assertIn("note: slowest lock in case lock at N = 16, counter phase 0", lines)

    def test_band_edge_without_an_edge_is_counted_apart(self):
        results = [{"lock_us": 17.2}, {"edge_found": 0}, {"edge_found": 1, "lock_us": 16.9}]
        lines = model.case_lines(self.runs(), results, self.DRIFT)
        figures = self.figures(lines)
        self.assertEqual(figures["band_edge_without_edge"], 1)
        self.assertEqual(figures["lock_us"], 17.2)
        self.assertTrue(any(line.startswith("note: band_edge at N = 20: no temperature") for line in lines))
        self.assertEqual(figures["drift_band_steps"], 1)
        self.assertEqual(figures["drift_recover_us"], 0.059)

    def test_missing_figures_fail(self):
        with self.assertRaises(model.spice.SpiceError):
            model.case_lines(self.runs(), [{"lock_us": 17.2}, {"lock_us": 18.0}, {"edge_found": 0}], self.DRIFT)
        with self.assertRaises(model.spice.SpiceError):
            model.case_lines(self.runs(), [{}, {"edge_found": 0}, {"edge_found": 0}], self.DRIFT)
        with self.assertRaises(model.spice.SpiceError):
            model.case_lines(self.runs(), [{"lock_us": 17.2}, {"edge_found": 0}, {"edge_found": 0}],
                             {"drift_slips": 0, "drift_lost": 0, "drift_recover_us": 0.1})
        with self.assertRaises(model.spice.SpiceError):
            model.case_lines(self.runs()[1:], [{"edge_found": 0}, {"edge_found": 0}], self.DRIFT)


if __name__ == "__main__":
    unittest.main()
