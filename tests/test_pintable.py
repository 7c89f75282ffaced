"""Known-answer tests of the datasheet's pin table"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import pintable  # noqa: E402

CASES = os.path.join(HERE, "cases")


class PinPlaces(unittest.TestCase):
    def setUp(self):
        self.size, self.origin, self.pins = pintable.read_lef(os.path.join(CASES, "pins_known.lef"))

    def test_size_and_origin(self):
        self.assertEqual(self.size, (20.0, 10.0))
        self.assertEqual(self.origin, (1.0, 2.0))

    def test_each_side(self):
        places = pintable.pin_places(self.size, self.origin, self.pins, ["VIN", "EN", "TRIM0", "ATB"])
        # the origin shifts every shape by (1, 2) into the macro's own coordinates
        self.assertEqual(places["VIN"][0], "right")
        self.assertAlmostEqual(places["VIN"][1], 5.3)
        self.assertEqual(places["EN"][0], "left")
        self.assertAlmostEqual(places["EN"][1], 2.65)
        self.assertEqual(places["TRIM0"], ("bottom", 6.15, "met3"))
        self.assertEqual(places["ATB"][0], "top")
        self.assertAlmostEqual(places["ATB"][1], 12.3)

    def test_pin_inside_fails(self):
        with self.assertRaises(pintable.PinError):
            pintable.pin_places(self.size, self.origin, self.pins, ["INNER"])

    def test_missing_pin_fails(self):
        with self.assertRaises(pintable.PinError):
            pintable.pin_places(self.size, self.origin, self.pins, ["VOUT"])

    def test_garbled_size_fails(self):
        with self.assertRaises(pintable.PinError):
            pintable.read_lef(os.path.join(CASES, "pins_garbled.lef"))

    def test_missing_file_fails(self):
        with self.assertRaises(pintable.PinError):
            pintable.read_lef(os.path.join(CASES, "no_such.lef"))

    def test_other_macro_is_not_read(self):
        with self.assertRaises(pintable.PinError):
            pintable.read_lef(os.path.join(CASES, "pins_known.lef"), macro="nokit_cell")


if __name__ == "__main__":
    unittest.main()
