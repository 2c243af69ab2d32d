"""Reads MOS fingers, MIM units and their nets back from a drawn GDS with KLayout's own extraction.

Nothing here uses the generator's data: the layout is read as the kit's layers, fingers are extracted as
four-terminal MOS devices, MIM units as boxes with the nets of their plates, and nets take their names
from the labels in the top cell. The checks and tests compare what was drawn with what was meant.
"""

import gzip
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech

CONDUCTORS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
GDS_HEADER = b"\x00\x06\x00\x02"   # the HEADER record that opens every GDS stream
GZIP_MAGIC = b"\x1f\x8b"


class ReadError(Exception):
    """The layout cannot be read as a layout of ours."""


@dataclass(frozen=True)
class Finger:
    kind: str
    x: float          # device position, um
    y: float
    width: float      # um
    length: float
    gate: str
    source: str
    drain: str


def load(path):
    """The layout and top cell of a GDS file, plain or gzipped, with exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: not a readable GDS ({error})") from None

    # KLayout also reads OASIS, DXF and other formats under any name, and DXF carries no database unit.
    opener = gzip.open if path.read_bytes()[:2] == GZIP_MAGIC else open
    with opener(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise ReadError(f"{path}: not a GDS stream file")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReadError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def labels(layout, top):
    """Net names of the top cell's labels on the metal text layers, with their metal."""
    found = {}
    for name in LABELLED:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(name)
    return found


def _net_name(net):
    return net.expanded_name() if net is not None else ""


