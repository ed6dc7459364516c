import math
import pathlib
import shlex
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "ibis"
CASES = ROOT / "tests" / "cases" / "ibis_reader"
SAMPLE = CASES / "sample_io.ibs"
EXPECTED = CASES / "sample_io.expected"


def independent_read(path):
    return subprocess.run([sys.executable, str(HERE / "independent_read.py"), str(path)],
                          capture_output=True, text=True)


def compare(ours, *files):
    command = [sys.executable, str(HERE / "compare_readers.py"), "--ours", shlex.join(ours),
               "--python", sys.executable, *map(str, files)]
    return subprocess.run(command, capture_output=True, text=True)


def stand_in(*options):
    return [sys.executable, str(HERE / "stand_in_tables.py"), *options, str(EXPECTED)]


class IndependentRead(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="independent_read_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edited_sample(self, old, new):
        text = SAMPLE.read_text()
        self.assertIn(old, text)
        path = self.folder / "sample_io.ibs"
        path.write_text(text.replace(old, new))
        return path

    def test_sample_gives_expected_lines(self):
        result = independent_read(SAMPLE)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        expected = EXPECTED.read_text().splitlines()
        self.assertEqual([line.split()[0] for line in lines], [line.split()[0] for line in expected])
        for line, wanted in zip(lines, expected):
            fields, wanted_fields = line.split(), wanted.split()
            self.assertEqual(len(fields), len(wanted_fields), line)
            if fields[0] == "model_type":
                self.assertEqual(line, wanted)
                continue
            # the package multiplies by an inexact power of ten for a suffix, so a value can sit a
            # few units in the last place away from the decimal typed in the expected file
            for value, wanted_value in zip(map(float, fields[1:]), map(float, wanted_fields[1:])):
                self.assertLessEqual(abs(value - wanted_value), 4 * math.ulp(wanted_value), f"{line} against {wanted}")

    def test_unreadable_file_fails(self):
        path = self.edited_sample("Vinl = 800.000m\nVinh = 2.00000\n[Voltage Range] 3.30000         NA              NA\n",
                                  "[Voltage Range] 3.30000         NA              NA\nVinl = 800.000m\nVinh = 2.00000\n")
        result = independent_read(path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("eda-ibis-parser cannot read", result.stderr)
        self.assertIn("Vinl", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_table_fails(self):
        pullup = SAMPLE.read_text().split("[Pullup]")[1].split("[GND Clamp]")[0]
        path = self.edited_sample("[Pullup]" + pullup, "")
        result = independent_read(path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("0 [Pullup] blocks", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_waveform_fails(self):
        path = self.edited_sample("[Falling Waveform]", "[Rising Waveform]")
        result = independent_read(path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no [Falling Waveform]", result.stderr)

    def test_missing_file_fails(self):
        result = independent_read(self.folder / "absent.ibs")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not found", result.stderr)


class CompareReaders(unittest.TestCase):
    def test_equal_tables_pass(self):
        result = compare(stand_in(), SAMPLE)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("57 values equal", result.stdout)

    def test_doubled_value_fails(self):
        result = compare(stand_in("--double", "pulldown"), SAMPLE)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{SAMPLE}: pulldown row 0: ours '-3.3 -0.1975308', eda-ibis-parser '-3.3 -0.0987654'",
                      result.stderr)

    def test_swapped_edges_fail(self):
        result = compare(stand_in("--swap-edges"), SAMPLE)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{SAMPLE}: rising.0 row 0: ours '0.0 1.65', eda-ibis-parser '0.0 0.0'", result.stderr)

    def test_missing_row_fails(self):
        result = compare(stand_in("--drop-row", "pullup"), SAMPLE)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{SAMPLE}: pullup: ours has 4 rows, eda-ibis-parser has 5", result.stderr)

    def test_missing_file_fails(self):
        absent = CASES / "absent.ibs"
        result = compare(stand_in(), SAMPLE, absent)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{absent}: no such file", result.stderr)
        self.assertIn("57 values equal", result.stdout)

    def test_no_file_fails(self):
        result = compare(stand_in())
        self.assertNotEqual(result.returncode, 0)

    def test_kilo_is_read_as_unit(self):
        # eda-ibis-parser 0.1.1 takes the scaling factors k and T for a unit letter and drops them,
        # so a value from 1000 up is read 1000 times too small. The check then reports a difference
        # rather than passing, and this test fails once a fixed release is pinned
        folder = pathlib.Path(tempfile.mkdtemp(prefix="compare_readers_"))
        self.addCleanup(shutil.rmtree, folder)
        sample = folder / "sample_io.ibs"
        sample.write_text(SAMPLE.read_text().replace("R_load = 50.0000", "R_load = 4.70000k"))
        expected = folder / "sample_io.expected"
        expected.write_text(EXPECTED.read_text().replace("ramp.r_load 50.0", "ramp.r_load 4700.0"))
        ours = [sys.executable, str(HERE / "stand_in_tables.py"), str(expected)]
        result = compare(ours, sample)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ramp.r_load: ours '4700.0', eda-ibis-parser '4.7'", result.stderr)

    def test_failing_reader_fails(self):
        result = compare([sys.executable, "-c", "import sys; sys.exit('no tables')"], SAMPLE)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ours failed with exit 1: no tables", result.stderr)


if __name__ == "__main__":
    unittest.main()
