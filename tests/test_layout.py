# ============================================================================
# test_layout.py : written GDS of each sweep record, read back
# ============================================================================

import klayout.db as db

from mekal import tech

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
# Differential pair
# ----------------------------------------------------------------------------


def test_gate_count(pair_record, written_gds):
    layout = written_gds(pair_record)
    cell = top(layout, pair_record)
    expected = 2 * pair_record.fingers + 2 * pair_record.dummies * pair_record.rows
    assert gates(layout, cell).count() == expected


def test_thick_oxide_over_gates(pair_record, written_gds):
    layout = written_gds(pair_record)
    cell = top(layout, pair_record)
    bare = gates(layout, cell) - region(layout, cell, "ThickGateOx")
    assert bare.is_empty(), bare.to_s()


def test_wells(pair_record, written_gds):
    layout = written_gds(pair_record)
    cell = top(layout, pair_record)
    nwell = region(layout, cell, "NWell")
    if pair_record.type == "p":
        devices = region(layout, cell, "Activ").interacting(gates(layout, cell))
        assert not devices.is_empty()
        bare = devices - nwell
        assert bare.is_empty(), bare.to_s()
    else:
        inside = gates(layout, cell) & nwell
        assert inside.is_empty(), inside.to_s()


def test_pair_ring_closed(ringed_pair_record, written_gds):
    layout = written_gds(ringed_pair_record)
    cell = top(layout, ringed_pair_record)
    rings = [p for p in region(layout, cell, "Activ").each() if p.holes() > 0]
    assert len(rings) == 1
    assert rings[0].holes() == 1
    opening = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    outside = gates(layout, cell) - opening
    assert outside.is_empty(), outside.to_s()
