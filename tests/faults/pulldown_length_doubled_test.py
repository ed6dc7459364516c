import decimal
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "faults" / "pulldown_length_doubled.py"
CASES = ROOT / "tests" / "cases" / "drive"
OUT4MA = ROOT / "build" / "netlists" / "sg13g2_IOPadOut4mA.sp"

LENGTH = re.compile(r"(?:^|(?<=[\s+]))[lL]=(\S+)")
NUMBER = re.compile(r"^([0-9.]+)([a-z]*)$")


class PulldownLengthDoubled(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="pulldown_length_doubled_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def plant(self, source):
        target = self.folder / source.name
        shutil.copy(source, target)
        result = subprocess.run([sys.executable, str(SCRIPT), str(target)], capture_output=True, text=True)
        return result, target

    def assert_only_lengths_doubled(self, before, after, expected):
        """the changed lines are exactly the expected ones, and each differs in its l= value alone, doubled"""
        old_lines = before.read_text().splitlines(keepends=True)
        new_lines = after.read_text().splitlines(keepends=True)
        self.assertEqual(len(old_lines), len(new_lines))
        changed = set()
        for number, (old, new) in enumerate(zip(old_lines, new_lines), start=1):
            if old == new:
                continue
            changed.add(number)
            old_value = LENGTH.search(old)
            new_value = LENGTH.search(new)
            self.assertIsNotNone(old_value, old)
            self.assertIsNotNone(new_value, new)
            self.assertEqual(old[:old_value.start(1)], new[:new_value.start(1)])
            self.assertEqual(old[old_value.end(1):], new[new_value.end(1):])
            old_number, old_unit = NUMBER.match(old_value.group(1)).groups()
            new_number, new_unit = NUMBER.match(new_value.group(1)).groups()
            self.assertEqual(old_unit, new_unit)
            self.assertEqual(decimal.Decimal(new_number), 2 * decimal.Decimal(old_number), f"line {number}")
        self.assertEqual(changed, expected)

    def test_case_netlist(self):
        source = CASES / "pulldown_pad.sp"
        result, target = self.plant(source)
        self.assertEqual(result.returncode, 0, result.stderr)
        # Xdown_a, and the continuation line of Xdown_b; the off device, the device on ngate that
        # does not reach the pad, the pull-up and the pre-driver keep their lengths
        self.assert_only_lengths_doubled(source, target, {5, 7})
        self.assertIn("l=0.90um", target.read_text())

    @unittest.skipUnless(OUT4MA.exists(), f"{OUT4MA} is not written yet")
    def test_out4ma_netlist(self):
        result, target = self.plant(OUT4MA)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = OUT4MA.read_text().splitlines()
        expected = {number for number, line in enumerate(lines, start=1)
                    if line.startswith("Xclamp_g") and "sg13_hv_nmos" in line}
        self.assertEqual(len(expected), 2)
        self.assert_only_lengths_doubled(OUT4MA, target, expected)

    def test_no_pulldown_fails(self):
        source = CASES / "no_pulldown.sp"
        result, target = self.plant(source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no pull-down driver device", result.stderr)
        self.assertEqual(target.read_text(), source.read_text())

    def test_shared_clamp_fails(self):
        source = CASES / "shared_clamp.sp"
        result, target = self.plant(source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("xguard.xdown", result.stderr)
        self.assertEqual(target.read_text(), source.read_text())

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), str(self.folder / "nokit.sp")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("nokit.sp", result.stderr)

    def test_no_argument_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
