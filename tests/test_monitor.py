import math
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import monitor  # noqa: E402
import monitor_reading  # noqa: E402
import oscillator  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Readings(unittest.TestCase):
    def test_first_window_is_taken(self):
        self.assertEqual(monitor_reading.first_reading(case("monitor_good.log"), 20), (160, 0))

    def test_flag_is_read(self):
        log = "monitor_reading divide 16 count 131 flag 1 lost 0 cycles 1044 at 1465000 ps\n"
        self.assertEqual(monitor_reading.first_reading(log, 16), (131, 1))
        self.assertEqual(monitor_reading.first_window(log, 16), (131, 1, 1044))

    def test_reading_without_cycles_fails(self):
        with self.assertRaises(monitor_reading.ReadingError):
            monitor_reading.first_reading("monitor_reading divide 16 count 128 flag 0 lost 0 at 1465000 ps\n", 16)

    def test_bad_logs_fail(self):
        for name in ("monitor_garbled.log", "monitor_missing.log", "monitor_lost.log"):
            with self.subTest(name=name), self.assertRaises(monitor_reading.ReadingError):
                monitor_reading.first_reading(case(name), 16)

    def test_wrong_divide_fails(self):
        with self.assertRaises(monitor_reading.ReadingError):
            monitor_reading.first_reading(case("monitor_good.log"), 16)

    def test_truncated_line_fails(self):
        with self.assertRaises(monitor_reading.ReadingError):
            monitor_reading.first_reading("monitor_reading divide 20 count 160 flag\n", 20)


def readings(exact16=(128, 0), high16=(131, 1), low16=(125, 1),
             exact20=(160, 0), high20=(163, 1), low20=(157, 1)):
    return {(16, 0.0): exact16, (16, 0.02): high16, (16, -0.02): low16,
            (20, 0.0): exact20, (20, 0.02): high20, (20, -0.02): low20}


class Cycles(unittest.TestCase):
    def test_exact_cycles_in_both_orders(self):
        cycles = {(16, 0.0): 1024, (16, 0.02): 1045, (20, -0.02): 1254}
        self.assertAlmostEqual(monitor_reading.cycle_error(cycles), 0.52)
        cycles = {(20, -0.02): 1256, (16, 0.0): 1023}
        self.assertAlmostEqual(monitor_reading.cycle_error(cycles), 1.6)
        self.assertAlmostEqual(monitor_reading.cycle_error(dict(reversed(list(cycles.items())))), 1.6)

    def test_a_prescaled_count_is_far_off(self):
        self.assertAlmostEqual(monitor_reading.cycle_error({(20, 0.0): 160}), 1120)
        self.assertAlmostEqual(monitor_reading.cycle_error({(20, 0.0): 2560}), 1280)

    def test_no_cycles_fail(self):
        with self.assertRaises(monitor_reading.ReadingError):
            monitor_reading.cycle_error({})


class Figures(unittest.TestCase):
    def test_exact_counts(self):
        self.assertEqual(monitor_reading.figures(readings()), (0, 1, 0))

    def test_count_off_by_two_either_way(self):
        self.assertEqual(monitor_reading.figures(readings(exact16=(130, 1)))[0], 2)
        self.assertEqual(monitor_reading.figures(readings(exact20=(158, 1)))[0], 2)

    def test_worst_count_in_both_orders(self):
        self.assertEqual(monitor_reading.figures(readings(exact16=(129, 0), exact20=(157, 1)))[0], 3)
        self.assertEqual(monitor_reading.figures(readings(exact16=(125, 1), exact20=(161, 0)))[0], 3)

    def test_missed_offset_flag_in_both_orders(self):
        self.assertEqual(monitor_reading.figures(readings(high16=(129, 0)))[1], 0)
        self.assertEqual(monitor_reading.figures(readings(low20=(159, 0)))[1], 0)

    def test_false_flag_in_both_orders(self):
        self.assertEqual(monitor_reading.figures(readings(exact16=(128, 1)))[2], 1)
        self.assertEqual(monitor_reading.figures(readings(exact20=(160, 1)))[2], 1)

    def test_missing_inputs_fail(self):
        only_exact = {key: value for key, value in readings().items() if key[1] == 0}
        only_offset = {key: value for key, value in readings().items() if key[1] != 0}
        for partial in (only_exact, only_offset, {}):
            with self.subTest(size=len(partial)), self.assertRaises(monitor_reading.ReadingError):
                monitor_reading.figures(partial)


