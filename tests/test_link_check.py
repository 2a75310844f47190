"""Known-answer tests of the link bench's wake-up and error count."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import link_check  # noqa: E402
import prbs7  # noqa: E402

START_NS = 20.0
BIT_NS = 2.0
PHASE_NS = 1.6
STOP_NS = 520.0


def waveforms(latency=1, wake_ns=60.0, flips=(), sample_falling=False):
    """Clock and dout traces of an ideal slicer: dout settles 0.3 ns after each rising edge, and is the
    complement of the data until wake_ns after the start, so no early run of correct bits can form."""
    pattern = prbs7.rotate(prbs7.prbs7(), 5)
    clock, dout = [], []
    time = 0.0
    level = 0
    while time < STOP_NS:
        edge = time + PHASE_NS
        clock += [(edge - 1.0, 0.0), (edge - 0.025, 0.0), (edge + 0.025, 1.2), (edge + 0.975, 1.2)]
        sample_edge = edge + (1.0 if sample_falling else 0.0)
        index = int((sample_edge - START_NS) // BIT_NS) - latency
        if 0 <= index:
            level = pattern[index % 127]
            if index in flips or sample_edge < START_NS + wake_ns:
                level = 1 - level
        dout += [(edge + 0.2, dout[-1][1] if dout else 0.0), (edge + 0.3, 1.2 * level)]
        time += BIT_NS
    return pattern, clock, dout


def write_case(folder, clock, dout, phase=5):
    data = os.path.join(folder, "link.dat")
    with open(data, "w") as out:
        for (tc, vc), (td, vd) in zip(clock, dout * 2):
            out.write(f"{tc * 1e-9:.6e} {vc:.4f} {td * 1e-9:.6e} {vd:.4f}\n")
    stimulus = os.path.join(folder, "stimulus.inc")
    with open(stimulus, "w") as out:
        out.write(f"* stimulus phase={phase} start_ns={START_NS:g} bit_ns={BIT_NS:g} bits=300\n")
    return data, stimulus


def judge(clock, dout, phase=5):
    pattern = prbs7.rotate(prbs7.prbs7(), phase)
    pattern = [pattern[index % 127] for index in range(300)]
    clock = [(t * 1e-9, v) for t, v in clock]
    dout = [(t * 1e-9, v) for t, v in dout]
    decisions = link_check.slice_bits(clock, dout, 1.2, 1.2, BIT_NS)
    return link_check.judge(decisions, pattern, START_NS, BIT_NS)


def early_errors(flips):
    pattern, clock, dout = waveforms(latency=1, wake_ns=20.0, flips=flips)
    latency, wake_ns, _, _ = judge(clock, dout)
    decisions = link_check.slice_bits([(t * 1e-9, v) for t, v in clock], [(t * 1e-9, v) for t, v in dout],
                                      1.2, 1.2, BIT_NS)
    stretched = [pattern[index % 127] for index in range(300)]
    return link_check.early_errors(decisions, stretched, START_NS, BIT_NS, latency, wake_ns)


def from_wake(flips, wake_ns=40.0, stop_ns=None):
    pattern, clock, dout = waveforms(latency=1, wake_ns=wake_ns, flips=flips)
    if stop_ns is not None:
        clock = [(t, v) for t, v in clock if t < stop_ns]
        dout = [(t, v) for t, v in dout if t < stop_ns]
    latency, wake, _, _ = judge(clock, dout)
    decisions = link_check.slice_bits([(t * 1e-9, v) for t, v in clock], [(t * 1e-9, v) for t, v in dout],
                                      1.2, 1.2, BIT_NS)
    stretched = [pattern[index % 127] for index in range(300)]
    return link_check.errors_from_wake(decisions, stretched, START_NS, BIT_NS, latency, wake)


class KnownAnswers(unittest.TestCase):
    def test_clean_link(self):
        _, clock, dout = waveforms(latency=1, wake_ns=60.0)
        latency, wake_ns, errors, checked = judge(clock, dout)
        self.assertEqual(latency, 1)
        self.assertEqual(errors, 0)
        # first sampled edge at or after 60 ns is at 61.6 ns, valid 0.5 ns later
        self.assertAlmostEqual(wake_ns, 61.6 + 0.5, delta=0.01)
        self.assertGreaterEqual(checked, 127)

    def test_wake_time_scales(self):
        _, clock, dout = waveforms(latency=2, wake_ns=120.0)
        _, wake_ns, _, _ = judge(clock, dout)
        self.assertAlmostEqual(wake_ns, 121.6 + 0.5, delta=0.01)

    def test_errors_counted_after_deadline_only(self):
        # bit 150 is sliced at about 322 ns, after the deadline, bit 30 well before it
        _, clock, dout = waveforms(latency=1, wake_ns=40.0, flips=(30, 150, 151))
        _, _, errors, _ = judge(clock, dout)
        self.assertEqual(errors, 2)

    def test_late_error_breaks_the_run(self):
        _, clock, dout = waveforms(latency=1, wake_ns=40.0, flips=(20,))
        _, wake_ns, _, _ = judge(clock, dout)
        # the run of 16 restarts after bit 20, with bit 21 sliced at 65.6 ns
        self.assertAlmostEqual(wake_ns, 65.6 - START_NS + 0.5, delta=0.01)

    def test_swapped_edge_fails(self):
        # dout that changes on the falling edge is mid-window at the rising edge's 0.5 ns point
        _, clock, dout = waveforms(latency=1, wake_ns=40.0, sample_falling=True)
        shifted = [(t + 1.0, v) for t, v in dout]
        latency, wake_ns, errors, _ = judge(clock, shifted)
        self.assertTrue(wake_ns is None or errors > 0)

    def test_early_error_counted(self):
        # bits 60 and 61 are sliced near 142 ns, after the 16-bit run that starts at 41.6 ns and before 220 ns
        self.assertEqual(early_errors(flips=(60, 61)), 2)

    def test_early_errors_stop_at_deadline(self):
        # bit 100 is sliced near 222 ns, after the deadline, and bit 95 near 212 ns, before it
        self.assertEqual(early_errors(flips=(95, 100)), 1)

    def test_errors_from_wake_to_the_end(self):
        # bit 60 is sliced near 142 ns, before the deadline, and bit 150 near 322 ns, after it
        errors, _ = from_wake(flips=(60, 150))
        self.assertEqual(errors, 2)

    def test_bits_checked_from_wake(self):
        # the run of 16 starts with bit 20 at 61.6 ns; edges at 1.6 ns into each bit up to 358 ns are
        # bits 20 to 168, 149 decisions
        _, checked = from_wake(flips=(), wake_ns=40.0, stop_ns=360.0)
        self.assertEqual(checked, 149)
        # a later wake-up leaves fewer: the run starts with bit 60 at 141.6 ns, 109 decisions
        _, later = from_wake(flips=(), wake_ns=120.0, stop_ns=360.0)
        self.assertEqual(later, 109)

    def test_stuck_dout_never_wakes(self):
        _, clock, _ = waveforms()
        stuck = [(t, 0.0) for t, _ in clock]
        latency, wake_ns, errors, checked = judge(clock, stuck)
        self.assertIsNone(wake_ns)
        self.assertGreater(errors, 40)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code = link_check.main([os.path.join(folder, "none.dat"), "--stimulus", os.path.join(folder, "none.inc"),
                                    "--vdd", "1.2", "--vddd", "1.2"])
            self.assertNotEqual(code, 0)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            _, clock, dout = waveforms()
            data, stimulus = write_case(folder, clock, dout)
            with open(data, "a") as out:
                out.write("1.0e-7 0.3 garbage\n")
            code = link_check.main([data, "--stimulus", stimulus, "--vdd", "1.2", "--vddd", "1.2"])
            self.assertNotEqual(code, 0)

    def test_no_supply_given(self):
        with tempfile.TemporaryDirectory() as folder:
            _, clock, dout = waveforms()
            data, stimulus = write_case(folder, clock, dout)
            saved = {key: os.environ.pop(key) for key in ("SIGNOFF_VDD", "SIGNOFF_VDDD") if key in os.environ}
            try:
                self.assertNotEqual(link_check.main([data, "--stimulus", stimulus]), 0)
            finally:
                os.environ.update(saved)

    def test_whole_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            _, clock, dout = waveforms(latency=1, wake_ns=60.0)
            data, stimulus = write_case(folder, clock, dout)
            self.assertEqual(link_check.main([data, "--stimulus", stimulus, "--vdd", "1.2", "--vddd", "1.2"]), 0)


if __name__ == "__main__":
    unittest.main()
