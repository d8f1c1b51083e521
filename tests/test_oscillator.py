import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402


def stepped_sine(frequencies, segment_ns, step=2e-12):
    """A sine whose frequency changes at each segment start, phase kept continuous."""
    begin = oscillator.starts(len(frequencies), segment_ns)
    stop = oscillator.stop_ns(len(frequencies), segment_ns) * 1e-9
    time, value, phase, index = [], [], 0.0, 0
    moment = 0.0
    while moment <= stop:
        while index + 1 < len(begin) and moment >= begin[index + 1] * 1e-9:
            index += 1
        time.append(moment)
        value.append(0.6 + 0.6 * math.sin(phase))
        phase += 2 * math.pi * frequencies[index] * step
        moment += step
    return time, value


class Segments(unittest.TestCase):
    def test_each_segment_reads_its_own_frequency(self):
        for frequencies in ([1.0e9, 0.6e9, 1.4e9], [1.4e9, 0.6e9, 1.0e9]):
            time, value = stepped_sine(frequencies, 10.0)
            found = oscillator.segment_frequencies(time, value, 0.6, 3, 10.0)
            for got, want in zip(found, frequencies):
                self.assertAlmostEqual(got / want, 1.0, delta=2e-3)

    def test_stopped_oscillator_fails(self):
        time, value = stepped_sine([1.0e9, 0.0, 1.0e9], 10.0)
        with self.assertRaises(measure.MeasureError):
            oscillator.segment_frequencies(time, value, 0.6, 3, 10.0)


class Sources(unittest.TestCase):
    def test_bits_follow_the_code(self):
        lines = oscillator.bit_sources(("b", "012345"), [5, 6], [0.0, 20.0], 1.2)
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[0], "vb0 b0 0 pwl(0 1.2 20.000n 1.2 20.050n 0.0)")
        self.assertEqual(lines[1], "vb1 b1 0 pwl(0 0.0 20.000n 0.0 20.050n 1.2)")
        self.assertEqual(lines[2], "vb2 b2 0 pwl(0 1.2)")
        self.assertEqual(lines[5], "vb5 b5 0 pwl(0 0.0)")

    def test_deck_needs_one_control_per_band(self):
        with self.assertRaises(ValueError):
            oscillator.deck("", 1.2, [1, 2], [0.6])


class Chunks(unittest.TestCase):
    def test_chunk_decks_start_early_by_the_lead(self):
        found = [oscillator.chunk_segments(chunk, 128, 32, 4) for chunk in range(4)]
        self.assertEqual(found, [(0, 32), (28, 64), (60, 96), (92, 128)])
        self.assertEqual(oscillator.chunk_segments(2, 70, 32, 4), (60, 70))
        with self.assertRaises(ValueError):
            oscillator.chunk_segments(4, 128, 32, 4)

    def test_segment_lands_in_its_chunk_after_the_lead(self):
        self.assertEqual(oscillator.locate(0, 32, 4), (0, 0))
        self.assertEqual(oscillator.locate(31, 32, 4), (0, 31))
        self.assertEqual(oscillator.locate(32, 32, 4), (1, 4))
        self.assertEqual(oscillator.locate(33, 32, 4), (1, 5))
        self.assertEqual(oscillator.locate(97, 32, 4), (3, 5))
        self.assertEqual(oscillator.locate(127, 32, 4), (3, 35))
        self.assertEqual(oscillator.locate(33, 32, 0), (1, 1))
        with self.assertRaises(ValueError):
            oscillator.locate(-1, 32, 4)

    def test_join_drops_the_lead_and_keeps_order(self):
        whole = [10.0 * segment for segment in range(128)]
        chunks = [whole[begin:end] for begin, end in
                  (oscillator.chunk_segments(chunk, 128, 32, 4) for chunk in range(4))]
        self.assertEqual(oscillator.join(chunks, 128, 32, 4), whole)
        self.assertEqual(oscillator.join([[0, 1, 2], [1, 2, 3, 4, 5], [4, 5, 6, 7]], 8, 3, 2),
                         [0, 1, 2, 3, 4, 5, 6, 7])

    def test_swapped_chunks_come_out_swapped(self):
        whole = list(range(128))
        chunks = [whole[begin:end] for begin, end in
                  (oscillator.chunk_segments(chunk, 128, 32, 4) for chunk in range(4))]
        chunks[1], chunks[2] = chunks[2], chunks[1]
        joined = oscillator.join(chunks, 128, 32, 4)
        self.assertEqual(joined[32:64], whole[64:96])
        self.assertEqual(joined[64:96], whole[32:64])

    def test_missing_or_short_chunk_fails(self):
        whole = list(range(128))
        full = [whole[begin:end] for begin, end in
                (oscillator.chunk_segments(chunk, 128, 32, 4) for chunk in range(4))]
        cases = {
            "missing": full[:3],
            "none": full[:2] + [None] + full[3:],
            "short": full[:1] + [full[1][:-1]] + full[2:],
            "without lead": full[:1] + [full[1][4:]] + full[2:],
            "long": full[:3] + [full[3] + [0]],
            "empty": [],
        }
        for name, chunks in cases.items():
            with self.subTest(case=name), self.assertRaises(measure.MeasureError):
                oscillator.join(chunks, 128, 32, 4)



