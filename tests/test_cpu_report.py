# ============================================================================
# test_cpu_report.py    Known answers for the CPU time summary
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import cpu_report  # noqa: E402


def make_runs(folder, runs):
    for bench, point, text in runs:
        run = Path(folder, "spec", bench, point)
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


class Summary(unittest.TestCase):

    def test_last_line_of_a_run_counts(self):
        self.assertEqual(cpu_report.seconds_of("cpu_s = 12.5\ngain = 3\ncpu_s = 20.0\n", "run"), 20.0)

    def test_run_without_time_fails(self):
        with self.assertRaises(cpu_report.ReportError):
            cpu_report.seconds_of("Total analysis time (seconds) = 12.5\n", "run")
        with self.assertRaises(cpu_report.ReportError):
            cpu_report.seconds_of("cpu_s = twelve\n", "run")

    def test_report_per_bench_in_both_orders(self):
        for order in ((("gain", "tt", 120), ("gain", "ss", 60), ("s11", "tt", 300)),
                      (("s11", "tt", 300), ("gain", "ss", 60), ("gain", "tt", 120))):
            with tempfile.TemporaryDirectory() as folder:
                make_runs(folder, [(bench, point, f"cpu_s = {seconds}\n") for bench, point, seconds in order])
                text, minutes = cpu_report.report(folder, "run_cpu_s = 500.0 100.0\n")
            lines = text.splitlines()
            self.assertEqual(lines[1].split(), ["s11", "1", "5.0"])
            self.assertEqual(lines[2].split(), ["gain", "2", "3.0"])
            self.assertEqual(lines[3].split(), ["other", "2.0"])
            self.assertEqual(lines[4].split(), ["total", "3", "10.0"])
            self.assertEqual(minutes, 10.0)

    def test_run_without_time_fails_the_report(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, [("noise", "tt", "nf_dsb_db = 5.9\n"), ("gain", "tt", "cpu_s = 60\n")])
            with self.assertRaises(cpu_report.ReportError):
                cpu_report.report(folder, "run_cpu_s = 100 0\n")

    def test_garbled_total_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, [("gain", "tt", "cpu_s = 60\n")])
            for text in ("", "run_cpu_s = 1\n", "run_cpu_s = 1 2\nrun_cpu_s = 3 4\n"):
                with self.assertRaises(cpu_report.ReportError):
                    cpu_report.report(folder, text)

    def test_missing_folder_fails(self):
        with self.assertRaises(cpu_report.ReportError):
            cpu_report.report("/nonexistent/kowtap", "run_cpu_s = 1 2\n")


if __name__ == "__main__":
    unittest.main()
