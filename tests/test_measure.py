"""Known-answer tests of the waveform measurements"""

import cmath
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def exponential_step(start, stop, edge, tau, points=4000, span=2e-6):
    times = [edge - 0.2e-6 + span * index / points for index in range(points + 1)]
    values = [start if t < edge else stop + (start - stop) * math.exp(-(t - edge) / tau) for t in times]
    return times, values


def two_pole_loop(gain, pole1, pole2):
    frequency = [10 ** (index / 40) for index in range(0, 9 * 40 + 1)]
    loop = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
    return frequency, [value.real for value in loop], [value.imag for value in loop]


def write_table(folder, name, header, columns):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


class SettleTime(unittest.TestCase):
    def test_rising_step(self):
        # ln(1000) tau to 0.1% of a 100 mV step
        times, vout = exponential_step(1.1, 1.2, 1e-6, 20e-9)
        settle = measure.settle_time(times, vout, 1e-6, times[-1], 100e-6)
        self.assertAlmostEqual(settle, math.log(1000) * 20e-9, delta=1.5e-9)

    def test_falling_step(self):
        times, vout = exponential_step(1.2, 1.1, 1e-6, 40e-9)
        settle = measure.settle_time(times, vout, 1e-6, times[-1], 100e-6)
        self.assertAlmostEqual(settle, math.log(1000) * 40e-9, delta=2e-9)

    def test_edge_is_subtracted(self):
        times, vout = exponential_step(1.1, 1.2, 1e-6, 20e-9)
        early = measure.settle_time(times, vout, 0.9e-6, times[-1], 100e-6)
        self.assertAlmostEqual(early, math.log(1000) * 20e-9 + 0.1e-6, delta=1.5e-9)

    def test_ringing_counts_the_last_entry(self):
        times = [index * 1e-9 for index in range(2001)]
        vout = [1.2 - 0.1 * math.exp(-t / 100e-9) * math.cos(2 * math.pi * t / 200e-9) for t in times]
        settle = measure.settle_time(times, vout, 0.0, times[-1], 100e-6)
        self.assertGreater(settle, 600e-9)
        self.assertLess(settle, 700e-9)

    def test_never_settles(self):
        times = [index * 1e-9 for index in range(100)]
        vout = [1.1 + 0.01 * (index % 2) for index in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, vout, 0.0, 98e-9, 100e-6)


