#!/usr/bin/env python3
import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here.parent))
result = unittest.TextTestRunner(verbosity=1).run(suite)
bad = len(result.failures) + len(result.errors)
print(f"tests: {result.testsRun - bad} passed, {bad} failed")
sys.exit(1 if bad or result.testsRun == 0 else 0)
