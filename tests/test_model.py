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
            figures = measure.settling_table(folder)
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
                measure.settling_table(folder)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.settling_table(folder)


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
        self.assertTrue(probe.startswith(".subckt refbuf_core_probe VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC "
                                         "x1 z xnuller_vz xnuller_va\n"))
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

    def test_trim_mim_is_not_the_miller(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells_trim.spice"))
        (width, length), wiring = bench.miller_capacitor(core)
        self.assertEqual((width, length), (42.0, 43.0))
        self.assertAlmostEqual(wiring, 32e-15, delta=1e-20)

    def test_no_miller_fails(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells_trim.spice"))
        with self.assertRaises(bench.BenchError):
            bench.miller_capacitor(core.replace("X6 z OUT", "X6 z VSS"))

    def test_trim_devices_have_no_role(self):
        core, _ = bench.core_subckt(os.path.join(CASES, "model_cells_trim.spice"))
        self.assertEqual(roles_of(core), {"x0": "xm8", "x1": "xmz", "x2": "xmz", "x3": None, "x4": None})


def roles_of(core):
    """Roles of the transistors of a flat core, as the bench reads them."""
    roles = {}
    for line in core.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sky130_fd_pr__") and "fet" in fields[5]:
            net = bench.optable.net
            roles[fields[0].lower()] = bench.optable.role(net(fields[1]), net(fields[2]), net(fields[3]), fields[5])
    return roles


class Hierarchy(unittest.TestCase):
    def setUp(self):
        self.core, self.probe = bench.core_subckt(os.path.join(CASES, "model_cells_hierarchy.spice"))

    def test_flat_nets_as_extracted(self):
        lines = self.core.splitlines()
        self.assertEqual(lines[0], ".subckt refbuf_core VDD VSS INP INN OUT VBP VBN TRIM5")
        self.assertIn("XM2_xstage1 xstage1_fb INP xstage1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 "
                      "ad=5.8 as=8.7 pd=41.16 ps=61.74", lines)
        self.assertIn("XMA5_xstage1_xtrim xstage1_xtrim_ot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 "
                      "ad=0.58 as=0.58 pd=4.58 ps=4.58", lines)
        self.assertIn("XSB_xstage1_xtrim xstage1_fb TRIM5 xstage1_xtrim_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 "
                      "nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58", lines)
        self.assertIn("XMZ_xnuller x1 xnuller_vz z xnuller_va sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 "
                      "ad=1.74 as=3.48 pd=12.58 ps=25.16", lines)
        self.assertEqual(len(lines), 15)
        self.assertTrue(self.probe.startswith(".subckt refbuf_core_probe VDD VSS INP INN OUT VBP VBN TRIM5 "
                                              "x1 z xnuller_vz xnuller_va\n"))

    def test_miller_by_its_nets(self):
        (width, length), wiring = bench.miller_capacitor(self.core)
        self.assertEqual((width, length), (42.0, 43.0))
        self.assertAlmostEqual(wiring, 2e-15, delta=1e-21)

    def test_roles_leave_the_trim_out(self):
        self.assertEqual(roles_of(self.core), {
            "xm2_xstage1": "xm2", "xm5_xstage1": "xm5", "xm4c_xstage1": "xm4c", "xma2_xstage1_xtrim": None,
            "xma5_xstage1_xtrim": None, "xsb_xstage1_xtrim": None, "xm8": "xm8", "xm12_xnuller": "xm12",
            "xmz_xnuller": "xmz"})

    def test_mz_fingers(self):
        fingers = bench.mz_fingers(self.core, roles_of(self.core))
        self.assertEqual(fingers, ["XMZ_xnuller NX NVZ NZ NVA sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 "
                                   "ad=1.74 as=3.48 pd=12.58 ps=25.16"])

    def test_port_count_mismatch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            with open(os.path.join(CASES, "model_cells_hierarchy.spice")) as source:
                text = source.read().replace("xnuller VDD VSS X1 Z VBP refbuf_nuller",
                                             "xnuller VDD VSS X1 Z refbuf_nuller")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(bench.BenchError):
                bench.core_subckt(path)

    def test_values_with_suffixes(self):
        self.assertAlmostEqual(bench.spice_number("3.2e-14"), 3.2e-14, delta=1e-24)
        self.assertAlmostEqual(bench.spice_number("32f"), 32e-15, delta=1e-24)
        self.assertAlmostEqual(bench.spice_number("1.5meg"), 1.5e6, delta=1e-6)
        self.assertAlmostEqual(bench.spice_number("2m"), 2e-3, delta=1e-15)
        with self.assertRaises(bench.BenchError):
            bench.spice_number("2x3")


class Decks(unittest.TestCase):
    def test_fill_places_includes_and_parameters(self):
        lines = bench.fill("model_mz.sp", ["header.spice", "mz_fingers.spice"], {"x1_rest": 0.5}).splitlines()
        self.assertEqual(lines[0], "* refbuf model parameters: MZ curvature")
        self.assertEqual(lines[1:3], [".include header.spice", ".include mz_fingers.spice"])
        # the run's value comes after the deck's default, so it wins
        default = next(index for index, line in enumerate(lines) if line.startswith(".param x1_rest="))
        self.assertLess(default, lines.index(".param x1_rest=0.5"))
        self.assertLess(lines.index(".param x1_rest=0.5"), lines.index(".control"))
        self.assertEqual(lines[-1], ".end")

    def test_every_deck_fills(self):
        for deck in ("model_op.sp", "model_ac.sp", "model_mz.sp", "model_step.sp", "model_trim.sp", "model_wake.sp"):
            text = bench.fill(deck, ["header.spice"], {})
            self.assertEqual(text.count(".control"), 1, deck)

    def test_deck_without_control_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fill(os.path.join(CASES, "model_deck_no_control.sp"), [], {})


class DeviceSums(unittest.TestCase):
    ROLES = {"xm5_xstage1": "xm5", "xm8_xstage2": "xm8", "xm9_xstage2": "xm9", "x12": "xm9", "xma5_xstage1_xtrim": None}

    @staticmethod
    def values(current, gm, gds):
        return {"id": current, "gm": gm, "gds": gds}

    def test_sums_over_fingers(self):
        devices = {
            "xcore.xm5_xstage1": self.values(29e-6, 3e-4, 1e-7),
            "xcore.xm8_xstage2": self.values(194e-6, 2.1e-3, 1e-5),
            "xcore.xm9_xstage2": self.values(-100e-6, 1e-3, 1e-5),
            "xcore.x12": self.values(-94e-6, 1.1e-3, 2e-5),
            "xcore.xma5_xstage1_xt": self.values(1e-6, 1e-5, 1e-8),
            "xbias.xmn3": self.values(5e-6, 1e-5, 1e-8),
        }
        sums = bench.device_sums(devices, self.ROLES)
        self.assertAlmostEqual(sums["xm5"]["id"], 29e-6, delta=1e-15)
        self.assertAlmostEqual(sums["xm9"]["id"], 194e-6, delta=1e-15)
        self.assertAlmostEqual(sums["xm9"]["gds"], 3e-5, delta=1e-15)
        self.assertEqual(set(sums), {"xm5", "xm8", "xm9"})

    def test_cut_name_fails(self):
        # ngspice's table cut the name of one finger of M9
        devices = {
            "xcore.xm5_xstage1": self.values(29e-6, 3e-4, 1e-7),
            "xcore.xm8_xstage2": self.values(194e-6, 2.1e-3, 1e-5),
            "xcore.xm9_xstag": self.values(-100e-6, 1e-3, 1e-5),
            "xcore.x12": self.values(-94e-6, 1.1e-3, 2e-5),
        }
        with self.assertRaises(bench.BenchError):
            bench.device_sums(devices, self.ROLES)


def offset_table(offsets, switch=None, settle=0.3e-6, drift=0.0, stop=15e-6):
    """Time, VOUT and VIN at VIN 1.2 V: VOUT - VIN starts at offsets[0] and moves to offsets[1] at switch."""
    times, vout = [], []
    for index in range(int(round(stop / 10e-9)) + 1):
        t = index * 10e-9
        if switch is None or t < switch:
            value = offsets[0] * (1 - math.exp(-t / settle))
        else:
            value = offsets[0] + (offsets[1] - offsets[0]) * (1 - math.exp(-(t - switch) / settle))
        times.append(t)
        vout.append(1.2 + value + drift * t)
    return times, vout, [1.2] * len(times)


class TrimReadings(unittest.TestCase):
    def test_settled_offset_known_answer(self):
        times, vout, vin = offset_table([-4e-6])
        self.assertAlmostEqual(bench.settled_offset(times, vout, vin, times[-1]), -4e-6, delta=1e-9)

    def test_two_readings_of_one_run(self):
        times, vout, vin = offset_table([-4e-6, -11.16e-3], switch=15e-6, stop=30e-6)
        self.assertAlmostEqual(bench.settled_offset(times, vout, vin, 15e-6), -4e-6, delta=1e-9)
        self.assertAlmostEqual(bench.settled_offset(times, vout, vin, 30e-6), -11.16e-3, delta=1e-9)

    def test_drifting_run_fails(self):
        # 4 V/s moves VOUT by 20 uV in 5 us
        times, vout, vin = offset_table([-4e-6], drift=4.0)
        with self.assertRaises(measure.MeasureError):
            bench.settled_offset(times, vout, vin, times[-1])

    def test_short_run_fails(self):
        times, vout, vin = offset_table([-4e-6], stop=8e-6)
        with self.assertRaises(measure.MeasureError):
            bench.settled_offset(times, vout, vin, times[-1])

    def test_table_known_answer(self):
        times, vout, vin = offset_table([5.75e-3])
        with tempfile.TemporaryDirectory() as folder:
            path = write_lines(folder, "trim_16.txt", ["time", "v(vout)", "v(vin)"], zip(times, vout, vin))
            self.assertAlmostEqual(bench.table_offsets(path, [None])[0], 5.75e-3, delta=1e-9)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.table_offsets(os.path.join(CASES, "model_trim_garbled.txt"), [None])

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.table_offsets(os.path.join(CASES, "model_no_such_trim.txt"), [None])

    def test_lsb_known_answer(self):
        self.assertAlmostEqual(bench.trim_lsb({0: -4e-6, 16: 5.7488e-3, -31: -11.176e-3}), 0.35955e-3, delta=1e-9)

    def test_lsb_of_a_wrong_sign_fails(self):
        # sign 1 that lowers VOUT, as with the steering pair swapped
        with self.assertRaises(measure.MeasureError):
            bench.trim_lsb({0: -4e-6, 16: -5.76e-3})

    def test_lsb_without_code_16_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.trim_lsb({0: -4e-6, -31: -11.176e-3})

    def test_error_known_answer(self):
        transistors = {0: -4e-6, 16: 5.7488e-3, -31: -11.176e-3}
        model = {0: 4e-6, -31: -11.146e-3}
        self.assertAlmostEqual(bench.trim_error(model, transistors), 0.022e-3, delta=1e-9)
        self.assertAlmostEqual(bench.trim_error(transistors, model), 0.022e-3, delta=1e-9)

    def test_model_of_the_wrong_sign_reads_twice_the_shift(self):
        transistors = {0: 0.0, -31: -11.16e-3}
        model = {0: 0.0, -31: 11.16e-3}
        self.assertAlmostEqual(bench.trim_error(model, transistors), 22.32e-3, delta=1e-9)

    def test_model_of_twice_the_lsb(self):
        transistors = {0: 0.0, -31: -11.16e-3}
        model = {0: 0.0, -31: -22.32e-3}
        self.assertAlmostEqual(bench.trim_error(model, transistors), 11.16e-3, delta=1e-9)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.trim_error({0: 0.0}, {0: 0.0, -31: -11.16e-3})


if __name__ == "__main__":
    unittest.main()
