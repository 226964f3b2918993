import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "docs" / "gen"))
import wire_table  # noqa: E402


class WireTable(unittest.TestCase):
    """Two runs: A judged range_high at ss at both loads, B bandwidth at tt doubled; a row found in both
    takes the first file's figure."""

    rows = {"range_high": (">= 5.2", "GHz"), "range_high_wire2": (">= 5.2", "GHz"),
            "bandwidth": (">= 3, <= 8", "MHz"), "bandwidth_wire2": (">= 3, <= 8", "MHz")}
    corners = ["tt_0v70_25c", "ss_0v665_125c"]
    cwire = {"tt_0v70_25c": "0.15f", "ss_0v665_125c": "0.15f"}

    def write(self, folder, name, lines):
        path = pathlib.Path(folder) / name
        path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
        return path

    def test_table(self):
        with tempfile.TemporaryDirectory() as folder:
            a = self.write(folder, "a.csv", ["range_high,ss_0v665_125c,5.66,GHz,schematic",
                                             "range_high_wire2,ss_0v665_125c cwire=0.30f,5.38,GHz,schematic",
                                             "bandwidth,tt_0v70_25c cwire=0.30f,6.87,MHz,schematic"])
            b = self.write(folder, "b.csv", ["bandwidth,tt_0v70_25c cwire=0.30f,2.80,MHz,schematic",
                                             "bandwidth,tt_0v70_25c,4.89,MHz,schematic"])
            found = {}
            for label, path in (("A", a), ("B", b)):
                for key, value in wire_table.load(label, path, self.cwire).items():
                    found.setdefault(key, value)
            lines = wire_table.table(self.rows, self.corners, self.cwire, found).splitlines()
        self.assertEqual(lines[0], "| row | limit | tt nominal | tt doubled | ss nominal | ss doubled |")
        self.assertEqual(len(lines), 4)  # the two base rows only
        self.assertEqual(lines[2], "| range_high | >= 5.2 GHz | - | - | 5.66 [A] | 5.38 [A] |")
        self.assertEqual(lines[3], "| bandwidth | >= 3, <= 8 MHz | 4.89 [B] | 6.87 [A] | - | - |")


if __name__ == "__main__":
    unittest.main()
