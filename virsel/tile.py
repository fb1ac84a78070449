"""Arrays of a cell, mirrored about its shared edges."""

from . import kit, prims

db = prims.db


def boundary(cell):
    """The cell's prBoundary box in um."""
    layout = cell.layout()
    index = layout.find_layer(*prims.LAYERS["prBoundary"])
    if index is None:
        raise kit.KitError(f"{cell.name}: no prBoundary layer")
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise kit.KitError(f"{cell.name}: no prBoundary shape")
    box = region.bbox()
    return (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def mirror_array(cell, rows, cols, name=None):
    """A rows x cols array of cell in its own layout, odd rows and columns mirrored, on the boundary pitch."""
    if not (isinstance(rows, int) and isinstance(cols, int)) or rows < 1 or cols < 1:
        raise kit.KitError(f"mirror_array: rows and cols must be whole numbers of at least 1, not {rows} x {cols}")
    layout = cell.layout()
    x1, y1, x2, y2 = boundary(cell)
    width, height = x2 - x1, y2 - y1
    top = layout.create_cell(name or f"{cell.name}_{rows}x{cols}")
    dbu = layout.dbu
    for row in range(rows):
        for col in range(cols):
            flip_x, flip_y = col % 2 == 1, row % 2 == 1
            x = x1 + (col + (1 if flip_x else 0)) * width
            y = y1 + (row + (1 if flip_y else 0)) * height
            if flip_x and flip_y:
                rotation = db.Trans.R180
            elif flip_x:
                rotation = db.Trans.M90
            elif flip_y:
                rotation = db.Trans.M0
            else:
                rotation = db.Trans.R0
            transform = db.Trans(rotation, int(round((x - x1 if not flip_x else x + x1) / dbu)),
                                 int(round((y - y1 if not flip_y else y + y1) / dbu)))
            top.insert(db.CellInstArray(cell.cell_index(), transform))
    return top