class ReadyTime(unittest.TestCase):
    def setUp(self):
        self.times = [index * 0.1e-6 for index in range(301)]
        self.vin = [1.2] * len(self.times)

    def test_entry_less_ramp(self):
        vout = [1.2 if t >= 15e-6 else 0.0 for t in self.times]
        ready = measure.ready_time(self.times, vout, self.vin, 2e-3, 10e-6)
        self.assertAlmostEqual(ready, 5e-6, delta=0.11e-6)

    def test_clamped_at_zero(self):
        vout = [1.2 if t >= 5e-6 else 0.0 for t in self.times]
        self.assertEqual(measure.ready_time(self.times, vout, self.vin, 2e-3, 10e-6), 0.0)

    def test_last_entry_after_a_glitch(self):
        vout = [1.0 if 20e-6 <= t < 22e-6 else 1.2 for t in self.times]
        ready = measure.ready_time(self.times, vout, self.vin, 2e-3, 10e-6)
        self.assertAlmostEqual(ready, 12e-6, delta=0.11e-6)

    def test_ends_outside_band(self):
        vout = [1.205] * len(self.times)
        self.assertIsNone(measure.ready_time(self.times, vout, self.vin, 2e-3, 10e-6))


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        times = [0.0, 1.0, 2.0, 3.0]
        reference = [1.0, 1.0, 1.0, 1.0]
        first = [1.003, 0.999, 1.0, 1.0]
        second = [1.001, 0.997, 1.0, 1.0]
        self.assertAlmostEqual(measure.worst_error(times, first, reference, [0.0, 1.0]), 3e-3, places=9)
        self.assertAlmostEqual(measure.worst_error(times, second, reference, [0.0, 1.0]), 3e-3, places=9)
        self.assertAlmostEqual(measure.worst_error(times, second, reference, [0.0]), 1e-3, places=9)

    def test_outside_waveform(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_error([0.0, 1.0], [1.0, 1.0], [1.0, 1.0], [2.0])


class LoopFigures(unittest.TestCase):
    def test_two_pole_known_answer(self):
        gain, pole1, pole2 = 1e4, 1e3, 20e6
        frequency, real, imaginary = two_pole_loop(gain, pole1, pole2)
        gain_db, ugf, margin = measure.loop_figures(frequency, real, imaginary)
        # exact crossover of the two-pole loop
        low, high = 1e6, 1e8
        for _ in range(200):
            middle = math.sqrt(low * high)
            value = abs(gain / ((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)))
            low, high = (middle, high) if value > 1 else (low, middle)
        exact = math.sqrt(low * high)
        self.assertAlmostEqual(gain_db, 80.0, delta=0.01)
        self.assertAlmostEqual(ugf / exact, 1.0, delta=0.01)
        expected = 180 - math.degrees(math.atan(exact / pole1) + math.atan(exact / pole2))
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertGreater(margin, 60)
        self.assertLess(margin, 70)

    def test_positive_feedback_fails(self):
        frequency, real, imaginary = measure.read_table(os.path.join(CASES, "positive_feedback_loop.txt"), 3)
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(frequency, real, imaginary)

    def test_no_crossing_fails(self):
        frequency, real, imaginary = two_pole_loop(0.5, 1e3, 1e6)
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(frequency, real, imaginary)


class Windows(unittest.TestCase):
    def test_mean_of_a_ramp(self):
        times = [index * 1e-6 for index in range(21)]
        values = [-1e-6 * t / 1e-6 for t in times]
        # mean of -t over 15 to 20 us, in amperes per microsecond of ramp
        self.assertAlmostEqual(measure.window_mean(times, values, 15e-6, 20e-6), -17.5e-6, delta=1e-9)
        self.assertAlmostEqual(measure.window_mean(times, values, 15.5e-6, 16.5e-6), -16e-6, delta=1e-9)

    def test_mean_outside_waveform(self):
        with self.assertRaises(measure.MeasureError):
            measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)

    def test_peak_both_orders(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertEqual(measure.window_peak(times, [0.0, -5.0, 2.0, 0.0, 9.0], 0.0, 3.0), 5.0)
        self.assertEqual(measure.window_peak(times, [0.0, 2.0, -5.0, 0.0, 9.0], 0.0, 3.0), 5.0)
        self.assertEqual(measure.window_peak(times, [0.0, 2.0, -5.0, 0.0, 9.0], 3.5, 4.0), 9.0)

    def test_magnitude_of_one_pole(self):
        frequency = [10 ** (4 + index / 10) for index in range(21)]
        response = [1e-3 / (1 + 1j * f / 1e5) for f in frequency]
        decibels = measure.magnitude_db_at(frequency, [r.real for r in response], [r.imag for r in response], 1e5)
        self.assertAlmostEqual(decibels, -60 - 10 * math.log10(2), delta=0.01)
        between = measure.magnitude_db_at(frequency, [r.real for r in response], [r.imag for r in response], 3e4)
        self.assertAlmostEqual(between, -60 - 10 * math.log10(1.09), delta=0.05)


class Benches(unittest.TestCase):
    def run_bench(self, bench, name, header, columns):
        return run_main(self, bench, name, header, columns)

    def test_idle_current_is_positive(self):
        times = [index / 1e6 for index in range(21)]
        current = [-320e-6 if t >= 14.5e-6 else -5e-3 for t in times]
        figures = self.run_bench("idle", "idle.txt", ["time", "i(vdd)"], [times, current])
        self.assertAlmostEqual(figures["idd_ua"], 320.0, delta=0.01)

    def test_offset_sign_does_not_matter(self):
        times = [0.0, 6e-6, 12e-6]
        low = self.run_bench("offset", "offset.txt", ["time", "v(vout)", "v(vin)"],
                             [times, [0.0, 1.0, 1.1966], [1.2, 1.2, 1.2]])
        high = self.run_bench("offset", "offset.txt", ["time", "v(vout)", "v(vin)"],
                              [times, [0.0, 1.0, 1.2034], [1.2, 1.2, 1.2]])
        self.assertAlmostEqual(low["vos_abs_mv"], 3.4, delta=1e-6)
        self.assertAlmostEqual(high["vos_abs_mv"], 3.4, delta=1e-6)

    def test_psrr_of_a_known_ripple(self):
        frequency = [1e4, 3e4, 1e5, 3e5, 1e6]
        ripple = [2e-4, 5e-4, 1e-3, 3e-3, 1e-2]
        figures = self.run_bench("psrr", "psrr.txt", ["frequency", "v(vout)", "v(vout)"],
                                 [frequency, [0.0] * 5, ripple])
        self.assertAlmostEqual(figures["psrr_db"], 60.0, delta=1e-6)

    def test_atb_figures(self):
        times = [index / 1e7 for index in range(301)]
        bus = [1.1995 for _ in times]
        vout = [1.2 for _ in times]
        tester = [4.9e-6 for _ in times]
        # 40 nA while the bus is low, 70 nA of the other sign while it is high, a switching spike between
        driven = [1e-3 if 15.5e-6 < t < 19.5e-6 else (-70e-9 if t >= 19.5e-6 else 40e-9) for t in times]
        figures = self.run_bench("atb", "atb.txt", ["time", "v(atb_out)", "v(vout_out)", "i(vtester)", "i(vbus)"],
                                 [times, bus, vout, tester, driven])
        self.assertAlmostEqual(figures["vout_err_mv"], 0.5, delta=1e-6)
        self.assertAlmostEqual(figures["ibias_ua"], 4.9, delta=1e-6)
        self.assertAlmostEqual(figures["leak_na"], 70.0, delta=1e-6)

    def test_mixed_figures(self):
        figures = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3))
        self.assertAlmostEqual(figures["vout_err_mv"], 0.27, delta=1e-6)
        self.assertAlmostEqual(figures["ibias_ua"], 4.8, delta=1e-6)
        self.assertAlmostEqual(figures["trim_shift_mv"], 5.8, delta=1e-3)
        self.assertAlmostEqual(figures["pd_bus_ua"], 0.04, delta=1e-6)
        self.assertAlmostEqual(figures["vout_wake_err_mv"], 0.3, delta=1e-6)

    def test_mixed_bus_above_vout(self):
        figures = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3, bus_offset=0.4e-3,
                                                                                wake_offset=0.5e-3))
        self.assertAlmostEqual(figures["vout_err_mv"], 0.4, delta=1e-6)
        self.assertAlmostEqual(figures["vout_wake_err_mv"], 0.5, delta=1e-6)

    def test_mixed_short_run_fails(self):
        times = [index / 1e7 for index in range(101)]
        flat = [1.2] * len(times)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "mixed.txt", ["time"] + ["v"] * 8, [times] + [flat] * 8)
            with self.assertRaises(measure.MeasureError):
                measure.bench_mixed(folder)

    def test_mixed_trim_of_wrong_sign_reads_negative(self):
        figures = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(-5.8e-3))
        self.assertAlmostEqual(figures["trim_shift_mv"], -5.8, delta=1e-3)

    def test_mixed_run_ending_before_the_trimmed_reading_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, stop=13.7e-6))

    def test_mixed_pin_current_of_either_sign(self):
        sinking = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3, leak=-40e-9))
        sourcing = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3, leak=60e-9))
        self.assertAlmostEqual(sinking["pd_bus_ua"], 0.04, delta=1e-6)
        self.assertAlmostEqual(sourcing["pd_bus_ua"], 0.06, delta=1e-6)

    def test_mixed_pin_current_read_from_3_us_after_the_fall(self):
        # 5 uA until 24.9 us, 2.9 us after EN falls, must stay out of the reading
        figures = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3, early=5e-6))
        self.assertAlmostEqual(figures["pd_bus_ua"], 0.04, delta=1e-6)

    def test_mixed_pin_current_not_the_tester_current(self):
        # the tester also feeds its own meter, 50 nA at 0.5 V, which is not the macro's
        figures = self.run_bench("mixed", "mixed.txt", MIXED_HEADER, mixed_run(5.8e-3, meter=50e-9))
        self.assertAlmostEqual(figures["pd_bus_ua"], 0.04, delta=1e-6)

    def test_mixed_enable_that_never_falls_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, fall=None))

    def test_mixed_power_down_too_short_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, wake=24e-6))

    def test_mixed_vout_not_selected_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, select_again=False))

    def test_mixed_bus_not_held_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, hold=False))

    def test_mixed_run_ending_before_the_wake_reading_fails(self):
        self.mixed_fails(mixed_run(5.8e-3, stop=31e-6))

    def test_mixed_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_mixed(folder)

    def test_mixed_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_case(folder, "mixed_garbled.txt", "mixed.txt")
            with self.assertRaises(measure.MeasureError):
                measure.bench_mixed(folder)

    def test_mixed_table_without_a_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "mixed.txt", MIXED_HEADER[:-1], mixed_run(5.8e-3)[:-1])
            with self.assertRaises(measure.MeasureError):
                measure.bench_mixed(folder)

    def mixed_fails(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "mixed.txt", MIXED_HEADER, columns)
            with self.assertRaises(measure.MeasureError):
                measure.bench_mixed(folder)


