#!/usr/bin/env python3
"""Run the unit tests of the project's own measurement code"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=os.path.dirname(HERE))
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
passed = result.testsRun - failed - len(result.skipped)
if result.testsRun == 0:
    print("tests: no test ran")
    sys.exit(1)
print(f"tests: {passed} passed, {failed} failed")
sys.exit(0 if failed == 0 else 1)
