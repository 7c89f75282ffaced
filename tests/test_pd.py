"""Known-answer tests of the power-down measurement"""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
from tests.test_measure import copy_case, write_table  # noqa: E402

VDD = 1.8
FINAL = 1.2
BAND = 1.2e-3
# EN as the deck drives it: rises at 11, 27 and 32.2 us, falls at 21 and 32 us
EN_EDGES = [(11e-6, VDD), (21e-6, 0.0), (27e-6, VDD), (32e-6, 0.0), (32.2e-6, VDD)]
STOP = 42.2e-6
PD_TAU = 0.2e-6


def enable(t, edges):
    level = 0.0
    for when, value in edges:
        if t >= when + 1e-9:
            level = value
        elif t >= when:
            level += (value - level) * (t - when) / 1e-9
    return level


def wake(t, edge, start, wait, overshoot):
    """Linear rise to FINAL + overshoot over half the wait, then a decay entering BAND at the wait."""
    rise = wait / 2
    if t < edge + rise:
        return start + (FINAL + overshoot - start) * (t - edge) / rise
    tau = rise / math.log(overshoot / BAND)
    return FINAL + overshoot * math.exp(-(t - edge - rise) / tau)


def waveforms(waits=(1.0e-6, 2.0e-6, 1.5e-6), overshoots=(5e-3, 3e-3, 8e-3), idd_pd=50e-9,
              x1_low=-0.10, z_low=-0.05, edges=EN_EDGES, step=2e-9):
    times = [index * step for index in range(int(round(STOP / step)) + 1)]
    rises = [when for when, value in edges if value > 0]
    falls = [when for when, value in edges if value == 0]
    vdd, en, vout, idd, x1, z = [], [], [], [], [], []
    level = 0.0
    start = 0.0
    for t in times:
        vdd.append(VDD * min(1.0, t / 1e-6))
        en.append(enable(t, edges))
        last_rise = max([r for r in rises if r <= t], default=None)
        last_fall = max([f for f in falls if f <= t], default=None)
        if last_rise is None:
            level = 0.0
        elif last_fall is None or last_rise > last_fall:
            number = rises.index(last_rise)
            if t == last_rise or abs(t - last_rise) < step / 2:
                start = level
            level = wake(t, last_rise, start, waits[number], overshoots[number])
        else:
            # discharge after the entry, from the value at the edge
            if abs(t - last_fall) < step / 2:
                start = level
            level = start * math.exp(-(t - last_fall) / PD_TAU)
        vout.append(level)

        running = last_rise is not None and (last_fall is None or last_rise > last_fall)
        if running:
            idd.append(-330e-6)
        elif last_fall is None:
            idd.append(-idd_pd)
        else:
            # the entry's own transient dies away well before the window
            idd.append(-(idd_pd + 5e-6 * math.exp(-(t - last_fall) / 0.5e-6)))

        x1.append(0.6 - (0.6 - x1_low) * math.exp(-((t - 21.05e-6) / 20e-9) ** 2))
        z.append(0.6 - (0.6 - z_low) * math.exp(-((t - 32.05e-6) / 20e-9) ** 2))
    return times, vdd, en, vout, idd, x1, z


class PowerDown(unittest.TestCase):
    def test_known_answers(self):
        figures = measure.pd_figures(*waveforms())
        self.assertAlmostEqual(figures["t_wake_us"], 2.0, delta=0.01)
        self.assertEqual(figures["t_wake_which"], 2)
        self.assertAlmostEqual(figures["overshoot_mv"], 8.0, delta=0.05)
        self.assertEqual(figures["overshoot_which"], 3)
        # 1.2 V e^-5 one microsecond after the entry
        self.assertAlmostEqual(figures["vout_pd_mv"], 1e3 * FINAL * math.exp(-5), delta=0.05)
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.05, delta=0.002)
        self.assertAlmostEqual(figures["entry_min_mv"], -100.0, delta=1.0)

    def test_slowest_wake_in_both_orders(self):
        first = measure.pd_figures(*waveforms(waits=(2.5e-6, 1.0e-6, 1.5e-6)))
        self.assertAlmostEqual(first["t_wake_us"], 2.5, delta=0.01)
        self.assertEqual(first["t_wake_which"], 1)
        last = measure.pd_figures(*waveforms(waits=(1.0e-6, 1.5e-6, 3.0e-6)))
        self.assertAlmostEqual(last["t_wake_us"], 3.0, delta=0.01)
        self.assertEqual(last["t_wake_which"], 3)

    def test_highest_overshoot_in_both_orders(self):
        first = measure.pd_figures(*waveforms(overshoots=(9e-3, 3e-3, 2e-3)))
        self.assertAlmostEqual(first["overshoot_mv"], 9.0, delta=0.05)
        self.assertEqual(first["overshoot_which"], 1)
        second = measure.pd_figures(*waveforms(overshoots=(2e-3, 11e-3, 4e-3)))
        self.assertAlmostEqual(second["overshoot_mv"], 11.0, delta=0.05)
        self.assertEqual(second["overshoot_which"], 2)

    def test_entry_reads_the_lower_of_x1_and_z(self):
        x1_lower = measure.pd_figures(*waveforms(x1_low=-0.25, z_low=-0.05))
        self.assertAlmostEqual(x1_lower["entry_min_mv"], -250.0, delta=2.0)
        z_lower = measure.pd_figures(*waveforms(x1_low=-0.05, z_low=-0.20))
        self.assertAlmostEqual(z_lower["entry_min_mv"], -200.0, delta=2.0)

    def test_supply_current_is_read_late_in_the_power_down(self):
        quiet = measure.pd_figures(*waveforms(idd_pd=0.2e-6))
        self.assertAlmostEqual(quiet["idd_pd_ua"], 0.2, delta=0.005)

    def test_missing_edge_fails(self):
        edges = EN_EDGES[:3]
        with self.assertRaises(measure.MeasureError):
            measure.pd_figures(*waveforms(edges=edges))

    def test_wake_that_does_not_settle_fails(self):
        # wake 2 has 5 us before EN falls again
        with self.assertRaises(measure.MeasureError):
            measure.pd_figures(*waveforms(waits=(1.0e-6, 6.0e-6, 1.5e-6)))

    def test_bench_reads_its_table(self):
        columns = waveforms(step=5e-9)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "pd.txt", ["time", "v(vdd)", "v(en)", "v(vout)", "i(vdd)", "x1", "z"], columns)
            with redirect_stderr(io.StringIO()) as log:
                figures = measure.bench_pd(folder)
        self.assertEqual(figures["t_wake_which"], 2)
        self.assertIn("slowest wake 2", log.getvalue())

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_pd(folder)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_case(folder, "pd_garbled.txt", "pd.txt")
            with self.assertRaises(measure.MeasureError):
                measure.bench_pd(folder)


if __name__ == "__main__":
    unittest.main()
