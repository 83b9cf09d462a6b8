# ============================================================================
# test_layout.py : written GDS of each sweep record, read back
# ============================================================================

import klayout.db as db

from mekal import tech

from conftest import device_type, kind_of

GRID_DBU = 5
TEXT_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}

# ----------------------------------------------------------------------------
# Reading helpers
# ----------------------------------------------------------------------------


def top(layout, record):
    cells = list(layout.each_top_cell())
    assert len(cells) == 1
    cell = layout.cell(cells[0])
    assert cell.name == record.name
    return cell


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell):
    return (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()


def texts(layout, cell):
    """(string, position, text layer) of every label in the top cell."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text_pos, (info.layer, info.datatype)))
    return found


def points(shape):
    if shape.is_box():
        box = shape.box
        yield box.p1
        yield box.p2
    elif shape.is_text():
        yield shape.text_pos
    elif shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
        polygon = shape.polygon
        yield from polygon.each_point_hull()
        for hole in range(polygon.holes()):
            yield from polygon.each_point_hole(hole)
    else:
        raise AssertionError(f"unexpected shape {shape}")


# ----------------------------------------------------------------------------
# Every record
# ----------------------------------------------------------------------------


def test_single_top_cell(sweep_record, written_gds):
    layout = written_gds(sweep_record)
    top(layout, sweep_record)
    assert abs(layout.dbu - tech.DBU) < 1e-12


def test_grid(sweep_record, written_gds):
    layout = written_gds(sweep_record)
    off = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                off += [(shape.to_s(), p) for p in points(shape)
                        if p.x % GRID_DBU or p.y % GRID_DBU]
    assert not off, off[:5]


def test_port_labels(sweep_record, written_gds):
    layout = written_gds(sweep_record)
    cell = top(layout, sweep_record)
    labels = [t for t in texts(layout, cell) if t[2] in TEXT_LAYERS]
    assert sorted(t[0] for t in labels) == sorted(sweep_record.ports)
    bounds = cell.bbox()
    for string, position, layer in labels:
        assert bounds.contains(position), string
        metal = region(layout, cell, tech.METALS[list(TEXT_LAYERS).index(layer)])
        spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert (spot - metal).is_empty(), f"{string} is off its metal"


# ----------------------------------------------------------------------------
# MOS rows of every primitive
# ----------------------------------------------------------------------------


def test_gate_count(mos_record, written_gds):
    layout = written_gds(mos_record)
    cell = top(layout, mos_record)
    kind = kind_of(mos_record)
    if kind == "diff_pair":
        expected = 2 * mos_record.fingers + 2 * mos_record.dummies * len(mos_record.islands())
    elif kind == "current_mirror":
        per_side = mos_record.fingers + mos_record.cascode_fingers
        expected = per_side * (1 + mos_record.ratio) + 6
    elif kind == "switch":
        expected = mos_record.sizing.fingers + 2
    else:
        expected = mos_record.fingers + 2
    assert gates(layout, cell).count() == expected


def test_thick_oxide_over_gates(mos_record, written_gds):
    layout = written_gds(mos_record)
    cell = top(layout, mos_record)
    bare = gates(layout, cell) - region(layout, cell, "ThickGateOx")
    assert bare.is_empty(), bare.to_s()


def test_wells(mos_record, written_gds):
    layout = written_gds(mos_record)
    cell = top(layout, mos_record)
    nwell = region(layout, cell, "NWell")
    if device_type(mos_record) == "p":
        devices = region(layout, cell, "Activ").interacting(gates(layout, cell))
        assert not devices.is_empty()
        bare = devices - nwell
        assert bare.is_empty(), bare.to_s()
    else:
        inside = gates(layout, cell) & nwell
        assert inside.is_empty(), inside.to_s()


def outermost_ring(layout, cell):
    rings = [p for p in region(layout, cell, "Activ").each() if p.holes() > 0]
    assert rings
    return max(rings, key=lambda polygon: polygon.bbox().area())


def test_ring_encloses_gates(ringed_record, written_gds):
    layout = written_gds(ringed_record)
    cell = top(layout, ringed_record)
    ring = outermost_ring(layout, cell)
    assert ring.holes() == 1
    opening = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outside = gates(layout, cell) - opening
    assert outside.is_empty(), outside.to_s()


def test_ring_count(ringed_record, written_gds):
    layout = written_gds(ringed_record)
    cell = top(layout, ringed_record)
    rings = [p for p in region(layout, cell, "Activ").each() if p.holes() > 0]
    own_tie = kind_of(ringed_record) == "guard_ring" and ringed_record.own_tie
    assert len(rings) == (2 if own_tie else 1)
