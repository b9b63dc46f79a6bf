import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from cvc import stress
from cvc.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def simulate(folder):
    """Runs the three small cells of stress_cells.sp on the kit's models into folder."""
    init = [f"osdi {MODELS}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    init += [f"setcs sourcepath = ( $sourcepath {MODELS}/models )", "set num_threads=1"]
    Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
    shutil.copy(CASES / "stress_cells.sp", folder)
    subprocess.run(["ngspice", "-b", "stress_cells.sp"], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})


class StressTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        simulate(cls.folder)
        devices = stress.read_devices(Path(cls.folder, "devices.txt"))
        data, columns = stress.read_raw(Path(cls.folder, "stress.raw"))
        cls.found = {item.device.name: item for item in stress.stress(devices, data, columns)}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_every_mos_device_is_found(self):
        self.assertEqual(sorted(self.found), ["n.xfollow.nsg13_hv_nmos", "n.xinv.xn.nsg13_hv_nmos",
                                              "n.xinv.xp.nsg13_hv_pmos", "n.xnl.nsg13_lv_nmos", "n.xpl.nsg13_lv_pmos"])
        self.assertEqual(self.found["n.xnl.nsg13_lv_nmos"].device.kind, "lv")
        self.assertEqual(self.found["n.xinv.xp.nsg13_hv_pmos"].device.kind, "hv")

    def test_inverter_at_3v6(self):
        for name in ("n.xinv.xn.nsg13_hv_nmos", "n.xinv.xp.nsg13_hv_pmos"):
            item = self.found[name]
            self.assertAlmostEqual(item.vgs, 3.6, delta=0.01)
            self.assertAlmostEqual(item.vds, 3.6, delta=0.05)
            # The gate is 3.6 V from one end or the other except where input and output cross during the two
            # 10 ns edges.
            self.assertGreater(item.gate_over_s, 80e-9)
            self.assertLess(item.gate_over_s, 88e-9)
            self.assertEqual(item.vds_over_s, 0)

    def test_follower_keeps_gate_drain_and_gate_source_apart(self):
        item = self.found["n.xfollow.nsg13_hv_nmos"]
        self.assertAlmostEqual(item.vgd, 2.5, delta=0.01)
        self.assertLess(item.vgs, 1.5)
        self.assertGreater(item.vgs, 0.5)
        self.assertAlmostEqual(item.vds, 2.5, delta=0.01)
        self.assertEqual(item.gate_over_s, 0)
        self.assertEqual(item.peak_s, 0)

    def test_figures_count_devices_over_rating(self):
        figures, _ = stress.report(self.found.values(), Path(self.folder, "stress.txt"))
        self.assertEqual(figures["hv_gate_over_count"], 2)
        self.assertEqual(figures["lv_gate_over_count"], 0)
        self.assertEqual(figures["hv_vds_over_count"], 0)
        self.assertAlmostEqual(figures["hv_vgd_max_v"], 3.6, delta=0.05)

    def test_missing_files(self):
        with self.assertRaisesRegex(MeasurementError, "no such device listing"):
            stress.read_devices(Path(self.folder, "absent.txt"))
        with self.assertRaisesRegex(MeasurementError, "no such raw file"):
            stress.read_raw(Path(self.folder, "absent.raw"))

    def test_cut_raw_file_fails(self):
        whole = Path(self.folder, "stress.raw").read_bytes()
        cut = Path(self.folder, "cut.raw")
        cut.write_bytes(whole[:len(whole) // 2])
        with self.assertRaisesRegex(MeasurementError, "cut short"):
            stress.read_raw(cut)

    def test_listing_without_mos_fails(self):
        listing = Path(self.folder, "empty.txt")
        listing.write_text("     1 : title\n     7 : rflag flag 0 2\n")
        with self.assertRaisesRegex(MeasurementError, "no MOS device"):
            stress.read_devices(listing)


if __name__ == "__main__":
    unittest.main()
