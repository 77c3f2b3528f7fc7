from pathlib import Path

GDS_HEADER = b"\x00\x06\x00\x02"


class AreaError(ValueError):
    pass


def drawn(gds_path, cell):
    """Bounding box area (um^2) of a cell in a GDS file."""
    path = Path(gds_path)
    if not path.is_file():
        raise AreaError(f"{path}: no GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise AreaError(f"{path}: not a GDS file")

    # klayout is imported here, so that a sizing run that imports this module needs no klayout
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise AreaError(f"{path}: unreadable GDS ({problem})") from None

    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"{path}: no cell {cell!r}")
    box = found.dbbox()
    if box.empty():
        raise AreaError(f"{path}: cell {cell!r} is empty")
    return box.width() * box.height()
