"""The core bench's replica devices must have the sizes of the core devices they stand for."""

import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PAIRS = {"xrep1p": "xm1p", "xrep1n": "xm1n", "xrep3p": "xm3p", "xrep3n": "xm3n"}


def devices(path):
    """Instance name to (model, w, l, ng) for every MOS line of a netlist file."""
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 6 or not fields[0].lower().startswith("x") or "mos" not in fields[5]:
                continue
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            found[fields[0].lower()] = (fields[5], sizes.get("w"), sizes.get("l"), sizes.get("ng", "1"))
    return found


class Replicas(unittest.TestCase):
    def test_sizes_match_the_core(self):
        core = devices(os.path.join(ROOT, "blocks", "tia_core.sp"))
        bench = devices(os.path.join(ROOT, "benches", "core.sp"))
        for replica, device in PAIRS.items():
            self.assertIn(replica, bench)
            self.assertIn(device, core)
            self.assertEqual(bench[replica], core[device], f"{replica} against {device}")


if __name__ == "__main__":
    unittest.main()
