import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

CHECK = pathlib.Path(__file__).resolve().with_name("check_layers.py")

CLEAN = {
    "main.cpp": '#include "study/report.h"\n#include <cstdio>\n',
    "study/report.h": '#include "study/corners.h"\n#include "playback/solver.h"\n',
    "playback/solver.h": '#include "bench/sweep.h"\n',
    "bench/sweep.h": '#include "ibis/model.h"\n#include "spice/runner.h"\n'
                     '#include "netlist/kit_netlist.h"\n#include "measure/crossing.h"\n',
    "ibis/model.h": '#include "common/error.h"\n',
    "spice/runner.h": '#include "common/error.h"\n#include "common/files.h"\n',
    "netlist/kit_netlist.h": '#include "common/text.h"\n',
    "measure/crossing.h": '#include "common/error.h"\n',
    "common/error.h": "#include <stdexcept>\n#include <string>\n",
}


class CheckLayers(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="check_layers_"))
        self.source = self.folder / "src"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def tree(self, files):
        for name, text in files.items():
            path = self.source / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

    def run_check(self, extra=None):
        self.tree(CLEAN | (extra or {}))
        return self.run_on(self.source)

    def run_on(self, source):
        return subprocess.run([sys.executable, str(CHECK), str(source)], capture_output=True, text=True)

    def assert_passes(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")

    def assert_fails(self, result, message, code=1):
        self.assertEqual(result.returncode, code, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_clean_tree_passes(self):
        result = self.run_check()
        self.assert_passes(result)
        self.assertEqual(result.stdout, "src: 9 files and 16 includes read, layers clean\n")

    def test_upward_include_fails(self):
        text = '#include "bench/sweep.h"\n\n#include "study/report.h"\n'
        result = self.run_check({"bench/x.cpp": text})
        self.assert_fails(result, 'src/bench/x.cpp:3: includes "study/report.h", which is above bench')
        self.assertEqual(len(result.stderr.splitlines()), 1)

    def test_include_one_layer_down_passes(self):
        self.assert_passes(self.run_check({"playback/x.cpp": '#include "bench/sweep.h"\n'}))

    def test_peer_include_fails(self):
        for folder, peer in [("ibis", "spice"), ("spice", "ibis")]:
            with self.subTest(folder=folder):
                shutil.rmtree(self.source, ignore_errors=True)
                result = self.run_check({f"{folder}/a.cpp": f'#include "{peer}/runner.h"\n'})
                self.assert_fails(result, f'src/{folder}/a.cpp:1: includes "{peer}/runner.h", which is a peer of {folder}')

    def test_main_may_include_upper_layers(self):
        text = '#include "study/report.h"\n#include "playback/solver.h"\n#include "bench/sweep.h"\n'
        self.assert_passes(self.run_check({"main.cpp": text}))

    def test_unknown_folder_in_include_fails(self):
        result = self.run_check({"bench/x.cpp": '#include <vector>\n#include "report/x.h"\n'})
        self.assert_fails(result, 'src/bench/x.cpp:2: includes "report/x.h", whose folder report is not in the layer table')

    def test_bare_include_fails(self):
        result = self.run_check({"common/x.cpp": '#include "foo.h"\n'})
        self.assert_fails(result, 'src/common/x.cpp:1: includes "foo.h", which names no folder')

    def test_path_leaving_its_folder_fails(self):
        result = self.run_check({"common/x.cpp": '#include "common/../study/report.h"\n'})
        self.assert_fails(result, 'src/common/x.cpp:1: includes "common/../study/report.h", which is not a plain')

    def test_unknown_folder_under_src_fails(self):
        result = self.run_check({"report/x.cpp": '#include "common/error.h"\n'})
        self.assert_fails(result, "src/report: folder is not in the layer table")

    def test_stray_file_at_top_fails(self):
        result = self.run_check({"version.h": "#include <string>\n"})
        self.assert_fails(result, "src/version.h: file is outside every layer folder")

    def test_missing_source_fails(self):
        self.assert_fails(self.run_on(self.source), "is not a folder", code=2)

    def test_empty_source_fails(self):
        self.source.mkdir()
        self.assert_fails(self.run_on(self.source), "no .h or .cpp files", code=2)
        self.tree({"bench/liberty_tables.py": "print()\n"})
        self.assert_fails(self.run_on(self.source), "no .h or .cpp files", code=2)

    def test_unterminated_include_fails(self):
        result = self.run_check({"bench/x.cpp": '#include "common/error.h"\n#include "unterminated\n'})
        self.assert_fails(result, 'src/bench/x.cpp:2: cannot read include line: #include "unterminated')

    def test_macro_include_fails(self):
        result = self.run_check({"bench/x.cpp": "#include HEADER\n"})
        self.assert_fails(result, "src/bench/x.cpp:1: cannot read include line: #include HEADER")

    def test_angle_includes_are_ignored(self):
        text = "#include <study/report.h>\n  #  include<vector> // for the rows\n"
        result = self.run_check({"bench/x.cpp": text})
        self.assert_passes(result)
        self.assertIn("10 files and 18 includes read", result.stdout)

    def test_spaced_and_commented_include_is_judged(self):
        result = self.run_check({"common/x.cpp": '  #  include   "bench/sweep.h"  // rows\n'})
        self.assert_fails(result, 'src/common/x.cpp:1: includes "bench/sweep.h", which is above common')


if __name__ == "__main__":
    unittest.main()