MIXED_HEADER = ["time", "v(vout)", "v(atb)", "i(vforce)", "v(atb_vout)", "v(atb_ibias)", "v(sdo)", "v(en)",
                "i(vpin)"]


def mixed_run(shift, stop=32e-6, bus_offset=-0.27e-3, wake_offset=-0.3e-3, leak=-40e-9, early=0.0, meter=0.0,
              fall=22e-6, wake=27.5e-6, select_again=True, hold=True):
    """The mixed bench's table on a 10 ns grid.

    VOUT at 1.2 V moves by shift at the trim load (12.05 us) with a spike and a 50 ns tail, and the bus
    follows it by bus_offset from 9.05 us and reads the forced tap from 15.2 to 20 us. VOUT is selected
    again at 21.05 us; EN falls at fall and VOUT with it, the tester holds the bus at 0.5 V from 22.5 to
    27 us while the pin carries leak (and early until 24.9 us), and EN rises at wake, after which VOUT is
    back at 1.2 V within 1 us and the bus follows it by wake_offset."""
    times = [index * 10e-9 for index in range(int(round(stop / 10e-9)) + 1)]
    columns = [times] + [[] for _ in MIXED_HEADER[1:]]
    for t in times:
        down = fall is not None and fall <= t < wake
        woken = fall is not None and t >= wake
        value = 1.2
        if t >= 12.05e-6:
            value += shift + 8e-3 * math.exp(-(t - 12.05e-6) / 50e-9)
        if down:
            value = 0.0
        elif woken:
            value = 1.2 * min((t - wake) / 1e-6, 1.0)
        selected = 9.05e-6 <= t < 15.05e-6 or (select_again and t >= 21.05e-6)
        held = 15.2e-6 <= t < 20e-6 or (hold and 22.5e-6 <= t < 27e-6)
        if held:
            bus = 0.5
        elif woken and selected:
            bus = value + wake_offset
        elif selected and not down:
            bus = value + bus_offset
        else:
            bus = 0.0
        tester = 4.8e-6 if 15.2e-6 <= t < 20e-6 else 0.0
        pin = 0.0
        if down and held:
            pin = leak + (early if t < 24.9e-6 else 0.0)
            tester = pin + meter
        row = [value, bus, tester, 1.8 if selected else 0.0, 0.0, 0.0, 0.0 if down else 1.8, pin]
        for column, entry in zip(columns[1:], row):
            column.append(entry)
    return columns


