import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402

VDD = 1.2


def bank(span=0.11):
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

    def test_every_band_in_use_at_every_fit_voltage(self):
        cases, _ = figures(bank(), values())
        self.assertEqual(len(cases), 5 * 3 * 5)
        self.assertEqual({case[4] for case in cases}, {0.3, 0.4, 0.5, 0.6, 0.7})

    def test_gain_dip_inside_the_window_sets_the_lowest_crossover(self):
        # the window's gain is lowest at 0.5 vdd, its ends alike
        def hertz(band, vctrl):
            return (1.8e9 - band * 1.2e9 / 63) * (1 + 0.10 * (vctrl - 0.6) / 0.48 + 0.05 * ((vctrl - 0.6) / 0.24) ** 3)

        volts = [0.36, 0.48, 0.6, 0.72, 0.84]
        dipped = model.fit.Bank(list(model.FIT_BANDS), volts, [[hertz(band, v) for v in volts] for band in model.FIT_BANDS])
        cases, _ = figures(dipped, values())
        lowest = min(cases, key=lambda case: case[0])
        self.assertEqual(lowest[4], 0.5)
        ends = [case[0] for case in cases if case[4] in (0.3, 0.7) and case[2:4] == lowest[2:4]]
        self.assertLess(lowest[0], 0.9 * min(ends))

    def test_more_unit_current_raises_every_crossover(self):
        low, _ = figures(bank(), values(8.2e-6))
        high, _ = figures(bank(), values(16.4e-6))
        for slow, fast in zip(low, high):
            self.assertGreater(fast[0], 1.5 * slow[0])

    def test_narrow_window_saturates_the_code(self):
        _, codes = figures(bank(span=0.30), values())
        self.assertTrue(codes[16][2])
        self.assertEqual(codes[16][1], 0)

    def test_window_that_misses_the_target_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            figures(bank(span=0.004), values())


def charge_fit(ratio):
    amps = {(code, volts): ratio * (code + 6.0) * 8.2e-6 for code in (0, 31) for volts in (0.36, 0.6, 0.84)}
    return model.pump_charge.ChargeFit(amps)