def _extractor(layout, top):
    """A one-thread netlist extractor of the top cell, and a function giving it a kit layer by name."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1

    def polygons(name):
        index = layout.find_layer(*tech.layer(name))
        return extractor.make_polygon_layer(index if index is not None else layout.layer(*tech.layer(name)), name)
    return extractor, polygons


def fingers(layout, top):
    """Every MOS finger of the layout with its terminals' net names."""
    extractor, polygons = _extractor(layout, top)

    activ, poly, psd, nwell = (polygons(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    conductors = {name: polygons(name) for name in CONDUCTORS}
    texts = {}
    for name in LABELLED:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is not None:
            texts[name] = extractor.make_text_layer(index, name + "_text")

    # the substrate as a drawn layer in memory, so that ties and bulk terminals join it
    bulk_index = layout.layer()
    top.shapes(bulk_index).insert(top.bbox().enlarged(1000, 1000))
    substrate = extractor.make_polygon_layer(bulk_index, "bulk") - nwell

    n_activ = activ - psd - nwell
    p_activ = (activ & psd) & nwell
    n_gate, p_gate = n_activ & poly, p_activ & poly
    n_sd, p_sd = n_activ - n_gate, p_activ - p_gate
    p_tie, n_tie = (activ & psd) - nwell, (activ - psd) & nwell
    for kind, gate, sd, well in (("nmos", n_gate, n_sd, substrate), ("pmos", p_gate, p_sd, nwell)):
        device = kdb.DeviceExtractorMOS4Transistor(kind)
        extractor.extract_devices(device, {"SD": sd, "G": gate, "P": poly, "W": well})

    # connectivity from diffusion and poly up through the metals
    for layer in (n_sd, p_sd, p_tie, n_tie, substrate, nwell, poly, *conductors.values()):
        extractor.connect(layer)
    for layer in (n_sd, p_sd, p_tie, n_tie, poly):
        extractor.connect(layer, conductors["Cont"])
    extractor.connect(p_tie, substrate)
    extractor.connect(n_tie, nwell)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    for name, text in texts.items():
        extractor.connect(conductors[name], text)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    found = []
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            box = device.trans.disp
            found.append(Finger(
                kind=device.device_class().name.lower(),
                x=round(box.x, 4), y=round(box.y, 4),
                width=device.parameter("W"), length=device.parameter("L"),
                gate=_net_name(device.net_for_terminal("G")),
                source=_net_name(device.net_for_terminal("S")),
                drain=_net_name(device.net_for_terminal("D"))))
    return found


def read(path):
    layout, top = load(path)
    return fingers(layout, top)


def rows(found):
    """Fingers grouped into rows by height, bottom row first, each sorted from left to right."""
    grouped = {}
    for finger in found:
        grouped.setdefault(finger.y, []).append(finger)
    return [sorted(grouped[y], key=lambda finger: finger.x) for y in sorted(grouped)]


def is_dummy(finger, rail):
    return finger.gate == finger.source == finger.drain == rail


def unit_pattern(row, letters, rail="vss", fingers_per_unit=2, terminal="gate"):
    """The row as one letter a unit: letters maps nets to letters, and a dummy unit reads D.

    terminal says which net tells the units apart. With "drain", a finger takes the net of the one
    terminal of its source and drain that has a letter, because the extraction names either diffusion
    the source. A unit whose fingers disagree or have no lettered net reads '?'.
    """
    if len(row) % fingers_per_unit:
        raise ReadError(f"a row of {len(row)} fingers is not made of {fingers_per_unit}-finger units")
    pattern = []
    for start in range(0, len(row), fingers_per_unit):
        unit = row[start:start + fingers_per_unit]
        nets = {lettered_net(finger, letters, terminal) for finger in unit}
        if all(is_dummy(finger, rail) for finger in unit):
            pattern.append("D")
        elif len(nets) == 1 and None not in nets:
            pattern.append(letters[nets.pop()])
        else:
            pattern.append("?")
    return "".join(pattern)


def lettered_net(finger, letters, terminal="gate"):
    """The finger's net on the terminal that tells devices apart, or None if it has no letter."""
    if terminal == "gate":
        return finger.gate if finger.gate in letters else None
    if terminal != "drain":
        raise ReadError(f"devices are told apart by their gate or drain, not by {terminal!r}")
    found = [net for net in (finger.source, finger.drain) if net in letters]
    return found[0] if len(found) == 1 else None


def centroid(found, net, terminal="gate"):
    """Width-weighted centre, in um, of the fingers with the net on the gate or on a diffusion ("drain")."""
    if terminal == "gate":
        chosen = [finger for finger in found if finger.gate == net]
    elif terminal == "drain":
        chosen = [finger for finger in found if net in (finger.source, finger.drain)]
    else:
        raise ReadError(f"devices are told apart by their gate or drain, not by {terminal!r}")
    if not chosen:
        raise ReadError(f"no finger has its {terminal} on {net}")
    total = sum(finger.width for finger in chosen)
    return (sum(finger.x * finger.width for finger in chosen) / total,
            sum(finger.y * finger.width for finger in chosen) / total)


def _region(layout, top, name):
    index = layout.find_layer(*tech.layer(name))
    return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()


def tie_rings(layout, top, kind="ptap"):
    """Closed rings of substrate ties (ptap) or well ties (ntap), each as the region it encloses.

    A tie area with several holes, such as a ring with a bar across it, gives one region for each hole.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"a tie ring is ptap or ntap, not {kind!r}")
    activ, psd, nwell = (_region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    ties = (activ & psd) - nwell if kind == "ptap" else (activ - psd) & nwell
    ties.merge()
    enclosed = []
    for polygon in ties.each():
        for hole in range(polygon.holes()):
            enclosed.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))))
    return enclosed


def device_area(layout, top, kind=None):
    """Activ that is not a tie, of one device kind or of both, the area that rings must enclose."""
    activ, psd, nwell = (_region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    nmos, pmos = activ - psd - nwell, (activ & psd) & nwell
    return {"nmos": nmos, "pmos": pmos, None: nmos + pmos}[kind]
# MIM capacitors
MIM_CONDUCTORS = ["Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


@dataclass(frozen=True)
class MimUnit:
    x: float          # centre of the MIM, um
    y: float
    width: float      # um
    height: float
    top: str
    bottom: str


def mim_units(layout, top):
    """Every MIM box with the nets of its plates, named by the top cell's labels.

    The top plate is the MIM itself, reached from TopMetal1 through Vmim; the bottom plate is the Metal5
    under it. Metal3 to TopMetal1 are joined through their vias, which is all that our arrays use.
    """
    extractor, polygons = _extractor(layout, top)

    conductors = {name: polygons(name) for name in MIM_CONDUCTORS}
    mim, vmim = polygons("MIM"), polygons("Vmim")
    for layer in (*conductors.values(), mim, vmim):
        extractor.connect(layer)
    for lower, upper in zip(MIM_CONDUCTORS, MIM_CONDUCTORS[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.connect(conductors["TopMetal1"], vmim)
    extractor.connect(vmim, mim)
    for name in LABELLED + ["TopMetal1"]:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is not None and name in conductors:
            extractor.connect(conductors[name], extractor.make_text_layer(index, name + "_text"))
    extractor.extract_netlist()

    index = layout.find_layer(*tech.layer("MIM"))
    if index is None:
        return []
    found = []
    for polygon in kdb.Region(top.begin_shapes_rec(index)).merged().each():
        box = polygon.bbox()
        centre = box.center()
        found.append(MimUnit(
            x=round(centre.x * layout.dbu, 4), y=round(centre.y * layout.dbu, 4),
            width=round(box.width() * layout.dbu, 4), height=round(box.height() * layout.dbu, 4),
            top=_net_name(extractor.probe_net(mim, centre)),
            bottom=_net_name(extractor.probe_net(conductors["Metal5"], centre))))
    return sorted(found, key=lambda unit: (unit.y, unit.x))
