"""Writes a laygo2 design as a flat klayout.db layout, with pins and labels in the top cell."""

from pathlib import Path

import numpy as np
import klayout.db as kdb

import laygo2.object as lo

from . import tech

LABEL_HEIGHT = 100


class OutputError(ValueError):
    """An output path that cannot be written, named with its problem in one line."""


def check_folder(folder, wanted=None):
    """An output folder's path, refused when it is empty, a file or lies under a file; nothing is made.

    wanted names the output that needs the folder, for the message; by default the folder itself.
    """
    if not str(folder).strip():
        raise OutputError("the output folder is an empty path")
    folder = Path(folder)
    wanted = Path(wanted) if wanted is not None else folder
    for part in (folder, *folder.parents):
        if part.exists() and not part.is_dir():
            raise OutputError(f"cannot write {wanted}: {part} is a file, not a folder")
    return folder


def make_folder(folder, wanted=None):
    """Make an output folder that check_folder accepts."""
    folder = check_folder(folder, wanted)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_output_file(path):
    """An output file's path, refused before any work when it is empty, a folder or under a file.

    A folder on the way that does not exist yet is allowed; write_output makes it once there is
    something to write, so that a tool that fails leaves nothing behind.
    """
    if not str(path).strip():
        raise OutputError("the output file is an empty path")
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"cannot write {path}: it is a folder")
    check_folder(path.parent, path)
    return path


def write_output(path, text):
    """Write a text output whose path check_output_file accepts, making its folder first."""
    path = check_output_file(path)
    make_folder(path.parent, path)
    path.write_text(text)
    return path


def _layer_index(layout, name, purpose):
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def _box(xy):
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(x0), int(y0), int(x1), int(y1))


def _rect_xy(rect, origin):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    return origin + xy + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])


def _shapes(obj, origin=np.array([0, 0]), orientation="R0"):
    """Yield (kind, layer, purpose, xy, netname) for every drawn object, flattened."""
    if isinstance(obj, lo.Pin):
        yield "pin", obj.layer[0], "pin", origin + np.asarray(obj.xy), obj.netname
    elif isinstance(obj, lo.Rect):
        yield "rect", obj.layer[0], obj.layer[1], _rect_xy(obj, origin), obj.netname
    elif isinstance(obj, lo.VirtualInstance):
        if obj.shape is not None and tuple(obj.shape) != (1, 1):
            raise ValueError(f"arrayed instance {obj.name} is not supported by the export")
        if obj.transform != "R0" or orientation != "R0":
            raise ValueError(f"instance {obj.name} is turned ({obj.transform}); the export places instances unturned")
        inner_origin = origin + np.asarray(obj.xy)
        for element in obj.native_elements.values():
            if not isinstance(element, lo.Pin):
                yield from _shapes(element, inner_origin)
    elif isinstance(obj, lo.Text):
        return
    else:
        raise ValueError(f"the export cannot draw a {type(obj).__name__}")


def to_layout(design, cellname=None):
    """A klayout.db Layout holding the design flattened into one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cellname or design.cellname)
    ports = set()
    for _, obj in design.items():
        for kind, name, purpose, xy, netname in _shapes(obj):
            box = _box(xy)
            if box.width() == 0 or box.height() == 0:
                continue
            if kind == "pin":
                if not netname:
                    raise ValueError("a pin without a net name cannot be labelled")
                top.shapes(_layer_index(layout, name, "pin")).insert(box)
                label = kdb.Text(netname, kdb.Trans(box.center().x, box.center().y))
                label.size = LABEL_HEIGHT
                top.shapes(_layer_index(layout, name, "text")).insert(label)
                ports.add(netname)
            else:
                top.shapes(_layer_index(layout, name, purpose)).insert(box)

    # merge each drawn layer so the GDS holds one polygon per connected area
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 0:
            region = kdb.Region(top.shapes(index))
            region.merge()
            top.shapes(index).clear()
            top.shapes(index).insert(region)
    return layout, ports


def write_gds(design, path, cellname=None):
    layout, _ = to_layout(design, cellname)
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"cannot write {path}: it is a folder")
    make_folder(path.parent, path)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
