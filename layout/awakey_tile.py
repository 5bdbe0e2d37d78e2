# Awakey array tile

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import awakey_group as group  # noqa: E402

ROWS, COLUMNS = 3, 3
MIDDLE = (1, 1)


def placement(row, column):
    """Where the array puts group (row, column): odd groups mirrored in x, odd rows mirrored in y."""
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    x = (column + flip_x) * group.GROUP_W
    y = (row + flip_y) * group.GROUP_H
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90, (False, True): db.Trans.M0,
                (True, True): db.Trans.R180}[flip_x, flip_y]
    return db.Trans(rotation, group.nm(x), group.nm(y))


def tile_name(name, row, column):
    """The tile's name for a group label, or None where another group already labels that net."""
    for stem in ("BL", "IN_LOW", "FB"):
        if name.startswith(stem) and name[len(stem):].isdigit():
            index = int(name[len(stem):])
            if stem == "FB":
                return f"FB_{row}_{column}_{index}"
            return f"{stem}{4 * column + index}" if row == 0 else None
    if name in ("HT", "HDRB", "PUB"):
        return f"{name}_{row}_{column}"
    if name in ("WL", "PWSB"):
        return f"{name}{row}" if column == 0 else None
    if name == "VSSP":
        return name if column == 0 else None
    if name in ("VDD", "VSS"):
        return name if (row, column) == (0, 0) else None
    if "/" in name:
        return f"XG_{row}_{column}/{name}" if (row, column) == MIDDLE else None
    raise ValueError(f"no tile name for group label {name}")


def tile(path):
    body = group.layout.create_cell("awakey_group")
    pull = group.body(body)
    top = group.layout.create_cell("awakey_tile")

    # place the nine groups
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(db.CellInstArray(body.cell_index(), placement(row, column)))

    # label every port in the top cell
    for row in range(ROWS):
        for column in range(COLUMNS):
            turn = placement(row, column)
            for layer, name, x, y in group.labels(pull):
                renamed = tile_name(name, row, column)
                if renamed is None:
                    continue
                point = turn * db.Point(group.nm(x), group.nm(y))
                group.label(top, layer, renamed, point.x / 1000, point.y / 1000)
    group.box(top, "boundary", 0, 0, COLUMNS * group.GROUP_W, ROWS * group.GROUP_H)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    group.layout.write(path)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/awakey_tile.gds"
    print(f"awakey_tile: writing {target}")
    drawn = tile(target)
    area = drawn.dbbox()
    print(f"awakey_tile: {area.width():.2f} x {area.height():.2f} um")