def spread_values(ratio=0.7, linear=2e-4, cold=None, hot=None):
    found = values()
    found.update({"charge": charge_fit(ratio), "temp_coefficient": linear, "temp_coefficient2": 0.0})
    found["charge_ends"] = {-40: charge_fit(cold or ratio), 125: charge_fit(hot or ratio)}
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
            return (1.8e9 - band * 1.2e9 / 63) * (1 + 0.14 * (1 - band / 80) * (vctrl - 0.6) / 0.48)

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

    def test_each_end_takes_its_own_charge_fit(self):
        same = model.spread_cases(bank(), spread_values(), VDD, 25.0)[0]
        own = model.spread_cases(bank(), spread_values(cold=0.77, hot=0.63), VDD, 25.0)[0]
        for name, scale in (("at_m40c", 1.1), ("at_125c", 0.9)):
            for before, after in zip(same[name], own[name]):
                self.assertEqual(before[2:], after[2:])
                self.assertAlmostEqual(after[0] / before[0], scale, delta=0.04 * scale)
        for before, after in zip(same["charge"], own["charge"]):
            self.assertEqual(before, after)

    def test_target_family_follows_the_constant_ratio(self):
        families, _ = model.spread_cases(bank(), spread_values(ratio=model.loop_gain.CHARGE_RATIO), VDD, 25.0)
        for intended, charged in zip(families["target"], families["charge"]):
            self.assertAlmostEqual(intended[0], charged[0], delta=1e-6 * charged[0])
        lines = dict(line.split(" = ") for line in model.centring_lines(families, spread_values(), VDD))
        self.assertAlmostEqual(float(lines["crossover_from_target_mean_pct"]), 0.0, delta=0.01)
        self.assertAlmostEqual(float(lines["charge_ratio_in_use_mean"]), 0.7, delta=1e-4)

    def test_low_charge_ratio_reads_under_the_target(self):
        found = spread_values(ratio=0.5)
        families, _ = model.spread_cases(bank(), found, VDD, 25.0)
        lines = dict(line.split(" = ") for line in model.centring_lines(families, found, VDD))
        self.assertLess(float(lines["crossover_from_target_max_pct"]), -20)
        self.assertGreater(float(lines["crossover_from_target_min_pct"]), -40)
        self.assertAlmostEqual(float(lines["charge_ratio_in_use_min"]), 0.5, delta=1e-4)

    def test_rows_skip_the_dc_family_in_either_order(self):
        families, _ = model.spread_cases(bank(), spread_values(), VDD, 25.0)
        worst = min(case[0] for name, cases in families.items() if name not in model.UNJUDGED for case in cases)
        for order in (list(families), list(families)[::-1]):
            lines = model.spread_lines({name: families[name] for name in order})
            rows = [line for line in lines if line.startswith("bandwidth_mhz")]
            self.assertEqual(rows[0], f"bandwidth_mhz = {worst / 1e6:.4f}")
            self.assertIn("crossover_low_dc_mhz", " ".join(lines))

    def test_rows_skip_the_target_family(self):
        families, _ = model.spread_cases(bank(), spread_values(ratio=0.5), VDD, 25.0)
        judged = [case[0] for name, cases in families.items() if name not in ("dc", "target") for case in cases]
        rows = [line for line in model.spread_lines(families) if line.startswith("bandwidth_mhz")]
        self.assertEqual(rows[1], f"bandwidth_mhz = {max(judged) / 1e6:.4f}")
        self.assertGreater(max(case[0] for case in families["target"]), max(judged))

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

    def test_control_charge_reads_the_window_after_the_step(self):
        time = [index * 0.1e-9 for index in range(1001)]
        # 0.12 pC inside the window and a larger charge after it, which is left out
        current = [-0.06e-3 if 41.05e-9 <= moment < 43.05e-9 else -1e-3 if 47.05e-9 <= moment < 49.05e-9 else 0.0
                   for moment in time]
        self.assertAlmostEqual(model.control_charge(time, current, 40.0) * 1e12, 0.12, delta=0.002)
        with self.assertRaises(model.measure.MeasureError):
            model.control_charge(time, current, 98.0)

    def test_each_grid_deck_holds_its_control_voltage(self):
        with mock.patch.object(model.oscillator, "deck", side_effect=lambda *args, **kw: args) as deck, \
                mock.patch.object(model, "slow_bank_edges", side_effect=lambda text, *args: text):
            model.grid_deck("", VDD, 0.4)
        _, _, bands, controls = deck.call_args[0]
        self.assertEqual(bands, list(model.FIT_BANDS))
        self.assertEqual(set(controls), {0.4 * VDD})
        self.assertEqual(len({model.grid_name(share) for share in model.FIT_SHARES}), len(model.FIT_SHARES))

    def test_grid_bank_edges_are_slowed(self):
        deck = model.oscillator.deck("", VDD, list(model.FIT_BANDS), [0.6] * 4, loads=["x"])
        slowed = model.slow_bank_edges(deck, list(model.FIT_BANDS), VDD).split("\n")
        sources = {line.split()[0]: line for line in slowed if line.startswith("vb")}
        self.assertEqual(len(sources), 6)
        # bit 0 is high in bands 21 and 63, bit 1 in bands 42 and 63
        self.assertEqual(sources["vb0"], "vb0 b0 0 pwl(0 0.0 20.000n 0.0 20.500n 1.2 34.000n 1.2 34.500n 0.0 "
                                         "48.000n 0.0 48.500n 1.2)")
        self.assertEqual(sources["vb1"], "vb1 b1 0 pwl(0 0.0 34.000n 0.0 34.500n 1.2)")
        self.assertEqual([line for line in slowed if not line.startswith("vb")],
                         [line for line in deck.split("\n") if not line.startswith("vb")])
        with self.assertRaises(model.spice.SpiceError):
            model.slow_bank_edges(deck.replace("vb3 b3", "vbx b3"), list(model.FIT_BANDS), VDD)

    def test_settled_decks_hold_then_step_up(self):
        with mock.patch.object(model.oscillator, "deck", side_effect=lambda *args, **kw: args) as deck:
            for index in range(len(model.SETTLED_SHARES)):
                model.settled_deck("", VDD, 17, index)
        calls = [call[0] for call in deck.call_args_list]
        hold = model.settled_segments()
        self.assertEqual(model.oscillator.stop_ns(hold, model.SETTLED_SEGMENT_NS), model.SETTLED_NS)
        for index, (_, _, bands, controls, segment) in enumerate(calls):
            self.assertEqual(set(bands), {17})
            self.assertEqual(controls[:hold], [model.SETTLED_SHARES[index] * VDD] * hold)
            self.assertEqual(segment, model.SETTLED_SEGMENT_NS)
        self.assertEqual([len(call[3]) for call in calls], [hold + 1, hold + 1, hold])
        self.assertEqual([calls[0][3][-1], calls[1][3][-1]], [0.5 * VDD, 0.7 * VDD])

    def test_other_temperature_goes_into_the_control_block(self):
        deck = model.at_temperature("title\n.control\ntran 1p 1n\n.endc\n.end\n", -40)
        self.assertIn(".control\noption temp=-40\ntran", deck)
        self.assertEqual(model.charge_name(31, 0.7, -40), "charge_c31_v70_m40c")
        self.assertEqual(model.charge_name(0, 0.3), "charge_c0_v30")
        with self.assertRaises(model.spice.SpiceError):
            model.at_temperature("title\ntran 1p 1n\n.end\n", 125)

    def test_comparator_deck_without_the_ramp_has_no_transient(self):
        with mock.patch.object(model, "bias_line", return_value="xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias"):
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


