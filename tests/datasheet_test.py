import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))
import tables
from tables import DatasheetError

CASES = ROOT / "tests" / "cases" / "datasheet"


def build(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "values.csv"
        path.write_text(text)
        rows = tables.rows_of(tables.read_configuration(CASES / "channel.toml"))
        pending = tables.read_pending(CASES / "pending", "channel")
        return tables.collect(rows, tables.read_values(path), pending)


def original():
    return (CASES / "values.csv").read_text()


class TableTest(unittest.TestCase):

    def test_known_table(self):
        self.assertEqual(tables.markdown_table(build(original())), (CASES / "expected.md").read_text().strip())

    def test_rst_matches_markdown(self):
        text = tables.rst_table(build(original()))
        self.assertIn("gain                                       18.51  20.28  22.47", text)
        self.assertIn("stretch, unmet", text)

    def test_doubled_figure(self):
        text = original().replace("gain,fast_hot,22.47", "gain,fast_hot,44.94")
        table = tables.markdown_table(build(text))
        self.assertIn("| gain | 17 to 23 | mV/fC | 20.28 | 18.51 to 44.94 | schematic | unmet |", table)

    def test_doubled_typical(self):
        text = original().replace("power,typical,2.353", "power,typical,4.706")
        table = tables.markdown_table(build(text))
        self.assertIn("| power, typical only | at most 2.5 | mW | 4.706 | 4.706 | schematic | unmet |", table)

    def test_order(self):
        header, *lines = original().strip().splitlines()
        reordered = "\n".join([header, *reversed(lines)]) + "\n"
        self.assertEqual(tables.markdown_table(build(reordered)), tables.markdown_table(build(original())))
        self.assertEqual(tables.rst_table(build(reordered)), tables.rst_table(build(original())))

    def test_worst_in_either_order(self):
        low_first = original().replace("gain,slow_cold,18.51", "gain,slow_cold,22.47").replace("gain,fast_hot,22.47", "gain,fast_hot,18.51")
        self.assertEqual(tables.markdown_table(build(low_first)), tables.markdown_table(build(original())))

    def test_missing_corner(self):
        text = original().replace("gain,slow_cold,18.51,mV/fC,schematic\n", "")
        with self.assertRaisesRegex(DatasheetError, "gain has no figure at slow_cold"):
            build(text)

    def test_missing_sample(self):
        text = original().replace("cell_match,typical sample 3,0.4,mV,schematic\n", "")
        with self.assertRaisesRegex(DatasheetError, "2 samples, not 3"):
            build(text)

    def test_missing_row(self):
        text = "\n".join(line for line in original().splitlines() if not line.startswith("power,")) + "\n"
        with self.assertRaisesRegex(DatasheetError, "power has no figure"):
            build(text)

    def test_garbled_value(self):
        for garbled in ("2O.28", "", "nan", "inf"):
            with self.subTest(value=garbled), self.assertRaises(DatasheetError):
                build(original().replace("gain,typical,20.28", f"gain,typical,{garbled}"))

    def test_garbled_lines(self):
        for old, new in (("row,where,value,unit,netlist", "row,where,value,unit"),
                         ("power,typical,2.353,mW,schematic", "power,typical,2.353,mW"),
                         ("power,typical,2.353,mW", "power,typical,2.353,mV"),
                         ("power,typical", "power,slow_hot"),
                         ("power,typical", "pwoer,typical"),
                         ("gain,typical,20.28,mV/fC,schematic", "gain,typical,20.28,mV/fC,layout")):
            with self.subTest(line=new), self.assertRaises(DatasheetError):
                build(original().replace(old, new))

    def test_empty_file(self):
        with self.assertRaises(DatasheetError):
            build("")


class RegionTest(unittest.TestCase):
    opening = ".. generated {name}: written by the generator"
    closing = ".. end of generated {name}"

    def test_replaces_only_its_region(self):
        page = "head\n\n.. generated table: written by the generator\n\nold\n\n.. end of generated table\n\ntail\n"
        once = tables.replace_region(page, "table", "new", self.opening, self.closing)
        self.assertEqual(once, page.replace("old", "new"))
        self.assertEqual(tables.replace_region(once, "table", "new", self.opening, self.closing), once)

    def test_missing_marker(self):
        with self.assertRaises(DatasheetError):
            tables.replace_region("head\n.. end of generated table\n", "table", "new", self.opening, self.closing)


class PrintedTest(unittest.TestCase):

    def test_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("echo line\nchosen_code = 3\nreadout_1_mv = 42.1\n")
            self.assertEqual(tables.printed(path, "chosen_code"), 3)
            self.assertEqual(tables.printed(path, "readout_1_mv"), 42.1)
            with self.assertRaises(DatasheetError):
                tables.printed(path, "readout_2_mv")
            path.write_text("readout_2_mv = none\n")
            with self.assertRaises(DatasheetError):
                tables.printed(path, "readout_2_mv")


if __name__ == "__main__":
    unittest.main()
