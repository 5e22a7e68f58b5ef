# ============================================================================
# test_cpu_report.py    Known answers for the CPU time summary
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import cpu_report  # noqa: E402


class Summary(unittest.TestCase):

    def test_sums_analyses_and_prefers_command_total(self):
        self.assertEqual(cpu_report.seconds_of("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 7.5\n"), 20.0)
        self.assertEqual(cpu_report.seconds_of("cpu_s = 300.0\nTotal analysis time (seconds) = 1\n"), 300.0)

    def test_report_per_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench, point, seconds in (("gain", "tt", 120), ("gain", "ss", 60), ("s11", "tt", 30)):
                run = Path(folder, "spec", bench, point)
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
            lines = cpu_report.report(folder).splitlines()
        self.assertEqual(lines[1].split(), ["gain", "2", "3.0"])
        self.assertEqual(lines[2].split(), ["s11", "1", "0.5"])
        self.assertEqual(lines[3].split(), ["total", "3", "3.5"])

    def test_missing_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            cpu_report.report("/nonexistent/kowtap")


if __name__ == "__main__":
    unittest.main()
