import os

import klayout.db as db


class CannotMeasure(Exception):
    pass


def read_top(path, top_name):
    """The layout of a GDS file and its top cell, named or the only one."""
    if not os.path.exists(path):
        raise CannotMeasure(f"{path}: no such file")
    if not os.path.isfile(path):
        raise CannotMeasure(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotMeasure(f"{path}: not a readable GDS file ({str(error).strip()})")
    tops = list(layout.top_cells())
    if not tops:
        raise CannotMeasure(f"{path}: the file holds no cell")
    if top_name is None and len(tops) == 1:
        return layout, tops[0]
    wanted = top_name or os.path.splitext(os.path.basename(path))[0]
    matches = [cell for cell in tops if cell.name == wanted]
    if not matches:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CannotMeasure(f"{path}: no top cell named {wanted} (top cells: {names})")
    return layout, matches[0]
