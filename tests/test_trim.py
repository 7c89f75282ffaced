"""Known-answer tests of the trim measurements and the trim search"""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import command  # noqa: E402
import measure  # noqa: E402
import trimsearch  # noqa: E402

CASES = os.path.join(HERE, "cases")


def linear_dac(offset, lsb, errors=None):
    """VOUT - VIN in mV of an ideal sign-magnitude DAC, with optional extra mV at some codes."""
    errors = errors or {}

    def read(code):
        return offset + code * lsb + errors.get(code, 0.0)

    return read


def write_offset(folder, code, offset_mv):
    """A settled run of the trim deck: VIN at 1.2 V, VOUT off by offset_mv."""
    with open(os.path.join(folder, f"trim_{code}.txt"), "w") as handle:
        handle.write(" time v(vout) v(vin)\n")
        for step in range(81):
            when = step * 1e-7
            handle.write(f" {when:.6e} {1.2 + offset_mv * 1e-3:.9e} {1.2:.9e}\n")


def first_order(tau):
    return lambda age: 1.0 - math.exp(-age / tau)


def second_order(zeta, natural):
    """Unit step response of a second-order low pass, zeta below 1."""
    damped = natural * math.sqrt(1 - zeta * zeta)

    def response(age):
        decay = math.exp(-zeta * natural * age)
        return 1.0 - decay * (math.cos(damped * age) + zeta * natural / damped * math.sin(damped * age))

    return response


def write_reference(folder, responses, steps=(10e-3, -10e-3, -100e-3, 100e-3), gates=None):
    """The reference run of the trim deck: VIN steps at 8, 10, 12 and 14 us, RT follows each edge.

    NG moves by a thirtieth of each step with the responses in gates, or with RT's where none are given."""
    edges = measure.REFERENCE_SMALL_EDGES + measure.REFERENCE_LARGE_EDGES
    gates = gates or responses
    with open(os.path.join(folder, "trim_ref.txt"), "w") as handle:
        handle.write(" time v(vin) v(xdut.xcore.xstage1_xtrim_rt) v(xdut.xcore.xstage1_xtrim_ng)\n")
        for index in range(16001):
            when = index * 1e-9
            vin = rt = 1.2
            gate = 0.6
            for edge, step, response, gate_response in zip(edges, steps, responses, gates):
                if when > edge:
                    vin += step
                    rt += step * response(when - edge)
                    gate += step / 30 * gate_response(when - edge)
            handle.write(f" {when:.9e} {vin:.9e} {rt:.9e} {gate:.9e}\n")


def reference_run(responses, gates=None, steps=(10e-3, -10e-3, -100e-3, 100e-3)):
    """Figures of a reference run written with these responses."""
    with tempfile.TemporaryDirectory() as folder:
        write_reference(folder, responses, steps=steps, gates=gates)
        return measure.reference_figures(os.path.join(folder, "trim_ref.txt"))


class ReferenceStep(unittest.TestCase):
    def test_overshoot_of_a_known_loop(self):
        # zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%
        ringing = second_order(0.5, 2 * math.pi * 10e6)
        quiet = first_order(20e-9)
        figures = reference_run([ringing, quiet, quiet, quiet])
        self.assertAlmostEqual(figures["ref_overshoot_pct"], 16.3, delta=0.3)

    def test_overshoot_of_a_falling_step(self):
        ringing = second_order(0.7, 2 * math.pi * 10e6)
        quiet = first_order(20e-9)
        figures = reference_run([quiet, ringing, quiet, quiet])
        self.assertAlmostEqual(figures["ref_overshoot_pct"], 4.6, delta=0.2)

    def test_worse_overshoot_in_both_orders(self):
        light = second_order(0.7, 2 * math.pi * 10e6)
        heavy = second_order(0.5, 2 * math.pi * 10e6)
        quiet = first_order(20e-9)
        for first, second in ((light, heavy), (heavy, light)):
            figures = reference_run([first, second, quiet, quiet])
            self.assertAlmostEqual(figures["ref_overshoot_pct"], 16.3, delta=0.3)

    def test_damped_loop_does_not_overshoot(self):
        quiet = first_order(20e-9)
        figures = reference_run([quiet] * 4)
        self.assertLess(figures["ref_overshoot_pct"], 1e-6)

    def test_error_after_200_ns(self):
        # four time constants of 50 ns leave exp(-4), 1.83%, on the slow large step
        quiet = first_order(20e-9)
        slow = first_order(50e-9)
        for gates in ([quiet, quiet, slow, quiet], [quiet, quiet, quiet, slow]):
            figures = reference_run([quiet] * 4, gates=gates)
            self.assertAlmostEqual(figures["ref_settle_pct"], 100 * math.exp(-4), delta=0.03)

    def test_error_is_read_on_the_gate_line(self):
        # a slow RT beside a quick gate line reads the gate line's small error
        quiet = first_order(20e-9)
        slow = first_order(50e-9)
        figures = reference_run([quiet, quiet, slow, quiet], gates=[quiet] * 4)
        self.assertLess(figures["ref_settle_pct"], 0.01)

    def test_input_without_a_step_fails(self):
        quiet = first_order(20e-9)
        with tempfile.TemporaryDirectory() as folder:
            write_reference(folder, [quiet] * 4, steps=(10e-3, -10e-3, 0.0, 0.0))
            with self.assertRaises(measure.MeasureError):
                measure.reference_figures(os.path.join(folder, "trim_ref.txt"))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.reference_figures(os.path.join(folder, "trim_ref.txt"))

    def test_garbled_run_fails(self):
        quiet = first_order(20e-9)
        with tempfile.TemporaryDirectory() as folder:
            write_reference(folder, [quiet] * 4)
            with open(os.path.join(folder, "trim_ref.txt"), "a") as handle:
                handle.write(" 1.7e-05 1.2 1.2\n")
            with self.assertRaises(measure.MeasureError):
                measure.reference_figures(os.path.join(folder, "trim_ref.txt"))