class Deck(unittest.TestCase):
    def test_options_join_the_option_line(self):
        plain = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84])
        damped = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84], options="xmu=0.4")
        self.assertIn(".option rshunt=1e+09\n", plain)
        self.assertIn(".option rshunt=1e+09 xmu=0.4\n", damped)
        self.assertEqual(plain.replace(".option rshunt=1e+09\n", ""), damped.replace(".option rshunt=1e+09 xmu=0.4\n", ""))

    def test_shunt_is_set_by_the_caller(self):
        deck = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84], rshunt_ohm=1e8)
        self.assertIn(".option rshunt=1e+08\n", deck)
        self.assertNotIn("rshunt=1e+09", deck)

    def test_phases_held_only_when_asked(self):
        plain = oscillator.deck("", 1.1, [20, 21], [0.33, 0.77])
        held = oscillator.deck("", 1.1, [20, 21], [0.33, 0.77], hold_phases=True)
        self.assertNotIn("v(ph0)", plain)
        hold = ".ic v(ph0)=1.1000 v(ph90)=1.1000 v(ph180)=0 v(ph270)=0"
        self.assertEqual(held.replace(hold + "\n", ""), plain)
        lines = held.splitlines()
        self.assertEqual(lines.index(hold), lines.index(oscillator.start_line("xvco.xcore", 1.1)) + 1)
        self.assertLess(lines.index(hold), lines.index(".control"))

    def test_held_phases_follow_the_supply(self):
        for vdd in (1.14, 1.26):
            values = dict(part.split("=") for part in oscillator.phase_hold_line(vdd).split()[1:])
            self.assertEqual(values, {"v(ph0)": f"{vdd:.4f}", "v(ph90)": f"{vdd:.4f}", "v(ph180)": "0", "v(ph270)": "0"})


if __name__ == "__main__":
    unittest.main()


