"""Known-answer tests of the trim linearity measurement and its summary"""

import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure  # noqa: E402
import trimlin  # noqa: E402

CASES = os.path.join(HERE, "cases")


def dac(offset=0.0, lsb=0.36, steps=None):
    """Offsets in mV by code of a DAC whose step from each code to the next is 1 LSB unless given."""
    steps = steps or {}
    offsets = {0: offset}
    for code in range(0, 31):
        offsets[code + 1] = offsets[code] + lsb * steps.get(code, 1.0)
    for code in range(-1, -32, -1):
        offsets[code] = offsets[code + 1] - lsb * steps.get(code, 1.0)
    return offsets


def slots_of(offsets):
    return [offsets[measure.slot_code(slot)] for slot in range(measure.TRIMLIN_SLOTS)]


def write_counter_run(folder, slots, pin_order=(5, 4, 3, 2, 1, 0), count=64, tau=50e-9):
    """A run of the linearity deck: 7 us lead-in, then 1 us a count, VOUT - VIN settling on each slot's offset."""
    lead, slot, step, vdd = 7e-6, 1e-6, 10e-9, 1.8
    stop = lead + count * slot
    with open(os.path.join(folder, "trimlin.txt"), "w") as handle:
        handle.write(" time v(vout)-v(vin) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)\n")
        for index in range(round(stop / step) + 1):
            when = index * step
            number = 0 if when < lead + slot else min(int((when - lead) / slot), count - 1)
            start = 0.0 if number == 0 else lead + number * slot
            before = slots[number - 1] if number else 0.0
            error = 1e-3 * (slots[number] + (before - slots[number]) * math.exp(-(when - start) / tau))
            pins = [vdd * ((number >> bit) & 1) for bit in pin_order]
            handle.write(f" {when:.10e} {error:.10e} " + " ".join(f"{pin:.3f}" for pin in pins) + "\n")


