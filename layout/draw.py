# ---------------------------------------------------------------------------
# draw.py    shapes, vias, labels and kit cells for the layout scripts
# ---------------------------------------------------------------------------
# Imported by each block's script under `klayout -zz -r`, with KLAYOUT_PATH
# pointing at the kit's klayout folder. Lengths are in um.

import os

import pya

layout = pya.Layout()
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "m1_label": (8, 25), "m2_label": (10, 25), "m3_label": (30, 25), "m4_label": (50, 25),
    "m5_label": (67, 25), "topmetal1_label": (126, 25),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def nm(value):
    return int(round(value * 1000))


# ---------------------------------------------------------------------------
# shapes and placement
# ---------------------------------------------------------------------------
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, half_width, half_height=None):
    box(cell, layer, x - half_width, y - (half_height or half_width), x + half_width, y + (half_height or half_width))


def label(cell, layer, text, x, y):
    cell.shapes(LAYER[layer]).insert(pya.Text(text, nm(x), nm(y)))


def place(parent, child, x, y, rotation=pya.Trans.R0):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, nm(x), nm(y))))


# ---------------------------------------------------------------------------
# contacts and vias
# ---------------------------------------------------------------------------
def poly_contact(cell, x, y, via=False, grow=0.0):
    square(cell, "poly", x, y, 0.15)
    square(cell, "cont", x, y, 0.08)
    box(cell, "m1", x - 0.145 + min(grow, 0), y - 0.145, x + 0.145 + max(grow, 0), y + 0.145)
    if via:
        square(cell, "via1", x, y, 0.095)
        square(cell, "m2", x, y, 0.145, 0.10)


# Landings are 0.72 um long, so that a landing alone meets the minimum area.
def landing(cell, layer, x, y, along):
    square(cell, layer, x, y, *((0.36, 0.10) if along == "x" else (0.10, 0.36)))


def via1(cell, x, y, along="x"):
    square(cell, "via1", x, y, 0.095)
    square(cell, "m1", x, y, 0.145)
    landing(cell, "m2", x, y, along)


def via2(cell, x, y, along="x"):
    square(cell, "via2", x, y, 0.095)
    landing(cell, "m2", x, y, along)
    landing(cell, "m3", x, y, "y")


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.095)
    landing(cell, "m3", x, y, "y")
    square(cell, "m4", x, y, 0.145, 0.10)


def stack_to_m3(cell, x, y, along="x"):
    via1(cell, x, y, along)
    via2(cell, x, y, along)


# ---------------------------------------------------------------------------
# kit cells
# ---------------------------------------------------------------------------
# IHP's PCells take their parameters as strings, such as '2u'.
def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"no {name} PCell, is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def device(kind, width, length=0.13, fingers=1):
    return pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)


def stdcell(name):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    library = pya.Layout()
    library.read(STDCELL_GDS)
    source = library.cell(name)
    if source is None:
        raise RuntimeError(f"no {name} in {STDCELL_GDS}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target


def write(top, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    size = top.dbbox()
    print(f"{top.name}: {size.width():.2f} um x {size.height():.2f} um -> {path}")
