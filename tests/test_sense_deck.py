import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sense_deck as deck  # noqa: E402

NETLIST = """** sch_path: sense_amp.sch
.subckt sa_bias BIAS_EN VBN VDD VSS
XMdiode0 VBN VBN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
.subckt sense_amp INP INN TRIMP TRIMN VBN SAE OUT OUT_B VDD VSS
XMtail_aux src_aux tail_gate VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMmain_p drain_p INP src_main VSS sg13_lv_nmos
+ w=2.4u l=0.6u ng=1 m=1
XMmain_n drain_n INN src_main VSS sg13_lv_nmos w=2.4u l=0.6u ng=1 m=1
XMaux_p drain_p TRIMP src_aux VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 m=1
XMaux_n drain_n TRIMN src_aux VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 m=1
XMload_p drain_p VSS VDD VDD sg13_lv_pmos w=0.5u l=0.7u ng=1 m=1
XRload_p VDD drain_p VSS rppd w=0.5u l=25u m=1 b=0
.ends
"""


class Netlist(unittest.TestCase):
    def test_pair_found_across_a_continuation_line(self):
        devices = deck.subckt_devices(NETLIST, "sense_amp")
        main = deck.device_on_gate(devices, "INP")
        self.assertEqual((main.name, main.drain, main.source), ("xmmain_p", "drain_p", "src_main"))
        self.assertEqual(deck.vth_vector("xsa", main), "@n.xsa.xmmain_p.nsg13_lv_nmos[vth]")

    def test_other_subcircuits_and_resistors_are_left_out(self):
        names = [device.name for device in deck.subckt_devices(NETLIST, "sense_amp")]
        self.assertNotIn("xmdiode0", names)
        self.assertNotIn("xrload_p", names)
        self.assertIn("xmload_p", names)

    def test_aux_tail_is_not_the_pair(self):
        devices = deck.subckt_devices(NETLIST, "sense_amp")
        pair = (deck.device_on_gate(devices, "TRIMP"), deck.device_on_gate(devices, "TRIMN"))
        self.assertEqual(deck.tail_of(devices, "src_aux", pair), "vss")

    def test_missing_subcircuit_or_gate_fails(self):
        with self.assertRaises(deck.DeckError):
            deck.subckt_devices(NETLIST, "trim_dac")
        with self.assertRaises(deck.DeckError):
            deck.device_on_gate(deck.subckt_devices(NETLIST, "sense_amp"), "SAE")
        with self.assertRaises(deck.DeckError):
            deck.tail_of(deck.subckt_devices(NETLIST, "sense_amp"), "src_main",
                         deck.subckt_devices(NETLIST, "sense_amp"))


class Levels(unittest.TestCase):
    def test_positive_input_lowers_inn_and_negative_lowers_inp(self):
        self.assertEqual(deck.input_levels(0.03, 1.2), (1.2, 1.2 - 0.03))
        self.assertEqual(deck.input_levels(-0.03, 1.2), (1.2 - 0.03, 1.2))


class Output(unittest.TestCase):
    def test_rows_in_order(self):
        text = "noise\nROW 1 2.5\nROW 2 -3e-3\nOTHER 9\n"
        self.assertEqual(deck.tagged_rows(text, "ROW"), [[1.0, 2.5], [2.0, -3e-3]])

    def test_garbled_or_empty_row_fails(self):
        with self.assertRaises(deck.DeckError):
            deck.tagged_rows("ROW 1 abc\n", "ROW")
        with self.assertRaises(deck.DeckError):
            deck.tagged_rows("ROW\n", "ROW")


class Environment(unittest.TestCase):
    variables = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "/tmp",
                 "SIGNOFF_VDD": "1.08", "SIGNOFF_VREF": "0.98", "PDK_ROOT": "/opt/pdk"}

    def test_read(self):
        env = deck.environment(self.variables)
        self.assertEqual((env.vdd, env.vref), (1.08, 0.98))

    def test_missing_or_bad_value_fails(self):
        for name, value in (("SIGNOFF_VREF", None), ("SIGNOFF_VDD", "abc"), ("SIGNOFF_VREF", "1.5")):
            variables = dict(self.variables)
            if value is None:
                del variables[name]
            else:
                variables[name] = value
            with self.assertRaises(deck.DeckError):
                deck.environment(variables)


if __name__ == "__main__":
    unittest.main()
