"""Known-answer tests of the model bench's wake measurements"""

import math
import os
import tempfile
import unittest

from tests.test_model import CASES, bench, measure  # noqa: F401

RISE = 11.0005e-6
FALL = 21.0005e-6
LOAD = 20.2e-12
# VOUT starts to fall as EN's edge ends, half a nanosecond after its mid-edge
LAG = 0.5e-9


def ramp(t, start, low, high, span=1e-9):
    """A 1 ns edge from low to high starting at start."""
    if t <= start:
        return low
    if t >= start + span:
        return high
    return low + (high - low) * (t - start) / span


def wake_run(tau=0.1e-6, fall_tau=8e-9, current=38e-6, tail=10e-6, full_at=12.2e-6, stop=23e-6, en_fall=True):
    """EN up at 11 us and down at 21 us; VOUT leaves 0 V at 11.3 us towards 1.2 V with tau and falls
    with fall_tau after EN falls; M4's copy rises in a line from 11.5 to 12 us, the tail's copy from
    11.1 to 11.3 us; FULL rises at full_at."""
    times = [index * 1e-9 for index in range(int(round(stop / 1e-9)) + 1)]
    columns = [times, [], [], [], [], []]
    for t in times:
        en = ramp(t, 11e-6, 0.0, 1.8)
        if en_fall:
            en = ramp(t, 21e-6, en, 0.0)
        vout = 0.0 if t < 11.3e-6 else 1.2 - 1.2 * math.exp(-(t - 11.3e-6) / tau)
        if en_fall and t > FALL + LAG:
            vout = (1.2 - 1.2 * math.exp(-(FALL + LAG - 11.3e-6) / tau)) * math.exp(-(t - FALL - LAG) / fall_tau)
        columns[1].append(en)
        columns[2].append(vout)
        columns[3].append(current * min(max((t - 11.5e-6) / 0.5e-6, 0.0), 1.0))
        columns[4].append(tail * min(max((t - 11.1e-6) / 0.2e-6, 0.0), 1.0))
        columns[5].append(ramp(t, full_at, 0.0, 1.8))
    return columns


def write_table(folder, name, header, columns):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    return path


class WakeFigures(unittest.TestCase):
    def test_known_answers(self):
        figures = bench.wake_figures(*wake_run())
        # VOUT enters 1.2 mV of 1.2 V after tau ln(1000) from 11.3 us
        self.assertAlmostEqual(figures["t_wake"], 11.3e-6 + 0.1e-6 * math.log(1000) - RISE, delta=2e-9)
        # the tail's copy reaches 90% 0.18 us into its linear rise from 11.1 us, having carried the charge of
        # its final current over 0.081 us; M4's reaches 90% 0.45 us into its rise from 11.5 us
        self.assertAlmostEqual(figures["t_bias"], 11.28e-6 - 0.081e-6 - RISE, delta=2e-10)
        self.assertAlmostEqual(figures["t_folding"], 11.95e-6 - RISE, delta=1e-10)
        self.assertAlmostEqual(figures["t_soft"], 12.2005e-6 - RISE, delta=1e-10)

    def test_slower_wake_reads_longer(self):
        fast = bench.wake_figures(*wake_run(tau=0.1e-6))["t_wake"]
        slow = bench.wake_figures(*wake_run(tau=0.2e-6))["t_wake"]
        self.assertAlmostEqual(slow - fast, 0.1e-6 * math.log(1000), delta=2e-9)

    def test_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*wake_run(current=-38e-6))

    def test_tail_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*wake_run(tail=-10e-6))

    def test_full_that_never_rises_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*wake_run(full_at=30e-6))

    def test_unsettled_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*wake_run(tau=5e-6))

    def test_enable_that_never_falls_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*wake_run(en_fall=False))

    def test_enable_rising_twice_fails(self):
        columns = wake_run()
        columns[1] = [1.8 if 5e-6 < t < 6e-6 else value for t, value in zip(columns[0], columns[1])]
        with self.assertRaises(measure.MeasureError):
            bench.wake_figures(*columns)


class WakeTime(unittest.TestCase):
    def test_to_the_end_of_a_run_without_a_fall(self):
        times, en, vout, *_ = wake_run(en_fall=False, stop=16e-6)
        self.assertAlmostEqual(bench.wake_time(times, en, vout), 11.3e-6 + 0.1e-6 * math.log(1000) - RISE,
                               delta=2e-9)

    def test_enable_that_never_rises_fails(self):
        times, _, vout, *_ = wake_run()
        with self.assertRaises(measure.MeasureError):
            bench.wake_time(times, [0.0] * len(times), vout)