class Ring(unittest.TestCase):
    def test_six_nodes_give_three_times_the_ring(self):
        step, stop, ring = 5e-12, oscillator.stop_ns(2, 10.0) * 1e-9, 0.3e9
        time = [index * step for index in range(int(stop / step) + 1)]
        nodes = [[0.6 + 0.45 * math.cos(2 * math.pi * ring * moment - math.radians(angle)) for moment in time]
                 for angle in range(0, 360, 60)]
        for found in oscillator.ring_frequencies(time, nodes, 0.6, 2, 10.0):
            self.assertAlmostEqual(found / (3 * ring), 1.0, delta=5e-3)

    def test_nodes_off_their_spacing_read_the_ring_alone(self):
        # the ring steps from 0.30 to 0.33 GHz at the second segment; nodes sit up to 4 deg off
        step, count = 5e-12, 4
        stop = oscillator.stop_ns(count, 10.0) * 1e-9
        change = oscillator.starts(count, 10.0)[1] * 1e-9
        errors = [0.0, 4.0, -3.0, 2.5, -4.0, 1.0]
        time, phase, phases = [], 0.0, []
        moment = 0.0
        while moment <= stop:
            time.append(moment)
            phases.append(phase)
            phase += 2 * math.pi * (0.30e9 if moment < change else 0.33e9) * step
            moment += step
        nodes = [[0.6 + 0.45 * math.cos(value - math.radians(angle + error)) for value in phases]
                 for angle, error in zip(range(0, 360, 60), errors)]
        found = oscillator.ring_frequencies(time, nodes, 0.6, count, 10.0)
        for rate, ring in zip(found, (0.30e9, 0.33e9, 0.33e9, 0.33e9)):
            self.assertAlmostEqual(rate / (3 * ring), 1.0, delta=4e-4)
        # the merged edges alone are read with the nodes' errors in them
        merged = sorted(edge for node in nodes for edge in measure.crossings(time, node, 0.6, rising=True))
        plain = [3.0 * rate / 6 for rate in oscillator.per_segment(merged, count, 10.0, 5)]
        self.assertGreater(max(abs(rate / (3 * 0.33e9) - 1.0) for rate in plain[1:]), 1e-3)

    def test_a_node_with_no_crossing_fails(self):
        time = [index * 1e-11 for index in range(4000)]
        nodes = [[0.6 + 0.45 * math.cos(2 * math.pi * 0.3e9 * moment - math.radians(angle)) for moment in time]
                 for angle in range(0, 360, 60)]
        nodes[3] = [0.1] * len(time)
        with self.assertRaises(measure.MeasureError):
            oscillator.ring_frequencies(time, nodes, 0.6, 2, 10.0)

    def test_still_ring_fails(self):
        time = [index * 1e-11 for index in range(4000)]
        nodes = [[0.6] * len(time) for _ in range(6)]
        with self.assertRaises(measure.MeasureError):
            oscillator.ring_frequencies(time, nodes, 0.6, 2, 10.0)


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class FirstStage(unittest.TestCase):
    def test_prescaler_keeps_its_first_flip_flop(self):
        lines = oscillator.first_stage(os.path.join(CASES, "first_stage_cells.spice"), "prescaler", "in")
        self.assertEqual(lines[0], ".subckt prescaler_first_stage in vdd vss")
        self.assertEqual(lines[-1], ".ends")
        names = sorted(line.split()[0] for line in lines[1:-1])
        self.assertEqual(names, ["XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMP1", "XMP2", "XMP3", "XMP4"])
        self.assertIn("XMN4 q1 in z1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1", lines)

    def test_cell_with_gates_driven_from_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            oscillator.first_stage(os.path.join(CASES, "first_stage_cells.spice"), "div23_tspc", "fin")

    def test_missing_cell_pin_or_file_fails(self):
        path = os.path.join(CASES, "first_stage_cells.spice")
        for cell, pin, where in (("divider", "fin", path), ("prescaler", "clk", path),
                                 ("prescaler", "in", os.path.join(CASES, "no_such_cells.spice"))):
            with self.subTest(cell=cell, pin=pin), self.assertRaises(measure.MeasureError):
                oscillator.first_stage(where, cell, pin)

    def test_input_loads_cut_every_divider_and_replace_the_prescalers(self):
        loads = oscillator.input_loads(os.path.join(CASES, "johnson_cells.spice"))
        instances = [line for line in loads if line.startswith("x")]
        self.assertFalse([line for line in instances if line.endswith((" divider", " prescaler"))])
        self.assertEqual(sum(line.endswith(" div23_tspc") for line in instances), 4)
        self.assertEqual(sum(line.endswith(" prescaler_gates") for line in instances), 4)
        self.assertIn("xpre ph90 vdd 0 prescaler_gates", instances)
        self.assertEqual(sum(line.endswith(" output_buffer") for line in instances), 4)
        for phase in ("ph0", "ph90", "ph180", "ph270"):
            self.assertEqual(sum(line.split()[1] == phase for line in instances), 4)
        self.assertEqual(sum(line.startswith(".subckt prescaler_gates") for line in loads), 1)

    def test_default_deck_keeps_the_ip_loads(self):
        deck = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84])
        self.assertIn("xdiv ph0 p p vdrv p fb vdd 0 divider\n", deck)
        self.assertIn("xpred270 ph270 pd270 pd270_1 pd270_2 pd270_3 vdd 0 prescaler\n", deck)
        self.assertNotIn("first_stage", deck)


class PrescalerGates(unittest.TestCase):
    path = os.path.join(CASES, "johnson_cells.spice")

    def test_sixteen_clocked_gates_of_the_johnson_prescaler(self):
        lines = oscillator.gate_replica(self.path, "prescaler", "in", 1.0)
        self.assertEqual(lines, [".subckt prescaler_gates in vdd vss",
                                 "XMP vdd in vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1",
                                 "XMN vss in vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1",
                                 ".ends"])

    def test_multiplier_and_share_scale_the_width(self):
        lines = oscillator.gate_replica(self.path, "clocked_pair", "in", 0.5)
        self.assertIn(" w=0.5u ", lines[1])
        self.assertIn(" w=0.125u ", lines[2])

    def test_mixed_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            oscillator.gate_replica(self.path, "mixed_lengths", "in", 1.0)

    def test_missing_cell_pin_or_file_fails(self):
        for cell, pin, where in (("divider", "in", self.path), ("prescaler", "clk", self.path),
                                 ("prescaler", "in", os.path.join(CASES, "no_such_cells.spice"))):
            with self.subTest(cell=cell, pin=pin), self.assertRaises(measure.MeasureError):
                oscillator.gate_replica(where, cell, pin, 1.0)


