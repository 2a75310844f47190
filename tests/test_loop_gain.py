"""Known-answer tests of the loop-gain and phase-margin measurements, Tian's probe and Blackman's formula."""

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import loop_gain  # noqa: E402


def analytic_margin(pole2, low_gain=100):
    def gain(frequency):
        s = 2j * math.pi * frequency
        return low_gain / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * pole2)))
    low, high = 1e6, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain(low)))


def run_case(folder, case, name, old="", new=""):
    """Runs a case in ngspice, with one line changed, and returns the file it writes."""
    deck = os.path.join(folder, f"{name}.sp")
    out = os.path.join(folder, f"{name}.dat")
    with open(os.path.join(HERE, "cases", case)) as handle:
        text = handle.read()
    if old not in text:
        raise RuntimeError(f"{case} has no line '{old}'")
    text = text.replace(old, new).replace("$outfile", out)
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed on {case}: {result.stdout[-500:]} {result.stderr[-500:]}")
    return out


def probe_file(folder, pole2):
    return run_case(folder, "loop_two_pole.sp", f"loop_{int(pole2)}", ".param pole2=200e6", f".param pole2={pole2:g}")


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is needed")
class TwoPoleLoop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.wide = probe_file(cls.folder, 200e6)
        cls.close = probe_file(cls.folder, 50e6)
        cls.bias = run_case(cls.folder, "loop_shunt.sp", "shunt")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_margin_of_wide_poles(self):
        hertz, margin = loop_gain.phase_margin(loop_gain.read_probe(self.wide))
        expect_hertz, expect_margin = analytic_margin(200e6)
        self.assertAlmostEqual(margin, expect_margin, delta=0.5)
        self.assertAlmostEqual(hertz / expect_hertz, 1, delta=0.02)

    def test_margin_of_close_poles(self):
        hertz, margin = loop_gain.phase_margin(loop_gain.read_probe(self.close))
        expect_hertz, expect_margin = analytic_margin(50e6)
        self.assertAlmostEqual(margin, expect_margin, delta=0.5)
        self.assertAlmostEqual(hertz / expect_hertz, 1, delta=0.02)

    def test_worst_loop_in_both_orders(self):
        _, close_margin = analytic_margin(50e6)
        for loops in ([self.wide, self.close], [self.close, self.wide]):
            with self.subTest(order=loops):
                lines = self.run_main([self.wide] + loops + ["--bias", self.bias])
                self.assertAlmostEqual(float(lines["loop_pm_deg"]), close_margin, delta=0.5)

    def test_bias_figures(self):
        expect_hertz, expect_margin = analytic_margin(200e6, low_gain=50)
        lines = self.run_main([self.wide, self.close, "--bias", self.bias])
        self.assertAlmostEqual(float(lines["bias_loop_gain_db"]), 20 * math.log10(50), delta=0.1)
        self.assertAlmostEqual(float(lines["bias_pm_deg"]), expect_margin, delta=0.5)
        self.assertAlmostEqual(float(lines["bias_crossover_mhz"]) * 1e6 / expect_hertz, 1, delta=0.02)

    def run_main(self, argv):
        import io
        from contextlib import redirect_stdout
        buffer = io.StringIO()
        with redirect_stdout(buffer):
            self.assertEqual(loop_gain.main(argv), 0)
        return dict(line.split(" = ") for line in buffer.getvalue().splitlines())

    def test_missing_or_garbled_file_fails(self):
        for path in (os.path.join(self.folder, "bias.dat"), os.path.join(HERE, "cases", "loop_shunt_garbled.dat")):
            with self.subTest(path=path):
                self.assertNotEqual(loop_gain.main([self.wide, self.wide, "--bias", path]), 0)

    def test_bias_not_given(self):
        with self.assertRaises(SystemExit):
            loop_gain.main([self.wide, self.wide])


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is needed")
class ShuntInjection(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.half = loop_gain.read_probe(run_case(cls.folder, "loop_shunt.sp", "half"))
        cls.full = loop_gain.read_probe(run_case(cls.folder, "loop_shunt.sp", "full", "leak=0.5", "leak=0"))
        cls.positive = loop_gain.read_probe(
            run_case(cls.folder, "loop_shunt.sp", "positive", "gpair 0 o1 tap sense", "gpair 0 o1 sense tap"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_leak_halves_the_gain(self):
        for rows, gain in ((self.half, 50), (self.full, 100)):
            with self.subTest(gain=gain):
                expect_hertz, expect_margin = analytic_margin(200e6, low_gain=gain)
                hertz, margin = loop_gain.phase_margin(rows, loop_gain.blackman)
                self.assertAlmostEqual(loop_gain.low_frequency_gain_db(rows, loop_gain.blackman),
                                       20 * math.log10(gain), delta=0.1)
                self.assertAlmostEqual(margin, expect_margin, delta=0.5)
                self.assertAlmostEqual(hertz / expect_hertz, 1, delta=0.02)

    def test_positive_feedback_fails(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.low_frequency_gain_db(self.positive, loop_gain.blackman)

    def test_swapped_runs_fail(self):
        rows = [(frequency, sense2, tap2, sense1, tap1) for frequency, sense1, tap1, sense2, tap2 in self.half]
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.phase_margin(rows, loop_gain.blackman)

    def test_swapped_nodes_miss_the_answer(self):
        rows = [(frequency, tap1, sense1, tap2, sense2) for frequency, sense1, tap1, sense2, tap2 in self.half]
        self.assertGreater(abs(loop_gain.low_frequency_gain_db(rows, loop_gain.blackman) - 20 * math.log10(50)), 3)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(loop_gain.main([os.path.join(folder, "a.dat"), os.path.join(folder, "b.dat"),
                                                "--bias", os.path.join(folder, "c.dat")]), 0)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.dat")
            with open(path, "w") as handle:
                handle.write("1e3 1 0 0 0 1 0 0\n2e3 x 0 0 0 1 0 0 0\n")
            with self.assertRaises(loop_gain.LoopError):
                loop_gain.read_probe(path)

    def test_gain_never_above_one(self):
        # v(x) of 1/3 with the voltage probe and nothing else gives T = 0.5 at every frequency
        rows = [(frequency, 1 / 3 + 0j, 0j, 0j, 0j) for frequency in (1e3, 1e4, 1e5, 1e6)]
        self.assertAlmostEqual(loop_gain.tian(*rows[0][1:]), 0.5)
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.phase_margin(rows)


if __name__ == "__main__":
    unittest.main()
