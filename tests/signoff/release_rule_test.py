import json
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "signoff" / "release_rule.py"
CASES = ROOT / "tests" / "cases" / "release_rule"

OUT4, OUT16, TRI30 = "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut30mA"
PADS = [OUT4, OUT16, TRI30]
CORNERS = ["tt", "ss", "ff"]

# signoff's pending key NAME:CHECK:ITEM, whose item runs to the first blank
KEY = re.compile(r"([A-Za-z0-9_*.+-]+):([A-Za-z0-9_*.+-]+):(\S+)")


class ReleaseRule(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="release_rule_"))
        self.models = self.folder / "models"
        self.pending = self.folder / "pending"
        self.restore()

    def restore(self):
        shutil.rmtree(self.models, ignore_errors=True)
        for corner in CORNERS:
            (self.models / corner).mkdir(parents=True)
            for pad in PADS:
                (self.models / corner / f"{pad.lower()}.ibs").write_text(f"[File Name] {pad.lower()}.ibs\n")
                (self.models / corner / f"{pad}.psij.csv").write_text("edge,sweep,slope\n")
        shutil.copy(CASES / "pending", self.pending)

    def tearDown(self):
        shutil.rmtree(self.folder)

    # a configuration of the report's own rows and the extra ones named, with tt in it and ss and ff in its include
    def write_config(self, path, extra=(), own_corners=("tt",), included_corners=("ss", "ff")):
        names = list(extra)
        try:
            names += [item["name"] for item in json.loads(path.read_text())["checks"]["spec"]["items"]]
        except (OSError, ValueError, KeyError, TypeError):
            pass
        included = self.folder / "corners.toml"
        included.write_text("".join(f'[[corner]]\nname = "{corner}"\n\n' for corner in included_corners))
        config = self.folder / "config.toml"
        config.write_text(f'include = ["{included}"]\n\n' +
                          "".join(f'[[corner]]\nname = "{corner}"\n\n' for corner in own_corners) +
                          "".join(f'[[spec]]\nname = "{name}"\n\n' for name in names if isinstance(name, str)))
        return config

    def run_rule(self, report, *arguments, extra_rows=(), **corners):
        path = self.folder / report
        if (CASES / report).is_file():
            shutil.copy(CASES / report, path)
        config = self.write_config(path, extra_rows, **corners)
        return subprocess.run([sys.executable, str(SCRIPT), str(path), "--config", str(config), "--models", str(self.models),
                               "--pending", str(self.pending), "--pads", ",".join(PADS), *arguments],
                              cwd=self.folder, capture_output=True, text=True)

    def snapshot(self):
        return {path.relative_to(self.folder): path.read_bytes()
                for path in sorted(self.folder.rglob("*"))
                if path.is_file() and path.suffix not in (".json", ".toml")}

    # a report of all_pass.json with the rows named given a status and text, and added where missing
    def write_report(self, report, changes):
        data = json.loads((CASES / "all_pass.json").read_text())
        items = data["checks"]["spec"]["items"]
        for name, (status, text) in changes.items():
            item = next((item for item in items if item["name"] == name), None)
            if item is None:
                item = {"name": name}
                items.append(item)
            item.update(status=status, text=text)
        (self.folder / report).write_text(json.dumps(data))

    def left_out_rows(self):
        return [line for line in self.pending.read_text().splitlines() if line.startswith("delaydroop:left_out:")]

    def left_out_keys(self):
        return [row.split()[0] for row in self.left_out_rows()]

    # every model file of the pads at every corner, present only where not left out
    def assert_models(self, left_out=()):
        for pad in PADS:
            for corner in CORNERS:
                folder = self.models / corner
                if (pad, corner) in left_out:
                    self.assertFalse((folder / f"{pad.lower()}.ibs").exists(), (pad, corner))
                    self.assertFalse((folder / f"{pad}.psij.csv").exists(), (pad, corner))
                    self.assertFalse((folder / f"{pad.lower()}.psij.csv").exists(), (pad, corner))
                else:
                    self.assertTrue((folder / f"{pad.lower()}.ibs").is_file(), (pad, corner))
                    self.assertTrue((folder / f"{pad}.psij.csv").is_file(), (pad, corner))

    def test_one_failing_pad_left_out(self):
        (self.models / "tt" / f"{OUT4.lower()}.psij.csv").write_text("edge,sweep,slope\n")
        result = self.run_rule("one_failing.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assert_models(left_out={(OUT4, "tt")})
        rows = self.left_out_rows()
        self.assertEqual(len(rows), 1)
        self.assertRegex(rows[0], rf"^delaydroop:left_out:{OUT4}:tt\s+playback_rise fail 1\.8 \(at most 1\)$")
        self.assertIn(f"{OUT4} at tt left out: playback_rise fail 1.8 (at most 1)", result.stdout)
        self.assertIn(f"{OUT4} at ss kept", result.stdout)
        self.assertIn(f"{OUT4} at ff kept", result.stdout)
        self.assertIn(f"{OUT16} at tt kept", result.stdout)
        self.assertIn(f"{TRI30} at tt kept", result.stdout)

    def test_written_row_fits_the_pending_format(self):
        self.assertEqual(self.run_rule("one_failing.json").returncode, 0)
        text = self.pending.read_text()
        original = (CASES / "pending").read_text()
        self.assertTrue(text.startswith(original))
        self.assertEqual(text[len(original):].splitlines()[:2], ["", "# pads left out of the models by signoff/release_rule.py"])
        key, reason = self.left_out_rows()[0].split(None, 1)
        self.assertEqual(KEY.fullmatch(key).groups(), ("delaydroop", "left_out", f"{OUT4}:tt"))
        self.assertGreaterEqual(len(reason.split()), 3)

    def test_ratio_row_left_out_only_past_limit(self):
        self.assertEqual(self.run_rule("ratio_inside.json").returncode, 0)
        self.assert_models()
        self.assertEqual(self.left_out_rows(), [])
        self.assertEqual(self.run_rule("ratio_past.json").returncode, 0)
        self.assert_models(left_out={(OUT4, "tt")})
        self.assertRegex(self.left_out_rows()[0], r"\sunseen_fall fail 1\.001 \(at most 1\)$")

    def test_pct_row_left_out_only_past_limit(self):
        self.assertEqual(self.run_rule("pct_inside.json").returncode, 0)
        self.assert_models()
        self.assertEqual(self.left_out_rows(), [])
        self.assertEqual(self.run_rule("pct_past.json").returncode, 0)
        self.assert_models(left_out={(OUT4, "tt")})
        self.assertRegex(self.left_out_rows()[0], r"\skit_median_rise_pct fail 25\.01 \(at most 25\)$")

    def test_failing_rows_in_either_order_give_one_row(self):
        self.assertEqual(self.run_rule("two_failing.json").returncode, 0)
        first = self.pending.read_bytes()
        shutil.copy(CASES / "pending", self.pending)
        self.assertEqual(self.run_rule("two_failing_swapped.json").returncode, 0)
        self.assertEqual(self.pending.read_bytes(), first)
        rows = self.left_out_rows()
        self.assertEqual(len(rows), 1)
        self.assertTrue(rows[0].startswith(f"delaydroop:left_out:{OUT16}:tt "))
        self.assertIn("playback_rise fail 1.8 (at most 1)", rows[0])
        self.assertIn("vss_slope_b_fall fail 1.23 (at most 1) at tt", rows[0])
        self.assert_models(left_out={(OUT16, "tt")})

    def test_second_run_after_pass_restores_pending(self):
        original = self.pending.read_bytes()
        self.assertEqual(self.run_rule("two_failing.json").returncode, 0)
        self.assertNotEqual(self.pending.read_bytes(), original)
        self.assertEqual(self.run_rule("all_pass.json").returncode, 0)
        self.assertEqual(self.pending.read_bytes(), original)

    def test_rerun_replaces_the_section(self):
        self.assertEqual(self.run_rule("one_failing.json").returncode, 0)
        self.assertEqual(self.run_rule("two_failing.json").returncode, 0)
        text = self.pending.read_text()
        self.assertEqual(text.count("# pads left out of the models by signoff/release_rule.py"), 1)
        self.assertEqual(self.left_out_keys(), [f"delaydroop:left_out:{OUT16}:tt"])

    def test_failing_drive_row_leaves_no_pad_out(self):
        original = self.snapshot()
        result = self.run_rule("sink_failing.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.snapshot(), original)
        self.assertEqual(result.stdout.count(" kept\n"), 9)

    def test_status_other_than_pass_leaves_pad_out(self):
        report = json.loads((CASES / "all_pass.json").read_text())
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == f"{OUT4}.slope_a_rise":
                item["status"] = "n/a"
            if item["name"] == f"{TRI30}.kit_median_rise_pct":
                item["status"] = "open"
        (self.folder / "other_status.json").write_text(json.dumps(report))
        self.assertEqual(self.run_rule("other_status.json").returncode, 0)
        self.assert_models(left_out={(OUT4, "tt"), (TRI30, "tt")})
        rows = self.left_out_rows()
        self.assertEqual(len(rows), 2)
        self.assertIn("slope_a_rise n/a 0.000340986 (at most 1)", rows[0])
        self.assertIn("kit_median_rise_pct open 5.70928 (at most 25)", rows[1])

    def test_failure_at_ss_leaves_out_ss_only(self):
        result = self.run_rule("ss_failing.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assert_models(left_out={(OUT4, "ss")})
        rows = self.left_out_rows()
        self.assertEqual(len(rows), 1)
        self.assertRegex(rows[0], rf"^delaydroop:left_out:{OUT4}:ss\s+playback_rise fail 1\.8 \(at most 1\)$")
        self.assertIn(f"{OUT4} at ss left out: playback_rise fail 1.8 (at most 1)", result.stdout)
        self.assertIn(f"{OUT4} at tt kept", result.stdout)
        self.assertIn(f"{OUT4} at ff kept", result.stdout)

    def test_failures_at_ss_and_ff_give_two_rows_in_either_order(self):
        self.assertEqual(self.run_rule("ss_ff_failing.json").returncode, 0)
        self.assert_models(left_out={(OUT16, "ss"), (OUT16, "ff")})
        rows = self.left_out_rows()
        self.assertEqual(self.left_out_keys(), [f"delaydroop:left_out:{OUT16}:ss", f"delaydroop:left_out:{OUT16}:ff"])
        self.assertTrue(rows[0].endswith(" playback_rise fail 1.8 (at most 1)"), rows[0])
        self.assertTrue(rows[1].endswith(" vss_slope_b_fall fail 1.23 (at most 1)"), rows[1])
        first = self.pending.read_bytes()

        report = json.loads((CASES / "ss_ff_failing.json").read_text())
        report["checks"]["spec"]["items"].reverse()
        (self.folder / "ss_ff_reversed.json").write_text(json.dumps(report))
        shutil.copy(CASES / "pending", self.pending)
        self.assertEqual(self.run_rule("ss_ff_reversed.json").returncode, 0)
        self.assertEqual(self.pending.read_bytes(), first)

    def test_text_naming_no_corner_leaves_out_every_corner(self):
        result = self.run_rule("no_corner_named.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assert_models(left_out={(OUT4, corner) for corner in CORNERS})
        self.assertEqual(self.left_out_keys(), [f"delaydroop:left_out:{OUT4}:{corner}" for corner in CORNERS])
        for row in self.left_out_rows():
            self.assertTrue(row.endswith(" k_end_rise error the bench sg13g2_IOPadOut4mA_playback was not run "
                                         "(names no corner, left out at every corner)"), row)

    def test_corner_counts_only_as_at_corner(self):
        texts = {
            "1.8 (at most 1) at ff": {"ff"},
            "1.8 (at most 1) at ff.": {"ff"},
            "1.8 (at most 1) at ss; bench sg13g2_IOPadOut4mA_ff printed playback_rise_ff": {"ss"},
            "2 of 3 runs gave no value: at ss, the command of bench h exited with 1, at ff, the same": {"ss", "ff"},
            "1.8 (at most 1) at ffx": set(CORNERS),
            "1.8 (at most 1) at_ff": set(CORNERS),
            "1.8 (at most 1) flat ff": set(CORNERS),
            "1.8 (at most 1) at sf": set(CORNERS),
        }
        for text, corners in texts.items():
            with self.subTest(text=text):
                self.restore()
                self.write_report("named.json", {f"{OUT4}.playback_rise": ("fail", text)})
                result = self.run_rule("named.json")
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assert_models(left_out={(OUT4, corner) for corner in corners})
                self.assertEqual(self.left_out_keys(),
                                 [f"delaydroop:left_out:{OUT4}:{corner}" for corner in CORNERS if corner in corners])

    def test_rerun_replaces_rows_of_other_corners(self):
        self.assertEqual(self.run_rule("no_corner_named.json").returncode, 0)
        self.assertEqual(self.run_rule("ss_failing.json").returncode, 0)
        self.assertEqual(self.left_out_keys(), [f"delaydroop:left_out:{OUT4}:ss"])
        self.assertEqual(self.pending.read_text().count("# pads left out of the models by signoff/release_rule.py"), 1)

    def test_dry_run_changes_nothing(self):
        original = self.snapshot()
        result = self.run_rule("one_failing.json", "--dry-run")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{OUT4} at tt would be left out: playback_rise fail 1.8", result.stdout)
        self.assertEqual(self.snapshot(), original)

    def test_missing_report_fails(self):
        original = self.snapshot()
        result = self.run_rule("absent.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("absent.json: the report is missing", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_garbled_report_fails(self):
        original = self.snapshot()
        result = self.run_rule("no_status.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no_status.json: spec item 3 has no name or no status", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_report_without_items_fails(self):
        (self.folder / "no_items.json").write_text('{"checks": {"spec": {"status": "pass"}}, "figures": {}}\n')
        original = self.snapshot()
        result = self.run_rule("no_items.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no_items.json: no list checks.spec.items", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_row_name_without_pad_fails(self):
        report = json.loads((CASES / "all_pass.json").read_text())
        report["checks"]["spec"]["items"][0]["name"] = "slope_a_rise"
        (self.folder / "bare_name.json").write_text(json.dumps(report))
        result = self.run_rule("bare_name.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("'slope_a_rise', not <pad>.<figure>", result.stderr)

    def test_truncated_report_fails(self):
        text = (CASES / "one_failing.json").read_text()
        (self.folder / "truncated.json").write_text(text[:len(text) // 2])
        original = self.snapshot()
        result = self.run_rule("truncated.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("truncated.json: not valid JSON", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_pad_without_accuracy_row_fails(self):
        original = self.snapshot()
        result = self.run_rule("no_accuracy_row.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"no_accuracy_row.json: no accuracy row for {TRI30}", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_configured_row_missing_from_report_fails(self):
        original = self.snapshot()
        result = self.run_rule("all_pass.json", extra_rows=[f"{OUT4}.k_end_rise", f"{OUT4}.source_ma"])
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"1 accuracy rows of the configuration are not in the report: {OUT4}.k_end_rise", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_configured_row_of_another_pad_is_not_required(self):
        result = self.run_rule("all_pass.json", extra_rows=["sg13g2_IOPadInOut30mA.k_end_rise"])
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing_configuration_fails(self):
        shutil.copy(CASES / "all_pass.json", self.folder / "all_pass.json")
        result = subprocess.run([sys.executable, str(SCRIPT), str(self.folder / "all_pass.json"), "--config",
                                 str(self.folder / "absent.toml"), "--models", str(self.models), "--pending",
                                 str(self.pending), "--pads", ",".join(PADS)],
                                cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("absent.toml: the configuration is missing", result.stderr)

    def test_corner_configured_twice_fails(self):
        for own, included in [(("tt", "ss"), ("ss", "ff")), (("tt", "tt"), ("ss", "ff")), (("tt",), ("ff", "ss", "ff"))]:
            with self.subTest(own=own, included=included):
                original = self.snapshot()
                result = self.run_rule("one_failing.json", own_corners=own, included_corners=included)
                self.assertEqual(result.returncode, 2)
                self.assertRegex(result.stderr, r"corner (ss|tt|ff) is configured twice")
                self.assertEqual(self.snapshot(), original)

    def test_configuration_without_corners_fails(self):
        original = self.snapshot()
        result = self.run_rule("one_failing.json", own_corners=(), included_corners=())
        self.assertEqual(result.returncode, 2)
        self.assertIn("config.toml: neither the configuration nor its includes name a corner", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_corner_without_name_fails(self):
        shutil.copy(CASES / "one_failing.json", self.folder / "one_failing.json")
        config = self.write_config(self.folder / "one_failing.json")
        config.write_text(config.read_text() + '[[corner]]\nprocess = "ss"\n')
        original = self.snapshot()
        result = subprocess.run([sys.executable, str(SCRIPT), str(self.folder / "one_failing.json"), "--config", str(config),
                                 "--models", str(self.models), "--pending", str(self.pending), "--pads", ",".join(PADS)],
                                cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("config.toml: a [[corner]] table has no name", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_corner_name_without_key_fails(self):
        result = self.run_rule("all_pass.json", included_corners=("ss", "ff:hot"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("corners.toml: corner 'ff:hot' does not make a pending key", result.stderr)

    def test_missing_pending_list_fails(self):
        self.pending.unlink()
        original = self.snapshot()
        result = self.run_rule("one_failing.json")
        self.assertEqual(result.returncode, 2)
        self.assertIn("the pending list is missing", result.stderr)
        self.assertEqual(self.snapshot(), original)

    def test_default_pads_need_all_nine(self):
        shutil.copy(CASES / "all_pass.json", self.folder / "all_pass.json")
        config = self.write_config(self.folder / "all_pass.json")
        result = subprocess.run([sys.executable, str(SCRIPT), "all_pass.json", "--config", str(config), "--models", "models",
                                 "--pending", "pending"],
                                cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("no accuracy row for sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut4mA", result.stderr)


if __name__ == "__main__":
    unittest.main()
