import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import test_mode  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FIRST_STEP = 10e-6
GAP = 20e-6


def analyse(name, charges):
    return test_mode.analyse(test_mode.read_table(os.path.join(CASES, name)), FIRST_STEP, GAP, charges)


class TestModeReadout(unittest.TestCase):

    # KNOWN ANSWERS
    def test_line(self):
        result = analyse("test_mode_line.dat", [2, 15, 30])
        self.assertAlmostEqual(result["gain_mv_per_fc"], 20.0, places=6)
        self.assertAlmostEqual(result["nonlinearity_pct_fs"], 0.0, places=6)
        self.assertAlmostEqual(result["atest_error_mv"], 0.5, places=6)
        self.assertEqual(result["cell_b_reads"], 0)

    def test_bent(self):
        # least squares through (2, 40), (15, 330), (30, 600): slope 19.949, the 15 fC point 19.96 mV
        # above the line, full scale 609.27 mV
        result = analyse("test_mode_bent.dat", [2, 15, 30])
        self.assertAlmostEqual(result["gain_mv_per_fc"], 19.949, places=3)
        self.assertAlmostEqual(result["nonlinearity_pct_fs"], 3.276, places=2)

    def test_factor_of_two(self):
        single = analyse("test_mode_line.dat", [2, 15, 30])
        double = analyse("test_mode_double.dat", [2, 15, 30])
        self.assertAlmostEqual(double["gain_mv_per_fc"], 2 * single["gain_mv_per_fc"], places=6)
        self.assertAlmostEqual(double["nonlinearity_pct_fs"], single["nonlinearity_pct_fs"], places=6)

    def test_either_order(self):
        rising = analyse("test_mode_line.dat", [2, 15, 30])
        falling = analyse("test_mode_reversed.dat", [30, 15, 2])
        self.assertAlmostEqual(falling["gain_mv_per_fc"], rising["gain_mv_per_fc"], places=6)
        self.assertAlmostEqual(falling["nonlinearity_pct_fs"], rising["nonlinearity_pct_fs"], places=6)

    def test_cell_b_counted(self):
        self.assertEqual(analyse("test_mode_cell_b.dat", [2, 15, 30])["cell_b_reads"], 3)

    # INPUTS THAT MUST FAIL
    def test_missing_readout(self):
        with self.assertRaises(test_mode.ReadoutError):
            analyse("test_mode_missing.dat", [2, 15, 30])

    def test_garbled(self):
        with self.assertRaises(test_mode.ReadoutError):
            analyse("test_mode_garbled.dat", [2, 15, 30])

    def test_missing_file(self):
        with self.assertRaises(test_mode.ReadoutError):
            analyse("no_such_file.dat", [2, 15, 30])

    def test_negative_slope(self):
        # the steps read in the wrong order: 600 mV for 2 fC and 40 mV for 30 fC
        with self.assertRaises(test_mode.ReadoutError):
            analyse("test_mode_line.dat", [30, 15, 2])

    def test_one_charge_only(self):
        with self.assertRaises(test_mode.ReadoutError):
            analyse("test_mode_line.dat", [15, 15, 15])

    def test_script_exit_codes(self):
        script = os.path.join(ROOT, "benches", "test_mode.py")
        good = subprocess.run([sys.executable, script, os.path.join(CASES, "test_mode_line.dat"),
                               "10e-6", "20e-6", "2", "15", "30"], capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn("gain_mv_per_fc = 20.0000", good.stdout)
        bad = subprocess.run([sys.executable, script, os.path.join(CASES, "test_mode_garbled.dat"),
                              "10e-6", "20e-6", "2", "15", "30"], capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)
        self.assertEqual(bad.stdout, "")


if __name__ == "__main__":
    unittest.main()
