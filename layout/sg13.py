"""SG13G2 drawing access for the layout scripts: the kit's PCells, boxes, labels and via stacks in um."""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402,F401  (the kit's PCell code imports it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
import klayout.db as db  # noqa: E402

# (layer, datatype)
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}


def um(x):
    return int(round(x * 1000))


class Sheet:
    """One top cell and its layout."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def pcell(self, name, **params):
        """A kit PCell variant (lengths as strings such as '2u', counts as int)."""
        p = {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()}
        return self.layout.create_cell(name, "SG13_dev", p)

    def place(self, cell, x, y, rot=0, mirror=False, into=None):
        """An instance at (x, y) um, rotated by rot degrees (0, 90, 180, 270), mirrored about x first."""
        t = db.Trans(rot // 90, mirror, um(x), um(y))
        (into or self.top).insert(db.CellInstArray(cell.cell_index(), t))
        return cell.bbox().transformed(t)

    def box(self, layer, x1, y1, x2, y2, into=None):
        (into or self.top).shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, metal, text, x, y, into=None):
        """A port's label on metal (the kit's text datatype), read by the extraction."""
        (into or self.top).shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1, into=None):
        """The kit's via_stack PCell centred at (x, y)."""
        c = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        return self.place(c, x, y, into=into)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
