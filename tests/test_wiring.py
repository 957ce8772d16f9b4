#!/usr/bin/env python3
# Wiring load script tests

import pathlib
import tempfile
import unittest

import netlist_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "wiring.py"
KNOWN = ROOT / "tests" / "cases" / "wiring_known.spice"


def run_script(cell, netlist):
    status, figures, _ = netlist_script.run(SCRIPT, [cell], netlist)
    return status, figures


def variant(folder, old, new):
    return netlist_script.variant(KNOWN, folder, old, new)


class WiringScript(unittest.TestCase):
    def test_known_comparator_loads(self):
        print("PREN, PREP and INN loads of the known comparator")
        status, figures = run_script("comparator", KNOWN)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["pren_ff"][0], 4.0, delta=1e-4)
        self.assertAlmostEqual(figures["prep_ff"][0], 3.75, delta=1e-4)
        self.assertAlmostEqual(figures["inn_ff"][0], 1.5, delta=1e-4)
        self.assertAlmostEqual(figures["pre_imbalance_ff"][0], 0.25, delta=1e-4)

    def test_inner_nets_in_lower_case(self):
        print("PREN and PREP written in lower case, as the extraction writes inner nets")
        with tempfile.TemporaryDirectory() as folder:
            path = variant(folder, "C0 PREN VSS 2.0f", "C0 pren VSS 2.0f")
            path.write_text(path.read_text().replace("C3 PREP VSS", "C3 prep VSS").replace("X0 PREN", "X0 pren"))
            status, figures = run_script("comparator", path)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["pren_ff"][0], 4.0, delta=1e-4)
        self.assertAlmostEqual(figures["prep_ff"][0], 3.75, delta=1e-4)

    def test_imbalance_keeps_its_sign_both_ways(self):
        print("PREP loaded more than PREN")
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_script("comparator", variant(folder, "C3 PREP VSS 3.0f", "C3 PREP VSS 4.0f"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["pre_imbalance_ff"][0], -0.75, delta=1e-4)

    def test_both_orders_and_prefixes_add_up(self):
        print("VBN written in both orders and in pF")
        status, figures = run_script("bias", KNOWN)
        self.assertEqual(status, 0)
        self.assertEqual(list(figures), ["vbn_ff"])
        self.assertAlmostEqual(figures["vbn_ff"][0], 25.0, delta=1e-4)

    def test_cell_without_its_net_fails(self):
        print("a TOP switch whose TOP is not in the netlist")
        with tempfile.TemporaryDirectory() as folder:
            path = variant(folder, "X0 TOP SMPT mid1", "X0 TOPX SMPT mid1")
            path.write_text(path.read_text().replace("C0 TOP VSS 0.75f", "C0 TOPX VSS 0.75f"))
            status, figures = run_script("topswitch", path)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_cell_or_netlist_fails(self):
        print("no bpswitch subcircuit, an absent file, an unset variable and an unknown cell")
        status, figures = run_script("bpswitch", KNOWN)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_script("bias", pathlib.Path(folder) / "absent.spice")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        status, figures = run_script("bias", None)
        self.assertNotEqual(status, 0)
        status, figures = run_script("cdac", KNOWN)
        self.assertNotEqual(status, 0)

    def test_garbled_value_fails(self):
        print("garbled and missing capacitor values")
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_script("bias", variant(folder, "C0 VBN VSS 0.02p", "C0 VBN VSS 0.02x2p"))
            self.assertNotEqual(status, 0)
            self.assertEqual(figures, {})
            status, figures = run_script("bias", variant(folder, "C0 VBN VSS 0.02p", "C0 VBN VSS"))
            self.assertNotEqual(status, 0)
            self.assertEqual(figures, {})

    def test_untied_substrate_fails(self):
        print("a substrate node that no tie joins to VSS")
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_script("topswitch", variant(folder, "C0 TOP VSS 0.75f", "C0 TOP untied_substrate 0.75f"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
