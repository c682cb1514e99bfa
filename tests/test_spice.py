import os
import shutil
import tempfile
import unittest

from gritta import spice


class Columns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "table.dat")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_known_columns(self):
        self.write(" 0.1 1e-6 0.1 25\n 0.2 2e-6 0.2 20\n")
        data = spice.read_columns(self.path, ["id", "gm_id"])
        self.assertEqual(data["x"], [0.1, 0.2])
        self.assertEqual(data["id"], [1e-6, 2e-6])
        self.assertEqual(data["gm_id"], [25.0, 20.0])

    def test_cut_line_fails(self):
        self.write(" 0.1 1e-6 0.1 25\n 0.2 2e-6\n")
        with self.assertRaises(spice.SpiceError):
            spice.read_columns(self.path, ["id", "gm_id"])

    def test_garbled_value_fails(self):
        self.write(" 0.1 1e-6 0.1 nan?\n")
        with self.assertRaisesRegex(spice.SpiceError, "unreadable"):
            spice.read_columns(self.path, ["id", "gm_id"])

    def test_empty_or_missing_file_fails(self):
        self.write("")
        with self.assertRaises(spice.SpiceError):
            spice.read_columns(self.path, ["id"])
        with self.assertRaises(spice.SpiceError):
            spice.read_columns(os.path.join(self.folder, "none.dat"), ["id"])


class OperatingPoint(unittest.TestCase):
    def test_transient_operating_point_fails(self):
        # a node fed by a current into a capacitor alone has no DC solution
        deck = ("* floating node\nI1 0 a 1n\nC1 a 0 1p\nR1 b 0 1k\nV1 b 0 1\n"
                ".option gmin=1e-18\n.tran 1n 10n\n.print tran v(a)\n.end\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spice.SpiceError, "operating point"):
                spice.run_whole(deck, folder)

    def test_sound_operating_point_passes(self):
        deck = "* divider\nR1 a b 1k\nR2 b 0 1k\nV1 a 0 1\n.tran 1n 10n\n.print tran v(b)\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("v(b)", spice.run_whole(deck, folder).lower())


if __name__ == "__main__":
    unittest.main()
