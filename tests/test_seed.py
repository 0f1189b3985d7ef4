"""Mismatch draws against corner"""

import tempfile
import unittest
from pathlib import Path

from measure import ngspice

HBTS = ["xq1", "xq2", "xq3", "xq4", "xq5"]

BODY = """
vc c 0 1.0
vb b 0 0.85

* HBT units between hv nMOS so that both kinds draw in turn
xq1 c b 0 0 npn13G2 Nx=1
xm1 c b 0 0 sg13_hv_nmos w=1u l=1u
xq2 c b 0 0 npn13G2 Nx=1
xq3 c b 0 0 npn13G2 Nx=1
xm2 c b 0 0 sg13_hv_nmos w=2u l=1u ng=2
xq4 c b 0 0 npn13G2 Nx=1
xm3 c b 0 0 sg13_hv_nmos w=1u l=0.5u
xq5 c b 0 0 npn13G2 Nx=1

.control
set numdgt=12
op
{prints}
echo "step = {step}"
.endc
.end
"""

CORNERS = {
    "tt": dict(process="tt", vdd=2.5, temp=27, res="typ", cap="typ", hbt="typ", params={"vddd": 1.2}),
    "slow_cold": dict(process="ss", vdd=2.25, temp=-40, res="wcs", cap="wcs", hbt="wcs", params={"vddd": 1.08}),
}


class SeedAcrossCorners(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="seed_")
        cls.step = 0

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def areas(self, corner, seed):
        """Drawn relative area of each HBT instance at one corner and seed."""
        type(self).step += 1
        step = self.step
        prints = "\n".join(f"let area_{name} = @q.{name}.qnpn13g2[area]\nprint area_{name}" for name in HBTS)
        deck = f"* seed {seed} at {corner}\n" + ngspice.kit_header(seed=seed, **CORNERS[corner])
        deck += BODY.format(prints=prints, step=step)
        found = ngspice.run(deck, Path(self.folder.name), step, [f"area_{name}" for name in HBTS], name=f"{corner}_{seed}")
        areas = [found[f"area_{name}"] for name in HBTS]
        print(f"\n  seed {seed} at {corner}: " + " ".join(f"{area:.6f}" for area in areas), end=" ")
        return areas

    def test_same_draws_at_tt_and_slow_cold(self):
        typical = self.areas("tt", 7)
        slow = self.areas("slow_cold", 7)
        for name, a, b in zip(HBTS, typical, slow):
            self.assertAlmostEqual(a, b, places=9, msg=f"{name} draws differently at slow_cold")

    def test_instances_draw_apart(self):
        areas = self.areas("tt", 7)
        self.assertEqual(len({round(area, 6) for area in areas}), len(areas))
        self.assertTrue(all(0.5 < area < 1.5 for area in areas), areas)
        self.assertGreater(max(areas) - min(areas), 0.01)

    def test_seeds_draw_apart(self):
        seven = self.areas("tt", 7)
        eight = self.areas("tt", 8)
        for name, a, b in zip(HBTS, seven, eight):
            self.assertNotAlmostEqual(a, b, places=6, msg=f"{name} draws the same at seeds 7 and 8")


if __name__ == "__main__":
    unittest.main()