class OscillatorLoads(unittest.TestCase):
    NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_load_cells.spice")
    LOADS = ["xbuf0 ph0 clk0 vdd 0 output_buffer", "cl0 clk0 0 200f",
             "xdivd90 ph90 0 0 dd90 dm90 vdd 0 div23_tspc", "xdiv ph0 0 0 fb fb_mod vdd 0 div23_tspc",
             "xpre ph90 vdd 0 prescaler_gates"]

    def loads(self, found=None):
        with mock.patch.object(model.oscillator, "input_loads", return_value=found or self.LOADS):
            return model.oscillator_loads(self.NETLIST)

    def test_divider_cells_become_their_clocked_gates(self):
        loads = self.loads()
        self.assertIn("xdivd90 ph90 vdd 0 div23_tspc_gates", loads)
        self.assertIn("xdiv ph0 vdd 0 div23_tspc_gates", loads)
        self.assertFalse([line for line in loads if line.endswith(" div23_tspc")])
        for line in self.LOADS[:2] + self.LOADS[4:]:
            self.assertIn(line, loads)
        body = loads[loads.index(".subckt div23_tspc_gates fin vdd vss"):]
        # 1 and 2 um of pmos and 0.5 and 1 um of nmos clocked by fin, not 3 and 2.5 um
        self.assertIn("w=3u", body[1])
        self.assertIn("w=1.5u", body[2])
        self.assertEqual(sum(line.startswith(".subckt") for line in loads), 1)

    def test_loads_without_divider_cells_stay_as_they_are(self):
        loads = self.loads(self.LOADS[:2])
        self.assertEqual(loads, self.LOADS[:2])

    def test_garbled_divider_line_or_missing_cell_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            self.loads(["xdiv ph0 0 0 fb vdd 0 div23_tspc"])
        missing = os.path.join(os.path.dirname(self.NETLIST), "johnson_cells.spice")
        with mock.patch.object(model.oscillator, "input_loads", return_value=self.LOADS), \
                self.assertRaises((model.measure.MeasureError, model.spice.SpiceError)):
            model.oscillator_loads(missing)


PUMP_PORTS = ["up", "upb", "dn", "dnb", "g0", "g1", "g2", "g3", "g4", "preset", "preset_tap0", "preset_tap1",
              "vp", "vbn", "vbp", "vdd", "vss"]


def pump_logs(unit=10e-6, offset=6.0):
    """Logs of the three pump decks for a pump of unit amperes a code above offset units, 2 % stronger up than down."""
    currents, taps = [], []
    for suffix in ("", "_30", "_70"):
        for code, label in ((0, "0"), (31, "max")):
            amps = (code + offset) * unit
            currents += [f"pump_up{label}{suffix} = {1.01 * amps:.6e}", f"pump_dn{label}{suffix} = {-0.99 * amps:.6e}"]
    taps = ["tap0 = 0.36", "tap1 = 0.6", "tap2 = 0.84"]
    return {"pump": "\n".join(currents), "pump_taps": "\n".join(taps), "pump_load": "vp_cap = 1.03e-13"}


