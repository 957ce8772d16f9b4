#!/usr/bin/env python3
# Split DAC coupling script tests

import pathlib
import tempfile
import unittest

import netlist_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cdac_coupling.py"
KNOWN = ROOT / "tests" / "cases" / "cdac_extracted_known.spice"


def run_script(netlist):
    return netlist_script.run(SCRIPT, [], netlist)


def variant(folder, old, new):
    return netlist_script.variant(KNOWN, folder, old, new)


class CdacCouplingScript(unittest.TestCase):
    def test_known_couplings(self):
        print("known couplings in fF and in SI units")
        status, figures, _ = run_script(KNOWN)
        self.assertEqual(status, 0)
        self.assertEqual(figures["lsb_to_top_ff"], [0.05, 0.2, 0.0, 0.0])
        self.assertEqual(figures["msb_to_top_ff"], [6.4, 3.2, 1.6, 0.8, 0.6])
        self.assertEqual(figures["msb_per_unit_ff"], [0.8, 0.8, 0.8, 0.8, 0.6])
        mean = 12.6 / 16
        expected = [6.4 - 8 * mean, 3.2 - 4 * mean, 1.6 - 2 * mean, 0.8 - mean, 0.6 - mean]
        for value, target in zip(figures["msb_excess_ff"], expected):
            self.assertAlmostEqual(value, target, delta=1e-5)
        self.assertAlmostEqual(figures["msb_excess_ff"][0], 0.1, delta=1e-5)
        self.assertAlmostEqual(figures["msb_spread_ff"][0], 0.2, delta=1e-5)
        self.assertAlmostEqual(figures["cx_ff"][0], 0.5, delta=1e-5)
        self.assertAlmostEqual(figures["cpl_ff"][0], 10.0, delta=1e-5)

    def test_both_orders_of_a_pair_add_up(self):
        print("TOP to VSS written in both orders")
        status, figures, _ = run_script(KNOWN)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["cpm_ff"][0], 10.0, delta=1e-5)

    def test_unit_prefix_is_read(self):
        print("a coupling written in pF")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, _ = run_script(variant(folder, "Cw5 B3 TOP 0.05f", "Cw5 B3 TOP 0.0001p"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["lsb_to_top_ff"][0], 0.1, delta=1e-6)

    def test_missing_netlist_fails(self):
        print("missing netlist and unset variable")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, _ = run_script(pathlib.Path(folder) / "absent.spice")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        status, figures, _ = run_script(None)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_garbled_value_fails(self):
        print("garbled capacitor value")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, _ = run_script(variant(folder, "Cw2 B5 TOP 1.6f", "Cw2 B5 TOP 1.6x#"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_no_cdac_subcircuit_fails(self):
        print("netlist without the cdac subcircuit")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, _ = run_script(variant(folder, ".subckt cdac ", ".subckt other "))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_unit_on_wrong_net_fails(self):
        print("one B3 unit strapped to VSS")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, message = run_script(variant(folder, "TOPL B3 cap_cmim", "TOPL VSS cap_cmim"))
        self.assertNotEqual(status, 0)
        self.assertIn("B3", message)

    def test_untied_substrate_fails(self):
        print("substrate not tied to VSS")
        with tempfile.TemporaryDirectory() as folder:
            status, figures, message = run_script(variant(folder, "Cw9 TOP VSS 8f", "Cw9 TOP untied_substrate 8f"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("substrate", message)


if __name__ == "__main__":
    unittest.main(verbosity=2)
