"""Replica devices in the benches must have the sizes and terminals of the block devices they stand for."""

import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PAIRS = {"xrep1p": "xm1p", "xrep1n": "xm1n", "xrep3p": "xm3p", "xrep3n": "xm3n"}

# replica instance of benches/replicas.sp: the block and device it copies
REPLICAS = {
    "xrep_gm2": ("offset_loop", "xmg2a"),
    "xrep_gm2_tail": ("offset_loop", "xmt3"),
    "xrep_gm1_tail": ("offset_loop", "xmt1"),
    "xrep_stage_tail": ("offset_loop", "xmt5"),
    "xrep_fast_tail": ("offset_loop", "xmtf"),
    "xrep_gm1_source": ("offset_loop", "xmg1b"),
    "xrep_gm1_sink": ("offset_loop", "xmm2"),
    "xrep_copycore": ("bias", "xmcopycore"),
    "xrep_bias_amp_tail": ("bias", "xmtail"),
    "xrep_inj_tail": ("injector", "xmtail"),
    "xrep_cml1_tail": ("post_amp", "xmt1"),
    "xrep_cml2_tail": ("post_amp", "xmt2"),
    "xrep_cml3_tail": ("post_amp", "xmt3"),
    "xrep_core_tail": ("tia_core", "xm5"),
    "xrep_follow_p": ("tia_core", "xm8p"),
    "xrep_follow_n": ("tia_core", "xm8n"),
}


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


def terminals(path):
    """Instance name to (kind, (d, g, s, b), w, l, ng) for every MOS of a block file."""
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 6 or not fields[0].lower().startswith("x") or not fields[5].startswith("sg13_lv_"):
                continue
            found[fields[0].lower()] = (fields[5][len("sg13_lv_"):], tuple(fields[1:5]), *sizes_of(line))
    return found


def sizes_of(line):
    sizes = dict(re.findall(r"(\w+)=(\S+)", line))
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"no size in: {line.strip()}")
    return sizes["w"], sizes["l"], sizes.get("ng", "1")


def replicas(text):
    """(instance, kind, (d, g, s, b), w, l, ng) for every replica line of a deck's text."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].startswith("replica_"):
            found.append((fields[0].lower(), fields[5][len("replica_"):], tuple(fields[1:5]), *sizes_of(line)))
    return found


def local(net):
    """A bench net as the block sees it: the last part of a hierarchical name, ground as vssa."""
    name = net.split(".")[-1]
    return "vssa" if name == "0" else name


def mismatches(text, blocks):
    """Every way in which the replicas of a deck differ from their block devices."""
    found = []
    for instance, kind, nets, w, l, ng in replicas(text):
        if instance not in REPLICAS:
            found.append(f"{instance}: no block device named for it")
            continue
        block, device = REPLICAS[instance]
        if device not in blocks[block]:
            found.append(f"{instance}: {block} has no {device}")
            continue
        block_kind, block_nets, block_w, block_l, block_ng = blocks[block][device]
        if (kind, w, l, ng) != (block_kind, block_w, block_l, block_ng):
            found.append(f"{instance}: {kind} {w} {l} {ng} against {block_kind} {block_w} {block_l} {block_ng}")
        if tuple(local(net) for net in nets) != block_nets:
            found.append(f"{instance}: terminals {nets} against {block_nets}")
    return found


def block_devices():
    return {name: terminals(os.path.join(ROOT, "blocks", f"{name}.sp"))
            for name in {block for block, _ in REPLICAS.values()}}


class Replicas(unittest.TestCase):
    def test_sizes_match_the_core(self):
        core = devices(os.path.join(ROOT, "blocks", "tia_core.sp"))
        bench = devices(os.path.join(ROOT, "benches", "core.sp"))
        for replica, device in PAIRS.items():
            self.assertIn(replica, bench)
            self.assertIn(device, core)
            self.assertEqual(bench[replica], core[device], f"{replica} against {device}")

    def test_every_bench_replica_matches_its_device(self):
        blocks = block_devices()
        decks = glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "model", "*.sp"))
        seen = 0
        for deck in decks:
            with open(deck) as handle:
                text = handle.read()
            seen += len(replicas(text))
            self.assertEqual(mismatches(text, blocks), [], deck)
        self.assertGreaterEqual(seen, 20)

    def test_a_wrong_size_is_found(self):
        blocks = block_devices()
        text = "xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=12u l=0.5u ng=4\n"
        self.assertEqual(len(mismatches(text, blocks)), 1)

    def test_a_wrong_terminal_is_found(self):
        blocks = block_devices()
        text = "xrep_gm2 pd xrx.vref xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4\n"
        self.assertEqual(len(mismatches(text, blocks)), 1)

    def test_an_unnamed_replica_is_found(self):
        text = "xrep_other a b c d replica_nmos w=1u l=1u ng=1\n"
        self.assertEqual(len(mismatches(text, block_devices())), 1)

    def test_a_replica_without_size_fails(self):
        with self.assertRaises(ValueError):
            replicas("xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos ng=4\n")


if __name__ == "__main__":
    unittest.main()