class PumpDecks(unittest.TestCase):
    def decks(self):
        with mock.patch.object(model, "bias_line", return_value="xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias"):
            return model.pump_decks("", VDD, PUMP_PORTS)

    def test_each_deck_holds_only_the_pumps_it_reads(self):
        decks, code_max = self.decks()
        self.assertEqual(code_max, 31)
        self.assertEqual(sorted(decks), ["pump", "pump_load", "pump_taps"])
        pumps = {name: deck.count(" charge_pump\n") for name, deck in decks.items()}
        self.assertEqual(pumps, {"pump": 4, "pump_taps": 1, "pump_load": 1})
        for deck in decks.values():
            self.assertIn("xbias ", deck)
            self.assertIn(".option rshunt=1e12", deck)
        self.assertEqual(decks["pump"].count("\nop\n"), 3)
        self.assertEqual(decks["pump_taps"].count("\nop\n"), 3)
        self.assertIn("ac lin 1", decks["pump_load"])
        self.assertNotIn("\nop\n", decks["pump_load"])

    def test_joined_logs_give_the_known_pump(self):
        logs = pump_logs()
        found = model.pump_read("\n".join(logs.values()), 31)
        self.assertAlmostEqual(found["unit_current"], 10e-6, delta=1e-12)
        self.assertAlmostEqual(found["offset_units"], 6.0, places=6)
        self.assertAlmostEqual(found["mismatch_pct"], 2.0, places=6)
        self.assertEqual((found["tap_low"], found["tap_centre"], found["tap_high"]), (0.36, 0.6, 0.84))
        self.assertAlmostEqual(found["vp_cap"], 1.03e-13, delta=1e-18)
        self.assertAlmostEqual(found["direct"][(31, 0.3)], 37 * 10e-6, delta=1e-12)

    def test_missing_deck_or_figure_fails(self):
        logs = pump_logs()
        for name in logs:
            with self.subTest(missing=name), self.assertRaises(model.measure.MeasureError):
                model.pump_read("\n".join(log for key, log in logs.items() if key != name), 31)
        garbled = dict(logs, pump=logs["pump"].replace("pump_dnmax_70 =", "pump_dnmax_70 :"))
        with self.assertRaises(model.measure.MeasureError):
            model.pump_read("\n".join(garbled.values()), 31)