class TrimFigures(unittest.TestCase):
    def test_ideal_dac(self):
        read = linear_dac(0.1, 0.36)
        figures = measure.trim_figures({code: read(code) for code in measure.TRIM_CODES})
        self.assertAlmostEqual(figures["span_mv"], 31 * 0.36, places=9)
        self.assertAlmostEqual(figures["lsb_mv"], 0.36, places=9)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, places=9)

    def test_reversed_sign_reads_negative(self):
        read = linear_dac(0.0, -0.36)
        figures = measure.trim_figures({code: read(code) for code in measure.TRIM_CODES})
        self.assertAlmostEqual(figures["span_mv"], -31 * 0.36, places=9)
        self.assertAlmostEqual(figures["lsb_mv"], -0.36, places=9)

    def test_dead_dac_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trim_figures({code: 0.2 for code in measure.TRIM_CODES})

    def test_one_side_reversed(self):
        # both signs raise VOUT: the lower side's shift is negative
        offsets = {code: abs(code) * 0.36 for code in measure.TRIM_CODES}
        offsets[31] = 11.0
        offsets[-31] = 0.5
        figures = measure.trim_figures(offsets)
        self.assertAlmostEqual(figures["span_mv"], -0.5, places=9)

    def test_short_sixteen_in_both_orders(self):
        # the carry from 15 to 16 is short by 0.3 LSB; a bit weight of 1 is long by 0.2 LSB
        read = linear_dac(0.0, 0.4, {16: -0.12, 1: 0.08})
        figures = measure.trim_figures({code: read(code) for code in measure.TRIM_CODES})
        self.assertAlmostEqual(figures["dnl_lsb"], 0.3, delta=0.02)
        read = linear_dac(0.0, 0.4, {16: -0.04, 1: 0.16})
        figures = measure.trim_figures({code: read(code) for code in measure.TRIM_CODES})
        self.assertAlmostEqual(figures["dnl_lsb"], 0.4, delta=0.02)

    def test_missing_code_fails(self):
        read = linear_dac(0.0, 0.36)
        offsets = {code: read(code) for code in measure.TRIM_CODES if code != 15}
        with self.assertRaises(measure.MeasureError):
            measure.trim_figures(offsets)

    def test_bench_reads_every_code(self):
        read = linear_dac(-0.2, 0.35)
        with tempfile.TemporaryDirectory() as folder:
            for code in measure.TRIM_CODES:
                write_offset(folder, code, read(code))
            write_reference(folder, [first_order(20e-9)] * 4)
            figures = measure.bench_trim(folder)
        self.assertAlmostEqual(figures["lsb_mv"], 0.35, places=6)
        self.assertAlmostEqual(figures["span_mv"], 31 * 0.35, places=5)

    def test_bench_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for code in measure.TRIM_CODES[:-1]:
                write_offset(folder, code, 0.0)
            with self.assertRaises(measure.MeasureError):
                measure.bench_trim(folder)

    def test_bench_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for code in measure.TRIM_CODES:
                write_offset(folder, code, 0.0)
            with open(os.path.join(folder, "trim_31.txt"), "a") as handle:
                handle.write(" 9.0e-06 1.2 nan\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_trim(folder)


class StartupSettled(unittest.TestCase):
    def write(self, folder, offset, tau=0.5e-6, ramp=1e-6):
        with open(os.path.join(folder, "startup.txt"), "w") as handle:
            handle.write(" time v(vout) v(vin) v(tramp)\n")
            for step in range(2001):
                when = step * 10e-9
                vout = 1.2 + offset - (1.2 + offset) * (2.718281828 ** (-when / tau) if when > 0 else 1.0)
                handle.write(f" {when:.6e} {vout:.9e} 1.2 {ramp:.3e}\n")

    def test_trimmed_output_settles_on_its_own_value(self):
        # 100 uV of 1.211 V is ln(12110) tau after t = 0, less the 1 us ramp
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 11e-3)
            figures = measure.bench_startup(folder)
        self.assertNotIn("t_ready_us", figures)
        self.assertAlmostEqual(figures["t_settled_us"], 0.5 * 9.4018 - 1.0, delta=0.02)

    def test_output_far_from_input_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, -0.3)
            figures = measure.bench_startup(folder)
        self.assertEqual(figures, {})


