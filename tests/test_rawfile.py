import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from gritta import rawfile

HEADER = """Title: test
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: {points}
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(b)\tvoltage
"""


def binary_raw(path, rows, declared=None):
    with open(path, "wb") as handle:
        handle.write(HEADER.format(points=declared or len(rows)).encode())
        handle.write(b"Binary:\n")
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def ascii_raw(path, rows, declared=None):
    with open(path, "w") as handle:
        handle.write(HEADER.format(points=declared or len(rows)))
        handle.write("Values:\n")
        for index, row in enumerate(rows):
            handle.write(f" {index}\t{row[0]:.15e}\n")
            for value in row[1:]:
                handle.write(f"\t{value:.15e}\n")


ROWS = [[0.0, 0.1, -0.2], [1e-9, 0.3, -0.4], [2e-9, 0.5, 0.6]]


class RawFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def test_binary_and_ascii_read_the_same(self):
        for writer in (binary_raw, ascii_raw):
            path = self.path(writer.__name__)
            writer(path, ROWS)
            plot = rawfile.last(path)
            self.assertEqual(list(plot["v(a)"]), [0.1, 0.3, 0.5])
            self.assertEqual(list(plot["v(b)"]), [-0.2, -0.4, 0.6])
            self.assertEqual(list(plot["time"]), [0.0, 1e-9, 2e-9])

    def test_truncated_binary_fails(self):
        path = self.path("cut.raw")
        binary_raw(path, ROWS)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:-12])
        with self.assertRaisesRegex(rawfile.RawError, "truncated"):
            rawfile.read(path)

    def test_truncated_ascii_fails(self):
        path = self.path("cut.raw")
        ascii_raw(path, ROWS[:2], declared=3)
        with self.assertRaisesRegex(rawfile.RawError, "truncated"):
            rawfile.read(path)

    def test_cut_header_fails(self):
        path = self.path("header.raw")
        with open(path, "w") as handle:
            handle.write(HEADER.format(points=3).split("Variables:")[0])
        with self.assertRaises(rawfile.RawError):
            rawfile.read(path)

    def test_missing_plot_fails(self):
        path = self.path("ok.raw")
        binary_raw(path, ROWS)
        with self.assertRaises(rawfile.RawError):
            rawfile.last(path, "ac analysis")

    @unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
    def test_ngspice_raw_and_its_truncation(self):
        deck = self.path("rc.sp")
        with open(deck, "w") as handle:
            handle.write("rc\nV1 a 0 PULSE(0 1 1u 1n 1n 1 2)\nR1 a b 1k\nC1 b 0 1n\n"
                         ".control\ntran 10n 5u\nwrite rc.raw v(b)\n.endc\n.end\n")
        subprocess.run(["ngspice", "-b", deck], cwd=self.folder, check=True, capture_output=True)
        plot = rawfile.last(self.path("rc.raw"))
        final = plot["v(b)"][-1]
        self.assertAlmostEqual(final, 1 - np.exp(-4), delta=2e-3)
        size = os.path.getsize(self.path("rc.raw"))
        with open(self.path("rc.raw"), "r+b") as handle:
            handle.truncate(size - 100)
        with self.assertRaisesRegex(rawfile.RawError, "truncated"):
            rawfile.read(self.path("rc.raw"))


if __name__ == "__main__":
    unittest.main()
