"""Known-answer tests of the model bench's measurements and readers"""

import importlib.util
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import measure  # noqa: E402

# load by path, since the model/ folder of the project has the same name
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_lines(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def icarus_steps(tau_up, tau_down):
    """The step bench's table as the Icarus bench writes it: up at 8 us, down at 10 us, from the mid-edges."""
    rows = []
    for index in range(int(12e-6 / 0.5e-9) + 1):
        t = index * 0.5e-9
        if t < 8.0005e-6:
            value = 1.1
        elif t < 10.0005e-6:
            value = 1.2 - 0.1 * math.exp(-(t - 8.0005e-6) / tau_up)
        else:
            value = 1.1 + 0.1 * math.exp(-(t - 10.0005e-6) / tau_down)
        rows.append((t, value))
    return rows


def logarithmic(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


class SettleError(unittest.TestCase):
    def test_up_is_worse(self):
        model = {"settle_up_ns": 110.0, "settle_dn_ns": 95.0}
        transistors = {"settle_up_ns": 100.0, "settle_dn_ns": 100.0}
        self.assertAlmostEqual(bench.settle_error(model, transistors), 10.0, places=9)

    def test_down_is_worse(self):
        model = {"settle_up_ns": 95.0, "settle_dn_ns": 110.0}
        transistors = {"settle_up_ns": 100.0, "settle_dn_ns": 100.0}
        self.assertAlmostEqual(bench.settle_error(model, transistors), 10.0, places=9)

    def test_each_edge_against_its_own(self):
        # a swapped pair of transistor times would give 50 and 33 percent
        model = {"settle_up_ns": 66.0, "settle_dn_ns": 99.0}
        transistors = {"settle_up_ns": 60.0, "settle_dn_ns": 100.0}
        self.assertAlmostEqual(bench.settle_error(model, transistors), 10.0, places=9)

    def test_model_faster_counts_as_error(self):
        model = {"settle_up_ns": 50.0, "settle_dn_ns": 100.0}
        transistors = {"settle_up_ns": 100.0, "settle_dn_ns": 100.0}
        self.assertAlmostEqual(bench.settle_error(model, transistors), 50.0, places=9)

    def test_zero_transistor_time_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.settle_error({"settle_up_ns": 1.0, "settle_dn_ns": 1.0}, {"settle_up_ns": 0.0, "settle_dn_ns": 1.0})


class StepTable(unittest.TestCase):
    def test_icarus_table_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write_lines(folder, "step.txt", ["time", "v(vout)"], icarus_steps(10e-9, 20e-9))
            figures = measure.bench_step(folder)
        # ln(1000) tau to 100 uV of a 100 mV step
        self.assertAlmostEqual(figures["settle_up_ns"], 1e9 * math.log(1000) * 10e-9, delta=0.6)
        self.assertAlmostEqual(figures["settle_dn_ns"], 1e9 * math.log(1000) * 20e-9, delta=0.6)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "model_step_garbled.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "step.txt"), "w") as handle:
                handle.write(text)
            with self.assertRaises(measure.MeasureError):
                measure.bench_step(folder)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_step(folder)


class ReadPrint(unittest.TestCase):
    def test_known_values(self):
        values = bench.read_print(os.path.join(CASES, "model_ac_op.txt"), ["v(x1a)", "v(outa)"])
        self.assertAlmostEqual(values["v(x1a)"], 0.67643053138, places=12)
        self.assertAlmostEqual(values["v(outa)"], 1.1999958850, places=12)

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.read_print(os.path.join(CASES, "model_ac_op_garbled.txt"), ["v(x1a)"])

    def test_missing_name_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.read_print(os.path.join(CASES, "model_ac_op.txt"), ["v(x1a)", "v(x1d)"])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.read_print(os.path.join(CASES, "model_no_such_file.txt"), ["v(x1a)"])


class Fits(unittest.TestCase):
    def test_one_pole_known_answer(self):
        frequency = logarithmic(1.0, 1e9)
        response = [300e-6 / (1 + 1j * f / 80e6) for f in frequency]
        with tempfile.TemporaryDirectory() as folder:
            path = write_lines(folder, "gm.txt", ["frequency", "gm", "gm"],
                               [(f, r.real, r.imag) for f, r in zip(frequency, response)])
            frequency, response = bench.read_complex(path)
        dc, pole = bench.fit_pole(frequency, response, 1e6, 30e6)
        self.assertAlmostEqual(dc / 300e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(pole / 80e6, 1.0, delta=1e-4)

    def test_leading_phase_fails(self):
        frequency = logarithmic(1.0, 1e9)
        response = [300e-6 * (1 + 1j * f / 80e6) for f in frequency]
        with self.assertRaises(measure.MeasureError):
            bench.fit_pole(frequency, response, 1e6, 30e6)

    def test_sweep_starting_high_fails(self):
        frequency = logarithmic(1e5, 1e9)
        response = [300e-6 / (1 + 1j * f / 80e6) for f in frequency]
        with self.assertRaises(measure.MeasureError):
            bench.fit_pole(frequency, response, 1e6, 30e6)

    def test_highpass_known_answer(self):
        frequency = logarithmic(1e3, 1e9)
        response = []
        for f in frequency:
            s = 2j * math.pi * f * 61e-9
            response.append(0.017 * s / (1 + s))
        share, recovery = bench.fit_highpass(frequency, response, 100e3, 3e6)
        self.assertAlmostEqual(share / 0.017, 1.0, delta=1e-6)
        self.assertAlmostEqual(recovery / 61e-9, 1.0, delta=1e-6)

    def test_lowpass_is_no_highpass(self):
        frequency = logarithmic(1e3, 1e9)
        response = [0.017 / (1 + 2j * math.pi * f * 61e-9) for f in frequency]
        with self.assertRaises(measure.MeasureError):
            bench.fit_highpass(frequency, response, 100e3, 3e6)

    def test_capacitance_and_conductance(self):
        frequency = logarithmic(1e5, 1e8)
        admittance = [470e-6 + 2j * math.pi * f * 150e-15 for f in frequency]
        self.assertAlmostEqual(bench.mean_capacitance(frequency, admittance, 1e6, 30e6) / 150e-15, 1.0, delta=1e-9)
        self.assertAlmostEqual(bench.mean_conductance(frequency, admittance, 1e6, 30e6) / 470e-6, 1.0, delta=1e-9)

    def test_empty_band_fails(self):
        frequency = logarithmic(1e5, 1e8)
        with self.assertRaises(measure.MeasureError):
            bench.mean_capacitance(frequency, [1j] * len(frequency), 2e8, 1e9)


class Curvature(unittest.TestCase):
    def test_triode_known_answer(self):
        rest = 0.676
        voltage = [rest + 0.005 * index for index in range(-9, 10)]
        current = [470e-6 * ((v - rest) - (v - rest) ** 2 / (2 * 0.12)) for v in voltage]
        conductance, margin = bench.curvature(voltage, current, rest, 0.04)
        self.assertAlmostEqual(conductance / 470e-6, 1.0, delta=1e-9)
        self.assertAlmostEqual(margin / 0.12, 1.0, delta=1e-9)

    def test_reversed_current_fails(self):
        rest = 0.676
        voltage = [rest + 0.005 * index for index in range(-9, 10)]
        current = [-470e-6 * ((v - rest) - (v - rest) ** 2 / (2 * 0.12)) for v in voltage]
        with self.assertRaises(measure.MeasureError):
            bench.curvature(voltage, current, rest, 0.04)

    def test_too_few_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            bench.curvature([0.6, 0.7], [0.0, 1e-5], 0.65, 0.04)


class Netlist(unittest.TestCase):
    def test_core_and_probe(self):
        core, probe = bench.core_subckt(os.path.join(CASES, "model_cells.spice"))
        self.assertTrue(core.startswith(".subckt refbuf_core VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC\n"))
        self.assertNotIn("refbuf_bias", core)
        self.assertTrue(probe.startswith(".subckt refbuf_core_probe VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC x1 z\n"))
        self.assertTrue(probe.rstrip().endswith(".ends refbuf_core_probe"))
        self.assertEqual(core.count("\n"), probe.count("\n"))

    def test_miller_capacitor(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells.spice"))
        (width, length), wiring = bench.miller_capacitor(core)
        self.assertEqual((width, length), (42.0, 43.0))
        self.assertAlmostEqual(wiring, 33e-15, delta=1e-20)

    def test_mz_fingers(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells.spice"))
        fingers = bench.mz_fingers(core, {"x0": "xm8", "x1": "xmz", "x2": "xmz"})
        self.assertEqual(len(fingers), 2)
        self.assertTrue(fingers[0].startswith("X1 NZ NVZ NX NVA sky130_fd_pr__nfet_01v8_lvt"))
        with self.assertRaises(bench.BenchError):
            bench.mz_fingers(core, {"x0": "xm8"})

    def test_no_net_z_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.core_subckt(os.path.join(CASES, "model_cells_no_z.spice"))

    def test_two_mims_fail(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells_two_mims.spice"))
        with self.assertRaises(bench.BenchError):
            bench.miller_capacitor(core)

    def test_missing_netlist_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.core_subckt(os.path.join(CASES, "model_no_such_cells.spice"))


if __name__ == "__main__":
    unittest.main()
