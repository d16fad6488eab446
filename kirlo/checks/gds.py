"""Reading a cell from a GDS file for the own checks."""

from pathlib import Path

import klayout.db as kdb


class ReadError(Exception):
    """The GDS or the cell in it cannot be read."""


def read_layout(path, cell_name, error=ReadError):
    """The layout and the named cell; raises `error` for a missing file, an unreadable one or a missing cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as cause:
        raise error(f"cannot read {path}: {cause}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"no cell {cell_name} in {path}")
    return layout, cell
