from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    pass


def read_top(path, cell=None):
    """Layout and top cell of a GDS; refuses a missing, empty or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not readable GDS ({str(error).splitlines()[0]})") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(i).name for i in tops) or "none"
            raise CheckError(f"{path} should hold one top cell, holds {names}")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} has no shapes")
    return layout, top
