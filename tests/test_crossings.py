"""Rows that the crossings leave unjudged"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import crossings  # noqa: E402


class CornerBoundRows(unittest.TestCase):
    def test_tt_row_is_bound_to_its_bench(self):
        bound = crossings.corner_bound_rows()
        self.assertEqual(bound["pd_current_tt"], "pd")
        self.assertEqual(bound["supply_current"], "idle")

    def test_rows_of_every_corner_are_judged(self):
        bound = crossings.corner_bound_rows()
        for name in ("pd_current", "wake_up", "startup", "settle_up_trim"):
            self.assertNotIn(name, bound)


if __name__ == "__main__":
    unittest.main()