class RingLoads(unittest.TestCase):
    path = os.path.join(CASES, "ring_load_cells.spice")

    def test_buffer_keeps_its_first_inverter_and_the_second_inverters_gates(self):
        lines = oscillator.buffer_stage(self.path)
        self.assertEqual(lines[:5], [".subckt output_buffer_input in vdd vss",
                                     "XMP1 middle in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
                                     "XMN1 middle in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
                                     "xsecond middle vdd vss output_buffer_second_gates",
                                     ".ends"])
        self.assertEqual(lines[5:], [".subckt output_buffer_second_gates middle vdd vss",
                                     "XMP vdd middle vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1",
                                     "XMN vss middle vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1",
                                     ".ends"])

    def test_buffer_whose_first_stage_drives_two_nets_fails(self):
        for path in (os.path.join(CASES, "ring_load_split_buffer.spice"), os.path.join(CASES, "johnson_cells.spice"),
                     os.path.join(CASES, "no_such_cells.spice")):
            with self.subTest(path=os.path.basename(path)), self.assertRaises(measure.MeasureError):
                oscillator.buffer_stage(path)

    def test_every_phase_keeps_one_load_of_each_kind(self):
        loads = oscillator.ring_loads(self.path)
        instances = [line for line in loads if line.split()[1:2] and line.split()[1] in oscillator.PHASES]
        for phase in oscillator.PHASES:
            cells = sorted(line.split()[-1] for line in instances if line.split()[1] == phase)
            self.assertEqual(cells, ["c=8f", "div23_tspc_gates", "output_buffer_input", "prescaler_gates"])
        self.assertEqual(len(instances), 16)
        self.assertFalse([line for line in loads if "clk" in line or " 200f" in line])
        for name in ("output_buffer_input", "output_buffer_second_gates", "div23_tspc_gates", "prescaler_gates"):
            self.assertEqual(sum(line.startswith(f".subckt {name} ") for line in loads), 1)

    def test_divider_gates_take_their_share_of_the_clocked_widths(self):
        for share, pmos, nmos in ((5 / 6, "1.667u", "1.25u"), (1.0, "2u", "1.5u"), (0.5, "1u", "0.75u")):
            loads = oscillator.ring_loads(self.path, share)
            start = loads.index(".subckt div23_tspc_gates fin vdd vss")
            self.assertIn(f" w={pmos} ", loads[start + 1])
            self.assertIn("pmos", loads[start + 1])
            self.assertIn(f" w={nmos} ", loads[start + 2])
            self.assertIn("nmos", loads[start + 2])

    def test_deck_writes_the_outputs_asked_for_at_its_ceiling(self):
        plain = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84])
        phases = oscillator.deck("", 1.2, [20, 21], [0.36, 0.84], outputs=oscillator.PHASES, max_step_ps=30.0)
        self.assertIn("wrdata oscillator.dat v(clk0) v(clk90) v(clk180) v(clk270) i(vdd) i(vctrl) v(xvco.xcore.ring000)",
                      plain)
        self.assertIn("wrdata oscillator.dat v(ph0) v(ph90) v(ph180) v(ph270) i(vdd) i(vctrl) v(xvco.xcore.ring000)",
                      phases)
        self.assertIn("\ntran 10p 34.000n 0 20p\n", plain)
        self.assertIn("\ntran 10p 34.000n 0 30p\n", phases)
        written = [line for line in phases.splitlines() if line.startswith("wrdata")][0].split()[2:]
        self.assertEqual(len(written), oscillator.COLUMNS)

    def test_deck_needs_four_outputs_and_a_positive_ceiling(self):
        for outputs, step in ((oscillator.PHASES[:3], 30.0), (oscillator.PHASES, 0.0), (oscillator.PHASES, -20.0)):
            with self.subTest(outputs=outputs, step=step), self.assertRaises(ValueError):
                oscillator.deck("", 1.2, [20, 21], [0.36, 0.84], outputs=outputs, max_step_ps=step)
