import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_loop  # noqa: E402


class ParameterFileTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".params", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_known_values(self):
        path = self.write("# corner\nfine_lsb 240e3\n\ntdc_step 4.0e-11\n")
        self.assertEqual(model_loop.read_parameters(path), {"fine_lsb": "240e3", "tdc_step": "4.0e-11"})

    def test_garbled_line_fails(self):
        with self.assertRaises(model_loop.ModelError):
            model_loop.read_parameters(self.write("fine_lsb\n"))
        with self.assertRaises(model_loop.ModelError):
            model_loop.read_parameters(self.write("fine_lsb 240 kHz\n"))
        with self.assertRaises(model_loop.ModelError):
            model_loop.read_parameters(self.write("fine_lsb fast\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model_loop.read_parameters("/nonexistent/corner.params")


class FigureTest(unittest.TestCase):
    def test_known_figures(self):
        figures = model_loop.parse_figures("x\nspread_error_ps = 3.25\nfreq_error_ppm = -1.5e1\n",
                                           ["spread_error_ps", "freq_error_ppm"])
        self.assertEqual(figures["spread_error_ps"], 3.25)
        self.assertEqual(figures["freq_error_ppm"], -15.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(model_loop.ModelError):
            model_loop.parse_figures("spread_error_ps = 3.25\n", ["spread_error_ps", "spread_open_ps"])
        with self.assertRaises(model_loop.ModelError):
            model_loop.parse_figures("spread_error_ps = nan\n", ["spread_error_ps"])

    def test_best_delay_both_orders(self):
        low_first = {"sweep_delay3_rms_ps": 1.0, "sweep_delay4_rms_ps": 2.0, "sweep_delay5_rms_ps": 3.0}
        low_last = {"sweep_delay3_rms_ps": 3.0, "sweep_delay4_rms_ps": 2.0, "sweep_delay5_rms_ps": 1.0}
        self.assertEqual(model_loop.SWEEP_DELAYS, (3, 4, 5))
        self.assertEqual(model_loop.best_delay(low_first), 3)
        self.assertEqual(model_loop.best_delay(low_last), 5)

    def test_best_delay_tie_fails(self):
        with self.assertRaises(model_loop.ModelError):
            model_loop.best_delay({"sweep_delay3_rms_ps": 1.0, "sweep_delay4_rms_ps": 1.0,
                                   "sweep_delay5_rms_ps": 3.0})


class ModelRunTest(unittest.TestCase):
    def test_unknown_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            vvp = model_loop.compile_model(work, model_loop.NOMINAL_DELAY)
            with self.assertRaises(model_loop.ModelError):
                model_loop.run_model(work, vvp, {"fine_lbs": "240e3"}, "misspelt", ["freq_error_ppm"])

    def test_lock_known_answer(self):
        # preset exactly on target: the start error is 0.4 UI rounded to the TDC grid and the loop locks
        with tempfile.TemporaryDirectory() as folder:
            figures = model_loop.lock_case(Path(folder), {})
        self.assertAlmostEqual(figures["start_error_ui"], 0.4, delta=0.03)
        self.assertLess(abs(figures["freq_error_ppm"]), 200.0)


if __name__ == "__main__":
    unittest.main()
