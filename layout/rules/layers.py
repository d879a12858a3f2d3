# ------------------------------------------------------------------------------
# layers.py   SG13G2 layer numbers and GDS loading for rules
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# Metals from libs.tech/klayout/tech/sg13g2.map (NET lines). The front-end
# layers are not in the map, so they come from sg13g2.lyp in the same folder.
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
    "IND":         (27, 0),
}


class RuleInputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    """Read a GDS and return its layout and the cell to judge."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleInputError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: unreadable ({error})") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RuleInputError(f"{path}: no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise RuleInputError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleInputError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, name):
    """Merged, flattened shapes of one layer below the cell."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(value, dbu):
    return f"{value * dbu:.3f}"
