import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_shares  # noqa: E402

# output totals as ngspice names them; each device total reads high, as the kit's OSDI models' do
TOTALS = [
    ("onoise_total", 5e-6),
    ("onoise_total_n.xdut.xota.x0.nsg13_hv_pmos", 9e-3),
    ("onoise_total_n.xdut.xota.x0.nsg13_hv_pmos_flicker", 2e-6),
    ("onoise_total_n.xdut.xota.x0.nsg13_hv_pmos_flicker", 1e-6),
    ("onoise_total_n.xdut.xota.x0.nsg13_hv_pmos_idid", 2e-6),
    ("onoise_total_rref", 8e-3),
    ("onoise_total_rref_thermal", 2e-6),
    ("onoise_total_rref_1overf", 0.0),
    ("onoise_total_n.xdut.xpass.xr1a.nr1", 7e-3),
    ("onoise_total_n.xdut.xpass.xr1a.nr1_body thermal noise", 1e-6),
    ("onoise_total_n.xdut.xpass.xr2a.nr1", 7e-3),
    ("onoise_total_n.xdut.xpass.xr2a.nr1_body thermal noise", 1e-6),
    ("onoise_total_n.xdut.xpass.xr2a.nr1_body 1/f noise", 0.0),
    ("onoise_total_n.xdut.xbuf.xmf.nsg13_hv_pmos", 3e-3),
    ("onoise_total_n.xdut.xbuf.xmf.nsg13_hv_pmos_idid", 1e-6),
    ("inoise_total_rref_thermal", 4e-3),
]


def raw(totals):
    lines = ["Title: * run at tt", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(totals)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(totals)]
    lines += ["Values:", f" 0\t{totals[0][1]:.15e}"]
    lines += [f"\t{value:.15e}" for _, value in totals[1:]]
    return "\n".join(lines) + "\n"


class Shares(unittest.TestCase):
    def test_known_answer(self):
        figures = noise_shares.figures(noise_shares.read_raw(raw(TOTALS)))
        self.assertAlmostEqual(figures["vn_ota_uvrms"], 3.0, places=9)
        self.assertAlmostEqual(figures["vn_reference_uvrms"], 2.0, places=9)
        self.assertAlmostEqual(figures["vn_divider_uvrms"], math.sqrt(2.0), places=9)
        self.assertAlmostEqual(figures["vn_sum_uvrms"], 4.0, places=9)
        self.assertAlmostEqual(figures["vn_sum_ratio"], 0.8, places=9)

    def test_missing_share_fails(self):
        totals = [item for item in TOTALS if "xpass" not in item[0]]
        with self.assertRaisesRegex(noise_shares.SharesError, "xdut.xpass.xr1"):
            noise_shares.figures(noise_shares.read_raw(raw(totals)))

    def test_silent_share_fails(self):
        totals = [(name, 0.0 if name.startswith("onoise_total_rref_") else value)
                  for name, value in TOTALS]
        with self.assertRaisesRegex(noise_shares.SharesError, "no noise from rref"):
            noise_shares.figures(noise_shares.read_raw(raw(totals)))

    def test_missing_total_fails(self):
        with self.assertRaisesRegex(noise_shares.SharesError, "no onoise_total"):
            noise_shares.figures(noise_shares.read_raw(raw(TOTALS[1:])))

    def test_garbled_value_fails(self):
        text = raw(TOTALS).replace("\t8.000000000000000e-03", "\teight")
        with self.assertRaisesRegex(noise_shares.SharesError, "line 29"):
            noise_shares.read_raw(text)

    def test_short_values_fail(self):
        text = raw(TOTALS).rsplit("\t", 1)[0] + "\n"
        with self.assertRaisesRegex(noise_shares.SharesError, "values for"):
            noise_shares.read_raw(text)

    def test_no_header_fails(self):
        with self.assertRaisesRegex(noise_shares.SharesError, "no header"):
            noise_shares.read_raw("nothing here\n")


if __name__ == "__main__":
    unittest.main()