if __name__ == "__main__":
    unittest.main()


def phase_source(deck):
    """The phase source's expression as a function of time in seconds."""
    match = re.search(r"^bclk clock_source 0 v = (.*)$", deck, re.M)
    expression = match.group(1).replace("time-325p", "time-325e-12")
    return lambda time: eval(expression, {"tanh": math.tanh, "sin": math.sin, "pi": math.pi, "time": time})


def crossings(source, level, start, stop, step=0.1e-12):
    times, last = [], source(start)
    for index in range(1, int((stop - start) / step)):
        time = start + index * step
        value = source(time)
        if last < level <= value:
            times.append(time)
        last = value
    return times


class Deck(unittest.TestCase):
    def deck(self, divide, offset, vdd=1.2):
        return monitor.deck("* includes", vdd, divide, offset, [".subckt cut in vdd vss", ".ends"])

    def test_phase_edges_are_40_ps(self):
        for divide, offset in ((16, 0.0), (20, 0.02)):
            with self.subTest(divide=divide, offset=offset):
                source = phase_source(self.deck(divide, offset))
                period = 1 / (divide * 50e6 * (1 + offset))
                low = crossings(source, 0.12, 0, 3 * period)
                high = crossings(source, 1.08, 0, 3 * period)
                self.assertEqual(len(low), 3)
                self.assertAlmostEqual((high[1] - low[1]) * 1e12, 40.0, delta=0.5)
                self.assertAlmostEqual((low[2] - low[1]) / period, 1.0, delta=1e-3)

    def test_step_is_a_twenty_fifth_of_the_phase_period(self):
        for divide, offset in ((16, -0.02), (20, 0.0)):
            with self.subTest(divide=divide, offset=offset):
                step = re.search(r"^tran \S+ \S+ 0 (\S+)p uic$", self.deck(divide, offset), re.M).group(1)
                period_ps = 1e12 / (divide * 50e6 * (1 + offset))
                self.assertAlmostEqual(float(step) * 25, period_ps, delta=0.1)

    def test_loads_are_cut(self):
        deck = self.deck(20, 0.0)
        self.assertIn(".subckt cut in vdd vss", deck)
        self.assertNotIn("200f", deck)
        self.assertIn("xdummy ph90 vdd 0 div23_tspc_gates", deck)
        self.assertNotIn(" div23_tspc\n", deck)


class Replica(unittest.TestCase):
    def test_clocked_widths_of_the_dummy_stage(self):
        lines = oscillator.gate_replica(os.path.join(CASES, "first_stage_cells.spice"), "div23_tspc", "fin", 1.0)
        self.assertEqual(lines[0], ".subckt div23_tspc_gates fin vdd vss")
        self.assertEqual(lines[1], "XMP vdd fin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1")
        self.assertEqual(lines[2], "XMN vss fin vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1")
        self.assertEqual(lines[-1], ".ends")

    def test_share_scales_both(self):
        lines = oscillator.gate_replica(os.path.join(CASES, "first_stage_cells.spice"), "div23_tspc", "fin",
                                         monitor.REPLICA_SHARE)
        self.assertIn(" w=5u ", lines[1])
        self.assertIn(" w=2.5u ", lines[2])

    def test_missing_cell_or_pin_fails(self):
        for cell, pin in (("div23_tspc", "clk"), ("no_such_cell", "fin")):
            with self.subTest(cell=cell, pin=pin), self.assertRaises(measure.MeasureError):
                oscillator.gate_replica(os.path.join(CASES, "first_stage_cells.spice"), cell, pin, 1.0)


class Cuts(unittest.TestCase):
    def cut(self, cell, pin):
        lines = oscillator.first_stage(os.path.join(CASES, "monitor_load_cells.spice"), cell, pin)
        return lines[0], sorted(line.split()[0] for line in lines[1:-1])

    def test_output_buffer_keeps_its_first_inverter(self):
        self.assertEqual(self.cut("output_buffer", "in"),
                         (".subckt output_buffer_first_stage in vdd vss", ["XMN1", "XMP1"]))

    def test_clock_input_keeps_its_first_inverter(self):
        self.assertEqual(self.cut("sg13g2_buf_1", "A"), (".subckt sg13g2_buf_1_first_stage A VDD VSS", ["XN0", "XP0"]))

    def test_missing_cell_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.cut("sg13g2_buf_4", "A")
