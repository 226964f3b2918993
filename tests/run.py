#!/usr/bin/env python3
"""Runs the project's tests of its measures (tests/test_*.py: each measure on signals with known answers)
and prints their count as a closing line, 'tests: N passed, M failed'. Exits 1 if any failed or errored,
or if none ran."""
import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here.parent))
result = unittest.TextTestRunner(verbosity=1).run(suite)
bad = len(result.failures) + len(result.errors)
print(f"tests: {result.testsRun - bad} passed, {bad} failed")
sys.exit(1 if bad or result.testsRun == 0 else 0)