def noise_sweep(density, points_per_decade=20, vout=1.2, vin=1.2):
    frequency = [10 ** (index / points_per_decade) for index in range(8 * points_per_decade + 1)]
    return frequency, [density(f) for f in frequency], [vout] * len(frequency), [vin] * len(frequency)


def glitch_wave(dips, tau=40e-9, settle_before=True):
    """VOUT at 1.2 V, then a dip of each depth 1 us apart: 30 ns down in a line, back with tau."""
    times = [8e-6 + index * 1e-9 for index in range(5001)]
    edge = 10e-6
    vout, bus = [], []
    for t in times:
        value = 1.2 if settle_before else 1.2 - 0.01 * (t - 8e-6) / 2e-6
        start = edge
        for depth in dips:
            if start <= t < start + 30e-9:
                value = 1.2 - depth * (t - start) / 30e-9
            elif t >= start + 30e-9:
                value = 1.2 - depth * math.exp(-(t - start - 30e-9) / tau)
            start += 1e-6
        vout.append(value)
        bus.append(value if t >= edge + 200e-9 else 0.0)
    return times, vout, bus, [edge] * len(times)


def run_main(test, bench, name, header, columns):
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, name, header, columns)
        os.environ["SIGNOFF_DIR"] = folder
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
            status = measure.main(["measure.py", bench])
        del os.environ["SIGNOFF_DIR"]
    test.assertEqual(status, 0)
    return {key: float(value) for key, value in (line.split(" = ") for line in out.getvalue().splitlines())}


