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
            "offset_units": 6.0, "tap_low": 0.36, "tap_high": 0.84, "code_max": 31}


class Loop(unittest.TestCase):
    def test_centre_band_of_each_divide_ratio(self):
        fitted = bank()
        _, codes = model.loop_figures(fitted, values(), VDD)
        for divide, (band, *_rest) in codes.items():
            target = divide * 50e6
            best = min(range(64), key=lambda b: abs(fitted.frequency(b, 0.6) - target))
            self.assertEqual(band, best)
        self.assertGreater(codes[20][0], 0)
        self.assertLess(codes[20][0], codes[16][0])

    def test_every_band_in_use_at_both_window_ends(self):
        cases, _ = model.loop_figures(bank(), values(), VDD)
        self.assertEqual(len(cases), 5 * 3 * 2)
        self.assertEqual({case[4] for case in cases}, {0.3, 0.7})

    def test_more_unit_current_raises_every_crossover(self):
        low, _ = model.loop_figures(bank(), values(8.2e-6), VDD)
        high, _ = model.loop_figures(bank(), values(16.4e-6), VDD)
        for slow, fast in zip(low, high):
            self.assertGreater(fast[0], 1.5 * slow[0])

    def test_narrow_window_saturates_the_code(self):
        _, codes = model.loop_figures(bank(span=0.25), values(), VDD)
        self.assertTrue(codes[16][2])
        self.assertEqual(codes[16][1], 0)

    def test_window_that_misses_the_target_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            model.loop_figures(bank(span=0.004), values(), VDD)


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
