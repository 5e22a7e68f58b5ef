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

    def test_log_without_time_is_not_zero(self):
        self.assertIsNone(cpu_report.seconds_of("noise figure only\n"))

    def test_report_per_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench, point, seconds in (("gain", "tt", 120), ("gain", "ss", 60), ("s11", "tt", 30)):
                run = Path(folder, "spec", bench, point)
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
            lines = cpu_report.report(folder).splitlines()
        self.assertEqual(lines[1].split(), ["gain", "2", "0", "3.0"])
        self.assertEqual(lines[2].split(), ["s11", "1", "0", "0.5"])
        self.assertEqual(lines[3].split(), ["total", "3", "0", "3.5"])

    def test_untimed_runs_counted_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench, point, text in (("noise", "tt", "nf_dsb_db = 5.9\n"), ("gain", "tt", "Total analysis time (seconds) = 60\n")):
                run = Path(folder, "spec", bench, point)
                run.mkdir(parents=True)
                (run / "run.log").write_text(text)
            lines = cpu_report.report(folder).splitlines()
        self.assertEqual(lines[1].split(), ["gain", "1", "0", "1.0"])
        self.assertEqual(lines[2].split(), ["noise", "1", "1", "-"])
        self.assertEqual(lines[3].split(), ["total", "2", "1", "1.0"])
        self.assertTrue(lines[4].startswith("note: 1 runs"))

    def test_missing_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            cpu_report.report("/nonexistent/kowtap")


if __name__ == "__main__":
    unittest.main()
