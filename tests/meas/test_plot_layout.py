"""Tests of meas/plot_layout.py: the bounding box of a GDS of known size, and no plot from a
missing, garbled or ambiguous GDS."""

import os
import subprocess
import sys

import klayout.db as db

from tests.meas.test_sqmeas import ROOT, Records

SCRIPT = os.path.join(ROOT, "meas", "plot_layout.py")


def run(*args):
    p = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


class PlotLayout(Records):
    def gds(self, name, boxes, tops=("t",)):
        """A GDS with one box per (cell, layer, datatype, x0, y0, x1, y1), coordinates in um."""
        layout = db.Layout()
        layout.dbu = 0.005
        cells = {n: layout.create_cell(n) for n in tops}
        for cell, layer, dtype, *xy in boxes:
            li = layout.layer(layer, dtype)
            cells[cell].shapes(li).insert(db.DBox(*xy))
        path = os.path.join(self.dir, name)
        layout.write(path)
        return path

    def test_known_box(self):
        # met1 from (-2, 1) to (8, 21) and li1 inside it: 10 um wide, 20 um high, 200 um^2; a swap of
        # width and height or a factor of 2 in the units would show.
        path = self.gds("k.gds", [("t", 68, 20, -2, 1, 8, 21), ("t", 67, 20, 0, 2, 1, 3)])
        png = os.path.join(self.dir, "k.png")
        rc, out, err = run(path, png)
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        self.assertAlmostEqual(fig["width_um"], 10.0, places=6)
        self.assertAlmostEqual(fig["height_um"], 20.0, places=6)
        self.assertAlmostEqual(fig["area_um2"], 200.0, places=4)
        self.assertTrue(0 < os.path.getsize(png) < 150_000)
        from PIL import Image
        self.assertEqual(Image.open(png).text.get("Software"), "meas/plot_layout.py")

    def test_missing_gds_fails(self):
        png = os.path.join(self.dir, "m.png")
        rc, out, _ = run(os.path.join(self.dir, "none.gds"), png)
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")
        self.assertFalse(os.path.exists(png))

    def test_garbled_gds_fails(self):
        path = os.path.join(self.dir, "g.gds")
        with open(path, "wb") as fh:
            fh.write(b"\x00\x06\x00\x02\x00\x03 not a stream file")
        png = os.path.join(self.dir, "g.png")
        rc, out, _ = run(path, png)
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")
        self.assertFalse(os.path.exists(png))

    def test_two_top_cells_fail(self):
        path = self.gds("two.gds", [("a", 68, 20, 0, 0, 1, 1), ("b", 68, 20, 0, 0, 2, 2)],
                        tops=("a", "b"))
        png = os.path.join(self.dir, "two.png")
        rc, _, _ = run(path, png)
        self.assertEqual(rc, 1)
        self.assertFalse(os.path.exists(png))

    def test_empty_cell_fails(self):
        path = self.gds("e.gds", [])
        png = os.path.join(self.dir, "e.png")
        rc, _, _ = run(path, png)
        self.assertEqual(rc, 1)
        self.assertFalse(os.path.exists(png))