class PhaseDetector(unittest.TestCase):
    def write(self, pulses, stop=None):
        """pfd.dat with up and dn high over the given (start, width) pulses in ns, 1 ps points."""
        folder = tempfile.mkdtemp()
        stop = stop or model.PFD_STOP_NS
        rows = []
        for index in range(int(stop * 1000) + 1):
            moment = index * 1e-3
            levels = []
            for column in (0, 1):
                high = any(start <= moment < start + widths[column] for start, widths in pulses)
                levels.append(VDD if high else 0.0)
            rows.append(f"{moment * 1e-9:.6e} {levels[0]} {moment * 1e-9:.6e} {levels[1]}")
        with open(os.path.join(folder, "pfd.dat"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        return folder

    def test_second_pair_is_read(self):
        second = model.PFD_LEAD_NS + model.PFD_PERIOD_NS
        folder = self.write([(model.PFD_LEAD_NS, (0.9, 0.9)), (second, (0.42, 0.46))])
        self.assertAlmostEqual(model.pfd_read(folder, VDD) * 1e12, 440, delta=2)

    def test_pulse_just_before_the_cut_is_left_and_just_after_is_read(self):
        cut = model.PFD_AFTER_NS
        folder = self.write([(cut - 0.002, (0.6, 0.6)), (cut + 2.0, (0.3, 0.3))])
        self.assertAlmostEqual(model.pfd_read(folder, VDD) * 1e12, 300, delta=2)
        folder = self.write([(cut + 0.002, (0.6, 0.6)), (cut + 2.0, (0.3, 0.3))])
        self.assertAlmostEqual(model.pfd_read(folder, VDD) * 1e12, 600, delta=2)
        folder = self.write([(cut - 0.002, (0.6, 0.6))])
        with self.assertRaises(model.measure.MeasureError):
            model.pfd_read(folder, VDD)

    def test_pulse_cut_by_the_stop_fails(self):
        second = model.PFD_LEAD_NS + model.PFD_PERIOD_NS
        folder = self.write([(second, (0.5, 0.5))], stop=second + 0.3)
        with self.assertRaises(model.measure.MeasureError):
            model.pfd_read(folder, VDD)

    def test_deck_holds_the_second_pair_and_its_pulse(self):
        with mock.patch.object(model, "bias_line", return_value="xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias"):
            deck = model.pfd_deck("", VDD, PUMP_PORTS)
        self.assertIn(f"pulse({VDD} 0 {model.PFD_LEAD_NS:g}n 50p 50p", deck)
        self.assertIn(f"tran 5p {model.PFD_STOP_NS:g}n", deck)
        second = model.PFD_LEAD_NS + model.PFD_PERIOD_NS
        self.assertLess(model.PFD_LEAD_NS + 2.0, model.PFD_AFTER_NS)
        self.assertLess(model.PFD_AFTER_NS, second)
        # five times the slowest corner's 0.6 ns reset pulse after the second pair
        self.assertGreaterEqual(model.PFD_STOP_NS - second, 5 * 0.6)

    def test_garbled_table_fails(self):
        folder = self.write([(model.PFD_AFTER_NS + 1, (0.4, 0.4))])
        with open(os.path.join(folder, "pfd.dat"), "a") as handle:
            handle.write("2.5e-08 0.0 2.5e-08\n")
        with self.assertRaises(model.measure.MeasureError):
            model.pfd_read(folder, VDD)


def ring_table(folder, output_hz, stop_ns, first_edge_ns, step_ns=0.005):
    """oscillator.dat of a ring at a third of output_hz, node 0 rising through mid-rail at first_edge_ns."""
    ring_hz = output_hz / 3
    rows = []
    for index in range(int(stop_ns / step_ns) + 1):
        moment = index * step_ns * 1e-9
        fields = []
        for column in range(model.oscillator.COLUMNS):
            value = 0.0
            if column >= 6:
                angle = 2 * model.math.pi * (ring_hz * (moment - first_edge_ns * 1e-9) - (column - 6) / 6)
                value = VDD / 2 + 0.4 * model.math.sin(angle)
            fields += [f"{moment:.6e}", f"{value:.6f}"]
        rows.append(" ".join(fields))
    with open(os.path.join(folder, "oscillator.dat"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


class TemperatureReading(unittest.TestCase):
    def test_edge_just_before_and_just_after_the_window(self):
        stop = model.oscillator.stop_ns(model.TEMPERATURE_SEGMENTS, model.TEMPERATURE_SEGMENT_NS)
        low, _ = model.oscillator.window(model.TEMPERATURE_SEGMENTS - 1, model.TEMPERATURE_SEGMENTS,
                                         model.TEMPERATURE_SEGMENT_NS)
        # the slowest probe lies near 0.76 GHz, the window's low end in the slowest band used
        for output_hz in (0.76e9, 0.9e9):
            for shift in (-0.002, 0.002):
                with self.subTest(hertz=output_hz, shift=shift):
                    folder = tempfile.mkdtemp()
                    ring_table(folder, output_hz, stop, low * 1e9 + shift)
                    self.assertAlmostEqual(model.temperature_read(folder, VDD) / output_hz, 1.0, delta=2e-4)

    def test_run_that_ends_before_the_window_fails(self):
        folder = tempfile.mkdtemp()
        ring_table(folder, 0.9e9, 10.0, 1.0)
        with self.assertRaises(model.measure.MeasureError):
            model.temperature_read(folder, VDD)


def stepped_table(folder, pieces, stop_ns, step_ns=0.01, current=lambda moment: 0.0):
    """oscillator.dat of a ring whose output frequency is hertz from each (start_ns, hertz) of pieces on,
    its phase continuous, with current(moment) into vctrl."""
    rows, phase = [], 0.0
    for index in range(int(stop_ns / step_ns) + 1):
        moment = index * step_ns * 1e-9
        if index:
            hertz = [hertz for start, hertz in pieces if start * 1e-9 <= moment][-1]
            phase += hertz / 3 * step_ns * 1e-9
        fields = []
        for column in range(model.oscillator.COLUMNS):
            value = current(moment) if column == 5 else 0.0
            if column >= 6:
                value = VDD / 2 + 0.4 * model.math.sin(2 * model.math.pi * (phase - (column - 6) / 6))
            fields += [f"{moment:.6e}", f"{value:.6e}"]
        rows.append(" ".join(fields))
    with open(os.path.join(folder, "oscillator.dat"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


class SettledReading(unittest.TestCase):
    def test_reads_the_end_of_the_hold_and_the_step(self):
        step = model.SETTLED_NS
        # a creep of 0.2 % that ends half a nanosecond before the read window
        pieces = [(0.0, 0.898e9), (step - model.SETTLED_READ_NS - 0.5, 0.900e9), (step, 0.950e9)]

        def current(moment):
            return -0.06e-3 if step * 1e-9 + 1e-9 <= moment < step * 1e-9 + 3e-9 else 0.0

        folder = tempfile.mkdtemp()
        stepped_table(folder, pieces, step + model.SETTLED_SEGMENT_NS, current=current)
        hertz, charge = model.settled_read(folder, VDD, True)
        self.assertAlmostEqual(hertz / 0.9e9, 1.0, delta=1e-4)
        self.assertAlmostEqual(charge * 1e12, 0.12, delta=0.002)
        hertz, charge = model.settled_read(folder, VDD, False)
        self.assertIsNone(charge)

    def test_run_cut_short_fails(self):
        folder = tempfile.mkdtemp()
        stepped_table(folder, [(0.0, 0.9e9)], model.SETTLED_NS - 2 * model.SETTLED_READ_NS)
        with self.assertRaises(model.measure.MeasureError):
            model.settled_read(folder, VDD, False)
        stepped_table(folder, [(0.0, 0.9e9)], model.SETTLED_NS + 2.0)
        with self.assertRaises(model.measure.MeasureError):
            model.settled_read(folder, VDD, True)

    def test_table_against_the_settled_run(self):
        # the settled run gains 10 % more than the table over the upper half of the window
        table = bank()
        volts = [share * VDD for share in model.SETTLED_SHARES]
        own = [table.frequency(20, value) for value in volts]
        settled = [own[0], own[1], own[1] + 1.1 * (own[2] - own[1])]
        lines = dict(line.split(" = ") for line in model.settled_lines(table, 20, settled, VDD))
        self.assertAlmostEqual(float(lines["table_frequency_error_pct"]),
                               100 * (1 - own[2] / settled[2]), delta=1e-3)
        gains = {kind: [float(lines[f"{kind}_gain_v{round(share * 100)}_mhz_per_v"]) for share in model.SETTLED_SHARES]
                 for kind in ("table", "settled")}
        # the table is straight, so the parabola's slopes of the settled run are 1.9, 2.1 and 2.3 halves of it
        for table_gain, settled_gain, halves in zip(gains["table"], gains["settled"], (1.9, 2.1, 2.3)):
            self.assertAlmostEqual(settled_gain / table_gain, halves / 2, delta=2e-3)
        self.assertAlmostEqual(float(lines["table_gain_error_pct"]), 100 * (1 - 2 / 2.3), delta=0.02)


class PowerUpLines(unittest.TestCase):
    RUNS = [("power_up", {"divide": 16}, "a.log"), ("power_up", {"divide": 20}, "b.log")]

    def figures(self, lines):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("note")}

    def result(self, lock_us, cal_fail=0):
        return {"lock_us": lock_us, "cal_fail": cal_fail, "band": 5, "code": 9}

    def test_slowest_lock_in_both_orders(self):
        for results in ([self.result(14.2), self.result(17.9)], [self.result(17.9), self.result(14.2)]):
            figures = self.figures(model.power_up_lines(self.RUNS, results))
            self.assertEqual(figures["powerup_lock_us"], 17.9)
            self.assertEqual(figures["powerup_cal_fail"], 0)

    def test_a_case_in_cal_fail_counts_and_gives_its_time_out(self):
        lines = model.power_up_lines(self.RUNS, [self.result(14.2), self.result(60.0, cal_fail=1)])
        figures = self.figures(lines)
        self.assertEqual(figures["powerup_lock_us"], 60.0)
        self.assertEqual(figures["powerup_cal_fail"], 1)
        self.assertIn("note: power-up at N = 20: lock 60.0000 us, band 5, code 9, cal_fail 1", lines)

    def test_missing_figures_fail(self):
        with self.assertRaises(model.spice.SpiceError):
            model.power_up_lines(self.RUNS, [self.result(14.2), {"lock_us": 15.0, "band": 5, "code": 9}])
        with self.assertRaises(model.spice.SpiceError):
            model.power_up_lines([], [])