class Search(unittest.TestCase):
    def test_positive_offset_takes_a_negative_code(self):
        # 5 mV at 0.36 mV a step: 13.9 steps, so code -14 leaves 0.04 mV
        code, offsets = trimsearch.search(linear_dac(5.0, 0.36))
        self.assertEqual(code, -14)
        self.assertAlmostEqual(offsets[code], 5.0 - 14 * 0.36, places=9)

    def test_negative_offset_takes_a_positive_code(self):
        code, _ = trimsearch.search(linear_dac(-2.0, 0.36))
        self.assertEqual(code, 6)

    def test_neighbour_beats_the_last_trial(self):
        # the search stops below 13.6 steps, and 14 is nearer than 13
        code, _ = trimsearch.search(linear_dac(-4.9, 0.36))
        self.assertEqual(code, 14)

    def test_small_offset_stays_at_zero(self):
        code, _ = trimsearch.search(linear_dac(0.05, 0.36))
        self.assertEqual(code, 0)

    def test_offset_beyond_the_span_ends_at_full_code(self):
        code, offsets = trimsearch.search(linear_dac(15.0, 0.36))
        self.assertEqual(code, -31)
        self.assertGreater(abs(offsets[code]), 3.0)

    def test_readings_are_not_repeated(self):
        calls = []

        def read(code):
            calls.append(code)
            return 3.0 + 0.36 * code

        trimsearch.search(read)
        self.assertEqual(len(calls), len(set(calls)))
        self.assertLessEqual(len(calls), 8)


class SettledReading(unittest.TestCase):
    def run_of(self, tau, offset_mv=0.5, start_mv=-3.0, stop=11e-6):
        """VOUT - VIN in volts settling from start_mv to offset_mv with tau from 4 us."""
        times = [index * 10e-9 for index in range(round(stop / 10e-9) + 1)]
        error = [1e-3 * (offset_mv + (start_mv - offset_mv) * math.exp(-max(0.0, t - 4e-6) / tau)) for t in times]
        return times, error

    def test_settled_run_reads_its_offset(self):
        times, error = self.run_of(200e-9)
        self.assertAlmostEqual(measure.settled_offset_mv(times, error), 0.5, delta=1e-4)

    def test_negative_offset_keeps_its_sign(self):
        times, error = self.run_of(200e-9, offset_mv=-0.7, start_mv=2.0)
        self.assertAlmostEqual(measure.settled_offset_mv(times, error), -0.7, delta=1e-4)

    def test_unsettled_run_fails(self):
        # a start-up tail of 2 us still moves the mean by tenths of a millivolt at the end
        times, error = self.run_of(2e-6, stop=8e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settled_offset_mv(times, error)

    def test_run_shorter_than_two_microseconds_fails(self):
        times, error = self.run_of(200e-9, stop=1.5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settled_offset_mv(times, error)


class CommandRuns(unittest.TestCase):
    def test_missing_header_variable_fails(self):
        saved = dict(os.environ)
        try:
            os.environ.update({"SIGNOFF_DIR": "/tmp", "SIGNOFF_NETLIST": __file__, "SIGNOFF_VDD": "1.8"})
            os.environ.pop("SIGNOFF_HEADER", None)
            with self.assertRaises(command.BenchError):
                command.environment()
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_missing_temperature_fails(self):
        saved = dict(os.environ)
        try:
            os.environ.update({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__,
                               "SIGNOFF_VDD": "1.8"})
            os.environ.pop("SIGNOFF_TEMP", None)
            self.assertEqual(command.environment()["vdd"], 1.8)
            with self.assertRaises(command.BenchError):
                command.environment(temperature=True)
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(command.BenchError):
                command.ngspice(folder, "broken", "* broken deck\nm1 d g s b nosuchmodel w=1 l=1\n.op\n.end\n", 60)


class Fill(unittest.TestCase):
    def test_lines_go_after_the_title_and_before_control(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as handle:
                handle.write("* title\n.param trim=0\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
            text = command.fill(deck, ["header.spice"], [".temp 27", ".param vdd=1.8 trim=-3"])
        lines = text.splitlines()
        self.assertEqual(lines[0], "* title")
        self.assertEqual(lines[1], ".include header.spice")
        self.assertLess(lines.index(".param trim=0"), lines.index(".param vdd=1.8 trim=-3"))
        self.assertLess(lines.index(".param vdd=1.8 trim=-3"), lines.index(".control"))

    def test_deck_without_control_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as handle:
                handle.write("* title\nr1 a 0 1\n.end\n")
            with self.assertRaises(command.BenchError):
                command.fill(deck, [], [".temp 27"])


if __name__ == "__main__":
    unittest.main()
