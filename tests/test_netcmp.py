import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import netcmp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netcmp"


def compare(name):
    return netcmp.compare(str(CASES / "ref.sp"), str(CASES / f"{name}.sp"))


class NetcmpTest(unittest.TestCase):
    def test_same_file(self):
        self.assertTrue(compare("ref")[0])

    def test_other_order_and_names(self):
        same, message = compare("reordered")
        self.assertTrue(same, message)
        self.assertIn("10 devices, 7 nets, 5 ports", message)

    def test_one_size_changed(self):
        same, message = compare("size")
        self.assertFalse(same)
        self.assertIn("differ in kind or size", message)

    def test_two_nets_swapped(self):
        same, message = compare("swapped")
        self.assertFalse(same)
        self.assertIn("no mapping of the nets", message)

    def test_scale_expression(self):
        self.assertFalse(compare("unscaled")[0])

    def test_drain_and_source(self):
        self.assertFalse(compare("drain_source")[0])

    def test_port_order(self):
        same, message = compare("ports")
        self.assertFalse(same)
        self.assertIn("order", message)

    def test_unread_element_fails(self):
        with self.assertRaises(netcmp.ReadError):
            compare("unread")

    def test_values(self):
        self.assertEqual(netcmp.value("{4.4k*rscale}"), netcmp.value("{4400 * rscale}"))
        self.assertEqual(netcmp.value("{0.25p*cscale}"), (2.5e-13, "*cscale"))
        self.assertNotEqual(netcmp.value("{1f*cscale}"), netcmp.value("{1f*rscale}"))
        self.assertEqual(netcmp.value("{cwire}"), (None, "{cwire}"))


if __name__ == "__main__":
    unittest.main()