class Figures(unittest.TestCase):
    def test_ideal_dac(self):
        figures = measure.trimlin_figures(dac(0.1, 0.36))
        self.assertAlmostEqual(figures["lsb_mv"], 0.36, places=9)
        self.assertAlmostEqual(figures["max_step_lsb"], 1.0, places=9)
        self.assertAlmostEqual(figures["carry_dnl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["offset_mv"], 0.1, places=9)

    def test_long_carry(self):
        # the carry from 15 to 16 is 1.5 LSB and the step from 23 to 24 0.5 LSB, so the span stays 62 LSB
        figures = measure.trimlin_figures(dac(-0.3, 0.4, {15: 1.5, 23: 0.5}))
        self.assertAlmostEqual(figures["lsb_mv"], 0.4, places=9)
        self.assertAlmostEqual(figures["max_step_lsb"], 1.5, places=9)
        self.assertEqual(figures["max_step_code"], 15)
        self.assertAlmostEqual(figures["carry_dnl_lsb"], 0.5, places=9)

    def test_unequal_carries_in_both_orders(self):
        figures = measure.trimlin_figures(dac(0.0, 0.36, {15: 1.3, 20: 0.7, -16: 0.6, -24: 1.4}))
        self.assertAlmostEqual(figures["carry_dnl_lsb"], -0.4, places=9)
        self.assertAlmostEqual(figures["max_step_lsb"], 1.4, places=9)
        self.assertEqual(figures["max_step_code"], -24)
        figures = measure.trimlin_figures(dac(0.0, 0.36, {15: 1.4, 20: 0.6, -16: 0.7, -24: 1.3}))
        self.assertAlmostEqual(figures["carry_dnl_lsb"], 0.4, places=9)
        self.assertEqual(figures["max_step_code"], 15)

    def test_reversed_dac_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trimlin_figures(dac(0.0, -0.36))

    def test_missing_code_fails(self):
        offsets = dac()
        del offsets[-16]
        with self.assertRaises(measure.MeasureError):
            measure.trimlin_figures(offsets)

    def test_code_zero_is_the_mean_of_its_slots(self):
        slots = slots_of(dac(0.2))
        slots[32] = 0.21
        self.assertAlmostEqual(measure.trimlin_offsets(slots)[0], 0.205, places=9)
        self.assertEqual(measure.slot_code(31), -31)
        self.assertEqual(measure.slot_code(33), 1)


class Bench(unittest.TestCase):
    def test_every_slot_is_read(self):
        offsets = dac(-0.25, 0.37, {15: 1.5, 23: 0.5})
        with tempfile.TemporaryDirectory() as folder:
            write_counter_run(folder, slots_of(offsets))
            figures = measure.bench_trimlin(folder)
            slots = measure.read_trimlin_offsets(os.path.join(folder, measure.TRIMLIN_OFFSETS))
        self.assertAlmostEqual(figures["lsb_mv"], 0.37, places=6)
        self.assertAlmostEqual(figures["max_step_lsb"], 1.5, places=5)
        self.assertAlmostEqual(figures["carry_dnl_lsb"], 0.5, places=5)
        self.assertAlmostEqual(figures["offset_mv"], -0.25, places=5)
        self.assertEqual(sorted(figures), ["carry_dnl_lsb", "lsb_mv", "max_step_lsb", "offset_mv"])
        for got, wanted in zip(slots, slots_of(offsets)):
            self.assertAlmostEqual(got, wanted, places=5)

    def test_swapped_pins_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_counter_run(folder, slots_of(dac()), pin_order=(5, 4, 3, 2, 0, 1))
            with self.assertRaises(measure.MeasureError):
                measure.bench_trimlin(folder)

    def test_run_cut_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_counter_run(folder, slots_of(dac()), count=40)
            with self.assertRaises(measure.MeasureError):
                measure.bench_trimlin(folder)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_trimlin(folder)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_counter_run(folder, slots_of(dac()))
            with open(os.path.join(folder, "trimlin.txt"), "a") as handle:
                handle.write(" 7.2e-05 nan 1.8 1.8 1.8 1.8 1.8 1.8\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_trimlin(folder)


class OffsetsFile(unittest.TestCase):
    def test_round_trip(self):
        slots = slots_of(dac(0.1))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, measure.TRIMLIN_OFFSETS)
            measure.write_trimlin_offsets(path, slots)
            read = measure.read_trimlin_offsets(path)
        for got, wanted in zip(read, slots):
            self.assertAlmostEqual(got, wanted, places=6)

    def test_garbled_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_trimlin_offsets(os.path.join(CASES, "trimlin_offsets_garbled.csv"))

    def test_wrong_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_trimlin_offsets(os.path.join(CASES, "trimlin_offsets_wrong_code.csv"))

    def test_short_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_trimlin_offsets(os.path.join(CASES, "trimlin_offsets_short.csv"))


class Residual(unittest.TestCase):
    def test_ideal_dac_leaves_no_gap(self):
        # LSB / 2 = 0.18 mV is inside 0.25 mV, so every offset within the span is reached
        inside, beyond = trimlin.residual_fraction(dac(0.1, 0.36), 1.6)
        self.assertEqual(inside, 0.0)
        # beyond 31 LSB + 0.25 mV = 11.41 mV on either side
        self.assertAlmostEqual(beyond, math.erfc(11.41 / 1.6 / math.sqrt(2)), delta=1e-15)

    def test_one_gap_of_known_width(self):
        # The carry from 15 to 16 is 0.66 mV: code 15 reaches x from -5.65 to -5.15 mV and code 16 from
        # -6.31 to -5.81 mV. The gap of 0.16 mV at sigma 1.6 mV holds Q(3.53125) - Q(3.63125)
        # = 2.06800e-4 - 1.41026e-4 = 6.5774e-5 of the parts.
        offsets = dac(0.0, 0.36, {15: 0.66 / 0.36})
        gaps, _ = trimlin.residual_gaps(offsets)
        self.assertEqual(len(gaps), 1)
        self.assertAlmostEqual(gaps[0][0], -5.81, places=9)
        self.assertAlmostEqual(gaps[0][1], -5.65, places=9)
        inside, _ = trimlin.residual_fraction(offsets, 1.6)
        self.assertAlmostEqual(inside, 6.5774e-5, delta=0.0005e-5)

    def test_gap_on_the_negative_side(self):
        # the same carry mirrored: the gap lies at +5.65 to +5.81 mV and holds the same share
        offsets = dac(0.0, 0.36, {-16: 0.66 / 0.36})
        gaps, _ = trimlin.residual_gaps(offsets)
        self.assertAlmostEqual(gaps[0][0], 5.65, places=9)
        self.assertAlmostEqual(gaps[0][1], 5.81, places=9)
        inside, _ = trimlin.residual_fraction(offsets, 1.6)
        self.assertAlmostEqual(inside, 6.5774e-5, delta=0.0005e-5)

    def test_wide_lsb_leaves_a_gap_at_every_step(self):
        # LSB 0.6 mV: 62 gaps of 0.1 mV
        gaps, _ = trimlin.residual_gaps(dac(0.0, 0.6))
        self.assertEqual(len(gaps), 62)
        self.assertTrue(all(abs(stop - start - 0.1) < 1e-9 for start, stop in gaps))

    def test_no_sigma_fails(self):
        with self.assertRaises(trimlin.SummaryError):
            trimlin.residual_fraction(dac(), 0.0)


def sample_set(count=30):
    """Code-0 offsets of +-1.5 mV in turn; sample 7 has the long positive carry, sample 12 the short negative one."""
    samples = {}
    for sample in range(1, count + 1):
        steps = {}
        if sample == 7:
            steps = {15: 1.45, 20: 0.55}
        if sample == 12:
            steps = {-16: 0.5, -20: 1.5}
        samples[sample] = slots_of(dac(1.5 if sample % 2 else -1.5, 0.36, steps))
    return samples


class Summary(unittest.TestCase):
    def test_figures_over_the_samples(self):
        summary = trimlin.summarise(sample_set())
        self.assertAlmostEqual(summary["sigma_mv"], 1.5 * math.sqrt(30 / 29), places=9)
        self.assertAlmostEqual(summary["mean_mv"], 0.0, places=9)
        self.assertAlmostEqual(summary["max_step_lsb"], 1.5, places=9)
        self.assertEqual(summary["max_step_sample"], 12)
        self.assertEqual(summary["max_step_code"], -20)
        self.assertAlmostEqual(summary["carry_low_lsb"], -0.5, places=9)
        self.assertAlmostEqual(summary["carry_high_lsb"], 0.45, places=9)
        self.assertAlmostEqual(summary["carry_worst_lsb"], -0.5, places=9)
        self.assertEqual(summary["carry_worst_sample"], 12)
        self.assertAlmostEqual(summary["carry_step_low_lsb"], 0.5, places=9)
        self.assertAlmostEqual(summary["carry_step_high_lsb"], 1.45, places=9)
        self.assertAlmostEqual(summary["carry_step_low_mv"], 0.18, places=9)
        self.assertAlmostEqual(summary["carry_step_high_mv"], 0.522, places=9)

    def test_worst_carry_in_the_other_order(self):
        samples = sample_set()
        samples[7] = slots_of(dac(1.5, 0.36, {15: 1.55, 20: 0.45}))
        samples[12] = slots_of(dac(-1.5, 0.36, {-16: 0.6, -20: 1.4}))
        summary = trimlin.summarise(samples)
        self.assertAlmostEqual(summary["carry_worst_lsb"], 0.55, places=9)
        self.assertEqual(summary["carry_worst_sample"], 7)
        self.assertEqual(summary["max_step_sample"], 7)

    def test_share_is_the_mean_over_samples(self):
        # one sample of 30 has the 0.16 mV gap of the hand-worked case
        samples = {sample: slots_of(dac(1.5 if sample % 2 else -1.5)) for sample in range(1, 31)}
        samples[3] = slots_of(dac(1.5, 0.36, {15: 0.66 / 0.36, 20: 2 - 0.66 / 0.36}))
        summary = trimlin.summarise(samples)
        sigma = summary["sigma_mv"]
        gap = trimlin.normal_mass(-5.81, -5.65, sigma)
        self.assertGreater(gap, 0)
        self.assertAlmostEqual(summary["gap_fraction"], gap / 30, delta=1e-12)


class Runs(unittest.TestCase):
    def write_runs(self, folder, samples):
        for sample, slots in samples.items():
            run = os.path.join(folder, f"tt_sample_{sample}")
            os.makedirs(run)
            measure.write_trimlin_offsets(os.path.join(run, measure.TRIMLIN_OFFSETS), slots)

    def test_every_sample_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, sample_set())
            samples = trimlin.read_samples(folder, 30)
        self.assertEqual(sorted(samples), list(range(1, 31)))
        self.assertAlmostEqual(samples[12][0], -1.5, places=6)

    def test_missing_sample_fails(self):
        samples = sample_set()
        del samples[17]
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, samples)
            with self.assertRaises(trimlin.SummaryError):
                trimlin.read_samples(folder, 30)

    def test_missing_offsets_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, sample_set())
            os.remove(os.path.join(folder, "tt_sample_5", measure.TRIMLIN_OFFSETS))
            with self.assertRaises(trimlin.SummaryError):
                trimlin.read_samples(folder, 30)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, sample_set())
            shutil.copy(os.path.join(CASES, "trimlin_offsets_garbled.csv"),
                        os.path.join(folder, "tt_sample_9", measure.TRIMLIN_OFFSETS))
            with self.assertRaises(trimlin.SummaryError):
                trimlin.read_samples(folder, 30)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(trimlin.SummaryError):
                trimlin.read_samples(os.path.join(folder, "trimlin"), 30)


if __name__ == "__main__":
    unittest.main()