class PullDown(unittest.TestCase):
    def test_known_answer(self):
        times, en, vout, *_ = wake_run(fall_tau=8e-9)
        self.assertAlmostEqual(bench.pulldown_resistance(times, en, vout, LOAD), (8e-9 + LAG) / LOAD - 10,
                               delta=1.0)

    def test_slower_fall_reads_higher(self):
        times, en, fast, *_ = wake_run(fall_tau=8e-9)
        _, _, slow, *_ = wake_run(fall_tau=16e-9)
        self.assertAlmostEqual(bench.pulldown_resistance(times, en, slow, LOAD)
                               - bench.pulldown_resistance(times, en, fast, LOAD), 8e-9 / LOAD, delta=2.0)

    def test_output_that_stays_up_fails(self):
        times, en, vout, *_ = wake_run(fall_tau=1.0)
        with self.assertRaises(measure.MeasureError):
            bench.pulldown_resistance(times, en, vout, LOAD)

    def test_output_low_at_the_fall_fails(self):
        times, en, vout, *_ = wake_run()
        with self.assertRaises(measure.MeasureError):
            bench.pulldown_resistance(times, en, [0.0] * len(times), LOAD)


class WakeError(unittest.TestCase):
    def test_model_slower(self):
        self.assertAlmostEqual(bench.wake_error(1.1e-6, 1.0e-6), 10.0, places=9)

    def test_model_faster(self):
        self.assertAlmostEqual(bench.wake_error(0.9e-6, 1.0e-6), 10.0, places=9)

    def test_against_the_transistors_not_the_model(self):
        # swapped arguments would give 50 percent
        self.assertAlmostEqual(bench.wake_error(1.5e-6, 1.0e-6), 50.0, places=9)
        self.assertAlmostEqual(bench.wake_error(1.0e-6, 1.5e-6), 100 / 3, places=9)

    def test_zero_transistor_time_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_error(1.0e-6, 0.0)


class WakeTable(unittest.TestCase):
    HEADER = ["time", "v(en)", "v(vout)", "i(vm4copy)", "i(vtailcopy)", "v(xcore.full)"]

    def test_known_answers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "wake.txt", self.HEADER, wake_run())
            figures = bench.wake_table(path, LOAD)
        # the tail's copy reaches 90% 0.18 us into its linear rise from 11.1 us, having carried the charge of
        # its final current over 0.081 us; M4's reaches 90% 0.45 us into its rise from 11.5 us
        self.assertAlmostEqual(figures["t_bias"], 11.28e-6 - 0.081e-6 - RISE, delta=2e-10)
        self.assertAlmostEqual(figures["t_folding"], 11.95e-6 - RISE, delta=1e-10)
        self.assertAlmostEqual(figures["rpd"], (8e-9 + LAG) / LOAD - 10, delta=1.0)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.wake_table(os.path.join(CASES, "model_wake_garbled.txt"), LOAD)

    def test_table_without_full_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "wake.txt", self.HEADER[:5], wake_run()[:5])
            with self.assertRaises(measure.MeasureError):
                bench.wake_table(path, LOAD)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                bench.wake_table(os.path.join(folder, "wake.txt"), LOAD)


class SoftStartTail(unittest.TestCase):
    def test_soft_start_units_are_the_tail(self):
        role = bench.optable.role
        self.assertEqual(role("tail", "vbn", "vss", "sky130_fd_pr__nfet_01v8"), "xm5")
        self.assertEqual(role("tail", "vbns", "vss", "sky130_fd_pr__nfet_01v8"), "xm5")

    def test_soft_start_switches_are_not(self):
        role = bench.optable.role
        self.assertIsNone(role("vbns", "full", "vbn", "sky130_fd_pr__nfet_01v8"))
        self.assertIsNone(role("vbns", "fullb", "vss", "sky130_fd_pr__nfet_01v8"))


class PowerDownHolds(unittest.TestCase):
    def test_folding_pull_ups_and_vz_capacitor_are_not_amplifier_devices(self):
        role = bench.optable.role
        self.assertIsNone(role("fa", "en", "vdd", "sky130_fd_pr__pfet_01v8"))
        self.assertIsNone(role("vdd", "vz", "vdd", "sky130_fd_pr__pfet_01v8"))

    def test_replica_source_still_found(self):
        role = bench.optable.role
        self.assertEqual(role("vz", "vbp", "vdd", "sky130_fd_pr__pfet_01v8"), "xm11")
        with self.assertRaises(SystemExit):
            role("vz", "vdd", "vdd", "sky130_fd_pr__pfet_01v8")


if __name__ == "__main__":
    unittest.main()
