"""Known-answer tests of the device-voltage bench"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import stress  # noqa: E402
from command import BenchError  # noqa: E402
from netlist import subcircuits  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def case_devices(cells="stress_cells.spice"):
    instance, nodes = stress.dut_nodes(read("stress_deck.sp"))
    return stress.transistors(subcircuits(read(cells)), instance, nodes)


# EN ramps up with the supply, falls at 12 us and rises at 22 us with 1 ns edges, as in the bench.
# Node A carries 100 ns triangles whose peaks are known in each window, and one larger peak at
# 10.5 us, before the entry window opens at 11 us; B sits at 0.1 V, C dips below VSS at 13 us.
SYNTHETIC = """* synthetic waveforms for the device-voltage windows
vdd VDD 0 pwl(0 0 1u 1.8)
ven EN 0 pwl(0 0 1u 1.8 12u 1.8 12.001u 0 22u 0 22.001u 1.8)
vin VIN 0 1.2
vout VOUT 0 pwl(0 1.2 12u 1.2 12.5u 0 22u 0 23u 1.2)
va A 0 pwl(0 0.1 10.45u 0.1 10.5u 2.6 10.55u 0.1 12.45u 0.1 12.5u 2.1 12.55u 0.1
+ 17.95u 0.1 18u 1.6 18.05u 0.1 24.95u 0.1 25u 1.8 25.05u 0.1)
vb B 0 0.1
vc C 0 pwl(0 0 12.95u 0 13u -1.9 13.05u 0 27.95u 0 28u 0.4 28.05u 0)
"""


class Netlist(unittest.TestCase):
    def test_instance_and_nodes(self):
        instance, nodes = stress.dut_nodes(read("stress_deck.sp"))
        self.assertEqual(instance, "xdut")
        self.assertEqual(nodes, ["vdd", "0", "in", "out", "en"])

    def test_two_instances_fail(self):
        deck = read("stress_deck.sp").replace("xdut VDD", "xtwo VDD 0 IN OUT EN refbuf\nxdut VDD")
        with self.assertRaises(BenchError):
            stress.dut_nodes(deck)

    def test_no_instance_fails(self):
        with self.assertRaises(BenchError):
            stress.dut_nodes(read("stress_deck.sp").replace(" refbuf\n", " other\n"))

    def test_transistors_in_ngspice_names(self):
        devices = {device["name"]: device for device in case_devices()}
        self.assertEqual(sorted(devices), ["xdut.xleaf.x0", "xdut.xleaf.x1", "xdut.xleaf.x2",
                                           "xdut.xleaf.xnest.x0", "xdut.xtop.x0", "xdut.xtop.x1"])
        self.assertEqual(devices["xdut.xleaf.x0"]["nodes"],
                         {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"})
        self.assertEqual(devices["xdut.xleaf.xnest.x0"]["nodes"],
                         {"d": "xdut.xleaf.inner", "g": "xdut.xleaf.inner", "s": "vdd", "b": "vdd"})
        self.assertEqual(devices["xdut.xtop.x0"]["model"], "sky130_fd_pr__pfet_01v8")

    def test_other_voltage_class_fails(self):
        with self.assertRaises(BenchError):
            case_devices("stress_cells_thick.spice")

    def test_unknown_device_fails(self):
        cells = read("stress_cells.spice").replace("Cw0 OUT VSS 1e-15", "Q0 OUT IN VSS qmodel")
        instance, nodes = stress.dut_nodes(read("stress_deck.sp"))
        with self.assertRaises(BenchError):
            stress.transistors(subcircuits(cells), instance, nodes)

    def test_pairs_once_and_never_a_net_with_itself(self):
        pairs = stress.node_pairs(case_devices())
        self.assertEqual(len(pairs), len(set(pairs)))
        self.assertTrue(all(first < second for first, second in pairs))
        # the shorted dummy xtop.x1 adds only OUT against VDD
        self.assertIn(("out", "vdd"), pairs)
        self.assertNotIn(("vdd", "vdd"), pairs)


class Log(unittest.TestCase):
    def write(self, folder, lines):
        path = os.path.join(folder, "stress.log")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_reads_maxima_and_readings(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, ["ngspice says hello", "reading vin_run 1.2", "reading vout_run 1.21",
                                       "reading vout_end 1.2101", "stress 1 0.5 0.6 0.7", "stress 0 1.5 1.6 1.7"])
            maxima, readings = stress.read_log(path, 2)
        self.assertEqual(maxima, {0: [1.5, 1.6, 1.7], 1: [0.5, 0.6, 0.7]})
        self.assertAlmostEqual(readings["vout_run"], 1.21)

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            stress.read_log(os.path.join(CASES, "stress_log_garbled.txt"), 2)

    def test_missing_pair_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, ["stress 0 1.5 1.6 1.7"])
            with self.assertRaises(BenchError):
                stress.read_log(path, 2)

    def test_pair_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, ["stress 0 1.5 1.6 1.7", "stress 0 1.5 1.6 1.7"])
            with self.assertRaises(BenchError):
                stress.read_log(path, 2)


class Worst(unittest.TestCase):
    DEVICES = [
        {"name": "m1", "model": "nfet", "nodes": {"d": "a", "g": "b", "s": "0", "b": "0"}},
        {"name": "m2", "model": "pfet", "nodes": {"d": "b", "g": "c", "s": "vdd", "b": "vdd"}},
    ]

    def check(self, first, second):
        pairs = stress.node_pairs(self.DEVICES)
        maxima = {index: [0.1, 0.1, 0.1] for index in range(len(pairs))}
        maxima[pairs.index(("a", "b"))] = [first, 0.2, 0.3]
        maxima[pairs.index(("b", "c"))] = [second, 0.2, 0.9]
        return stress.worst(self.DEVICES, pairs, maxima)

    def test_larger_in_either_order(self):
        found = self.check(2.0, 1.0)
        self.assertEqual(found["entry"][:2], (2.0, "m1"))
        self.assertEqual(found["entry"][3], "dg")
        found = self.check(1.0, 2.0)
        self.assertEqual(found["entry"][:2], (2.0, "m2"))
        self.assertEqual(found["wake"][:2], (0.9, "m2"))

    def test_readings(self):
        stress.check_readings({"vin_run": 1.2, "vout_run": 1.211, "vout_end": 1.2112})
        with self.assertRaises(BenchError):
            stress.check_readings({"vin_run": 1.2, "vout_run": 0.2, "vout_end": 0.2})
        with self.assertRaises(BenchError):
            stress.check_readings({"vin_run": 1.2, "vout_run": 1.2, "vout_end": 0.0})
        with self.assertRaises(BenchError):
            stress.check_readings({"vin_run": 1.2, "vout_run": 1.2})


class Windows(unittest.TestCase):
    """The bench's own control block on known waveforms, through ngspice."""

    def test_known_maxima(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is missing")
        with open(stress.DECK) as handle:
            control = handle.read().partition("\n.control\n")[2]
        pairs = [("a", "b"), ("0", "c")]
        saves, measures = stress.control_lines(pairs)
        text = stress.insert_lines(SYNTHETIC + ".control\n" + control, saves, measures)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "stress.sp"), "w") as handle:
                handle.write(text)
            with open(os.path.join(folder, "stress.log"), "w") as log:
                subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               timeout=120, check=True)
            maxima, readings = stress.read_log(os.path.join(folder, "stress.log"), len(pairs))
        stress.check_readings(readings)
        for got, want in zip(maxima[0], [2.0, 1.5, 1.7]):
            self.assertAlmostEqual(got, want, places=3)
        for got, want in zip(maxima[1], [1.9, 0.0, 0.4]):
            self.assertAlmostEqual(got, want, places=3)


if __name__ == "__main__":
    unittest.main()
