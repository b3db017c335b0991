#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py  writes the known-answer layouts of rules.py
# ---------------------------------------------------------------------------
#
# Each case is one small GDS whose top cell has the case's name, drawn near
# one limit of LU.b or of a wide-line space rule. Layer numbers are written
# here by hand from the kit's layer table, so that a wrong reading of the
# layer map in rules.py shows in the tests. Run from anywhere with an
# interpreter that has the klayout module; the files land beside this file.

import os

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
DBU  = 0.001

# ---------------------------------------------------------------- layers

ACTIVE     = (1, 0)
CONTACT    = (6, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
PSD        = (14, 0)
INDUCTOR   = (27, 0)
METAL3     = (30, 0)
NWELL      = (31, 0)
METAL4     = (50, 0)
METAL5     = (67, 0)
TOPMETAL2  = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def child(self, name, x, y):
        cell = self.layout.create_cell(f"{self.name}_{name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def write(self):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = self.name
        self.layout.write(os.path.join(HERE, self.name + ".gds"), options)


# ---------------------------------------------------------------- devices

def tie(case, x, y, contact=True, cell=None):
    """2 um square P+ tie with its lower left corner at x, y"""
    case.box(ACTIVE, x, y, x + 2, y + 2, cell)
    case.box(PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2, cell)
    if contact:
        case.box(CONTACT, x + 0.92, y + 0.92, x + 1.08, y + 1.08, cell)
        case.box(METAL1, x + 0.5, y + 0.5, x + 1.5, y + 1.5, cell)


def n_active(case, left, right):
    case.box(ACTIVE, left, 0, right, 2)


def nwell_tap(case, x, y):
    """N+ tap in its own N-well, which LU.b leaves alone"""
    case.box(NWELL, x - 1, y - 1, x + 3, y + 3)
    case.box(ACTIVE, x, y, x + 2, y + 2)


# ---------------------------------------------------------------- latch-up
# The tie spans x 0 to 2 um; an N+ area in the same rows reaches as far
# from it as its far end lies from x = 2 um or x = 0.

def latchup_19um():
    case = Case("latchup_19um")
    tie(case, 0, 0)
    n_active(case, 17, 21)
    n_active(case, -19.9, -16)
    nwell_tap(case, 60, 0)
    case.write()


def latchup_21um():
    case = Case("latchup_21um")
    tie(case, 0, 0, cell=case.child("tie", 0, 0))
    n_active(case, 17, 23)
    n_active(case, -20.5, -16)
    case.write()


def latchup_partly_beyond():
    case = Case("latchup_partly_beyond")
    tie(case, 0, 0)
    n_active(case, 12, 27)
    case.write()


def latchup_tie_without_contact():
    case = Case("latchup_tie_without_contact")
    tie(case, 0, 0)
    tie(case, 30, 0, contact=False)
    n_active(case, 34, 36)
    case.write()


# ---------------------------------------------------------------- wide lines
# A wide line runs up from y = 0 with its right side at x = 0; the
# neighbour starts one space to the right of it.

def beside(case, layer, width, length, space, neighbour_width, run, cell=None):
    case.box(layer, -width, 0, 0, length)
    case.box(layer, space, 0, space + neighbour_width, run, cell)


def m1e_space_0p21():
    case = Case("m1e_space_0p21")
    beside(case, METAL1, 0.5, 5, 0.21, 0.2, 2)
    case.write()


def m1e_space_0p23():
    case = Case("m1e_space_0p23")
    beside(case, METAL1, 0.5, 5, 0.23, 0.2, 2)
    # two lines of exactly 0.3 um are not wider than 0.3 um
    case.box(METAL1, 10, 0, 10.3, 5)
    case.box(METAL1, 10.5, 0, 10.8, 5)
    case.write()


def m2e_space_0p23():
    case = Case("m2e_space_0p23")
    beside(case, METAL2, 1, 5, 0.23, 0.2, 2, cell=case.child("neighbour", 0, 0))
    case.write()


def m2e_space_0p25():
    case = Case("m2e_space_0p25")
    beside(case, METAL2, 1, 5, 0.25, 0.2, 2)
    case.write()


def m2e_run_1um():
    case = Case("m2e_run_1um")
    beside(case, METAL2, 1, 5, 0.23, 0.2, 1)
    case.write()


def m2e_two_wide_0p23():
    case = Case("m2e_two_wide_0p23")
    beside(case, METAL2, 1, 5, 0.23, 1, 5)
    case.write()


def metaln_each_0p23():
    case = Case("metaln_each_0p23")
    for step, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        cell = case.child(f"metal{step + 2}", 0, 0)
        case.box(layer, -1 + 10 * step, 0, 10 * step, 5, cell)
        case.box(layer, 0.23 + 10 * step, 0, 0.43 + 10 * step, 2, cell)
    case.write()


def m3f_space_0p59():
    case = Case("m3f_space_0p59")
    beside(case, METAL3, 12, 20, 0.59, 1, 15)
    case.write()


def m3f_space_0p61():
    case = Case("m3f_space_0p61")
    beside(case, METAL3, 12, 20, 0.61, 1, 15)
    case.write()


def tm2br_space_4p9():
    case = Case("tm2br_space_4p9")
    beside(case, TOPMETAL2, 6, 60, 4.9, 2, 55)
    case.write()


def tm2br_space_5p1():
    case = Case("tm2br_space_5p1")
    beside(case, TOPMETAL2, 6, 60, 5.1, 2, 55)
    case.write()


def tm2br_inductor_4p9():
    case = Case("tm2br_inductor_4p9")
    beside(case, TOPMETAL2, 6, 60, 4.9, 2, 55)
    case.box(INDUCTOR, -10, -5, 12, 65)
    case.write()


CASES = [
    latchup_19um, latchup_21um, latchup_partly_beyond, latchup_tie_without_contact,
    m1e_space_0p21, m1e_space_0p23, m2e_space_0p23, m2e_space_0p25, m2e_run_1um,
    m2e_two_wide_0p23, metaln_each_0p23, m3f_space_0p59, m3f_space_0p61,
    tm2br_space_4p9, tm2br_space_5p1, tm2br_inductor_4p9,
]

if __name__ == "__main__":
    for make in CASES:
        make()