def copy_case(folder, case, name):
    with open(os.path.join(CASES, case)) as source, open(os.path.join(folder, name), "w") as copy:
        copy.write(source.read())


class NoiseBench(unittest.TestCase):
    def run_noise(self, columns):
        return run_main(self, "noise", "noise.txt", ["frequency", "onoise_spectrum", "vout_dc", "vin_dc"], columns)

    def test_white_noise(self):
        figures = self.run_noise(noise_sweep(lambda f: 20e-9))
        self.assertAlmostEqual(figures["density_1k_nv"], 20.0, delta=1e-3)
        self.assertAlmostEqual(figures["density_100k_nv"], 20.0, delta=1e-3)
        # 20 nV/rtHz over 10 Hz to 1 MHz
        self.assertAlmostEqual(figures["integrated_uv"], 20e-9 * math.sqrt(1e6 - 10) * 1e6, delta=1e-3)

    def test_flicker_noise(self):
        # 100 nV/rtHz at 1 kHz falling as 1/sqrt(f): the power per decade is constant
        amplitude = 100e-9 * math.sqrt(1e3)
        figures = self.run_noise(noise_sweep(lambda f: amplitude / math.sqrt(f), points_per_decade=10))
        self.assertAlmostEqual(figures["density_1k_nv"], 100.0, delta=1e-3)
        self.assertAlmostEqual(figures["density_100k_nv"], 10.0, delta=1e-4)
        self.assertAlmostEqual(figures["integrated_uv"], 1e6 * amplitude * math.sqrt(math.log(1e5)), delta=1e-3)

    def test_flicker_and_white(self):
        amplitude, white = 100e-9 * math.sqrt(1e3), 20e-9
        figures = self.run_noise(noise_sweep(lambda f: math.sqrt(amplitude ** 2 / f + white ** 2)))
        exact = math.sqrt(amplitude ** 2 * math.log(1e5) + white ** 2 * (1e6 - 10))
        self.assertAlmostEqual(figures["integrated_uv"] / (1e6 * exact), 1.0, delta=0.005)
        self.assertAlmostEqual(figures["density_1k_nv"], math.sqrt(100.0 ** 2 + 20.0 ** 2), delta=0.01)

    def test_band_is_inside_the_sweep(self):
        frequency, density, vout, vin = noise_sweep(lambda f: 20e-9)
        with self.assertRaises(measure.MeasureError):
            measure.integrated_noise(frequency[40:], density[40:], 10.0, 1e6)

    def test_stalled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noise.txt", ["frequency", "onoise_spectrum", "vout_dc", "vin_dc"],
                        noise_sweep(lambda f: 20e-9, vout=0.0))
            self.assertRaises(measure.MeasureError, measure.bench_noise, folder)

    def test_negative_density_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noise.txt", ["frequency", "onoise_spectrum", "vout_dc", "vin_dc"],
                        noise_sweep(lambda f: -20e-9))
            self.assertRaises(measure.MeasureError, measure.bench_noise, folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_case(folder, "noise_garbled.txt", "noise.txt")
            self.assertRaises(measure.MeasureError, measure.bench_noise, folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertRaises(measure.MeasureError, measure.bench_noise, folder)


class GlitchBench(unittest.TestCase):
    def run_glitch(self, columns):
        return run_main(self, "glitch", "glitch.txt", ["time", "v(vout)", "v(atb)", "v(edge)"], columns)

    def test_dip_and_recovery(self):
        figures = self.run_glitch(glitch_wave([0.5]))
        self.assertAlmostEqual(figures["dip_mv"], 500.0, delta=0.5)
        # 30 ns down, then 40 ns times ln(500 mV / 1 mV) back
        self.assertAlmostEqual(figures["recovery_ns"], 30 + 40 * math.log(500), delta=1.5)

    def test_deeper_dip_in_both_orders(self):
        first = self.run_glitch(glitch_wave([0.5, 0.3]))
        second = self.run_glitch(glitch_wave([0.3, 0.5]))
        self.assertAlmostEqual(first["dip_mv"], 500.0, delta=0.5)
        self.assertAlmostEqual(second["dip_mv"], 500.0, delta=0.5)
        # the second dip starts 1 us after the edge, so the recovery counts from the edge to its end
        self.assertAlmostEqual(first["recovery_ns"], 1000 + 30 + 40 * math.log(300), delta=1.5)
        self.assertAlmostEqual(second["recovery_ns"], 1000 + 30 + 40 * math.log(500), delta=1.5)

    def test_overshoot_is_not_a_dip(self):
        figures = self.run_glitch(glitch_wave([-0.2]))
        self.assertAlmostEqual(figures["dip_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["recovery_ns"], 30 + 40 * math.log(200), delta=1.5)

    def test_unsettled_buffer_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "glitch.txt", ["time", "v(vout)", "v(atb)", "v(edge)"], glitch_wave([0.5], settle_before=False))
            self.assertRaises(measure.MeasureError, measure.bench_glitch, folder)

    def test_bus_that_never_follows_fails(self):
        times, vout, bus, edge = glitch_wave([0.5])
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "glitch.txt", ["time", "v(vout)", "v(atb)", "v(edge)"], [times, vout, [0.0] * len(times), edge])
            self.assertRaises(measure.MeasureError, measure.bench_glitch, folder)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_case(folder, "glitch_short_row.txt", "glitch.txt")
            self.assertRaises(measure.MeasureError, measure.bench_glitch, folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
                status = measure.main(["measure.py", "glitch"])
            del os.environ["SIGNOFF_DIR"]
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")


class BiasBench(unittest.TestCase):
    def run_failing(self, folder):
        os.environ["SIGNOFF_DIR"] = folder
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
            status = measure.main(["measure.py", "bias"])
        del os.environ["SIGNOFF_DIR"]
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")

    def test_mean_over_the_last_two_microseconds(self):
        # twice the current until 13 us, then a ramp from 4.8 to 5.0 uA
        times = [index * 1e-7 for index in range(151)]
        current = [9.8e-6 if t < 13e-6 - 1e-12 else 4.8e-6 + 0.1 * (t - 13e-6) for t in times]
        figures = run_main(self, "bias", "bias.txt", ["time", "i(eunit)"], [times, current])
        self.assertAlmostEqual(figures["iu_ua"], 4.9, delta=0.005)

    def test_stalled_bias_fails(self):
        times = [index * 1e-7 for index in range(151)]
        for level in (0.0, -4.9e-6):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "bias.txt", ["time", "i(eunit)"], [times, [level] * len(times)])
                self.run_failing(folder)

    def test_short_run_fails(self):
        times = [index * 1e-7 for index in range(121)]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "bias.txt", ["time", "i(eunit)"], [times, [4.9e-6] * len(times)])
            self.run_failing(folder)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_case(folder, "bias_garbled.txt", "bias.txt")
            self.run_failing(folder)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.run_failing(folder)


class TailAfter(unittest.TestCase):
    def test_known_tail_either_sign(self):
        for sign in (1, -1):
            times, values = exponential_step(1.0 + sign * 1e-3, 1.0, 1e-6, 50e-9)
            tail = measure.tail_after(times, values, 1e-6, 200e-9, times[-1])
            self.assertAlmostEqual(tail, 1e-3 * math.exp(-4), delta=0.5e-6)

    def test_a_later_bump_counts(self):
        # a slow bump of 50 uV after the delay is larger than the decayed kick
        times = [index * 1e-9 for index in range(2001)]
        values = [1e-3 * math.exp(-t / 30e-9) + 50e-6 * math.exp(-((t - 600e-9) / 100e-9) ** 2) for t in times]
        tail = measure.tail_after(times, values, 0.0, 200e-9, times[-1])
        self.assertAlmostEqual(tail, 50e-6, delta=1e-6)

    def test_window_outside_fails(self):
        times, values = exponential_step(1.001, 1.0, 1e-6, 50e-9)
        with self.assertRaises(measure.MeasureError):
            measure.tail_after(times, values, 1e-6, 5e-6, 7e-6)


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "no_such_file.txt"), 2)

    def test_garbled_number(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "garbled_step.txt"), 2)

    def test_short_row(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "short_row_func.txt"), 3)

    def test_main_fails_on_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
                status = measure.main(["measure.py", "step"])
            del os.environ["SIGNOFF_DIR"]
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")

    def test_main_prints_step_figures(self):
        times = [7e-6 + index * 1e-9 for index in range(5001)]
        vout = []
        for t in times:
            if t < 8e-6:
                vout.append(1.1)
            elif t < 10e-6:
                vout.append(1.2 - 0.1 * math.exp(-(t - 8e-6) / 20e-9))
            else:
                vout.append(1.1 + 0.1 * math.exp(-(t - 10e-6) / 30e-9))
        # VBP kicked by 1 mV at both edges, recovering with 40 ns up and 60 ns down
        vbp = []
        for t in times:
            if t < 8e-6:
                vbp.append(1.0)
            elif t < 10e-6:
                vbp.append(1.0 + 1e-3 * math.exp(-(t - 8e-6) / 40e-9))
            else:
                vbp.append(1.0 - 1e-3 * math.exp(-(t - 10e-6) / 60e-9))
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "step.txt", ["time", "v(vout)", "v(xdut.vbp)"], [times, vout, vbp])
            os.environ["SIGNOFF_DIR"] = folder
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
                status = measure.main(["measure.py", "step"])
            del os.environ["SIGNOFF_DIR"]
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["settle_up_ns"]), math.log(1000) * 20, delta=2)
        self.assertAlmostEqual(float(figures["settle_dn_ns"]), math.log(1000) * 30, delta=2)
        # the slower down step sets the tail: 1 mV exp(-200 / 60) at 200 ns after the mid-edge
        self.assertAlmostEqual(float(figures["vbp_tail_uv"]), 1e3 * math.exp(-199.5 / 60), delta=1)

    def test_step_without_vbp_fails(self):
        times, vout = exponential_step(1.1, 1.2, 8e-6, 20e-9, span=4.5e-6)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "step.txt", ["time", "v(vout)"], [times, vout])
            with self.assertRaises(measure.MeasureError):
                measure.bench_step(folder)

    def test_unknown_bench(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(measure.main(["measure.py", "nokit"]), 2)


if __name__ == "__main__":
    unittest.main()
