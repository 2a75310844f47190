"""Known-answer tests of the Tian loop-gain and phase-margin measurement."""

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


def analytic_margin(pole2):
    def gain(frequency):
        s = 2j * math.pi * frequency
        return 100 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * pole2)))
    low, high = 1e6, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain(low)))


def probe_file(folder, pole2):
    """Runs the two-pole case in ngspice and returns its probe file."""
    deck = os.path.join(folder, f"loop_{int(pole2)}.sp")
    out = os.path.join(folder, f"loop_{int(pole2)}.dat")
    with open(os.path.join(HERE, "cases", "loop_two_pole.sp")) as handle:
        text = handle.read()
    text = text.replace(".param pole2=200e6", f".param pole2={pole2:g}").replace("$outfile", out)
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed on the two-pole case: {result.stdout[-500:]} {result.stderr[-500:]}")
    return out


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is needed")
class TwoPoleLoop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.wide = probe_file(cls.folder, 200e6)
        cls.close = probe_file(cls.folder, 50e6)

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
                lines = self.run_main([self.wide] + loops)
                self.assertAlmostEqual(float(lines["loop_pm_deg"]), close_margin, delta=0.5)

    def run_main(self, argv):
        import io
        from contextlib import redirect_stdout
        buffer = io.StringIO()
        with redirect_stdout(buffer):
            self.assertEqual(loop_gain.main(argv), 0)
        return dict(line.split(" = ") for line in buffer.getvalue().splitlines())


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(loop_gain.main([os.path.join(folder, "a.dat"), os.path.join(folder, "b.dat")]), 0)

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
