# ============================================================================
# test_cap_array.py : cap array records, placement, views and capacitance
# ============================================================================

import os
from collections import Counter
from fractions import Fraction

import klayout.db as db
import pytest

from mekal import place, sweep, tech
from mekal.devices import mim
from mekal.measure import spice
from mekal.primitives import cap_array
from mekal.primitives.cap_array import CapArray

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH   = os.path.join(ROOT, "benches", "caps", "caps.sp")
UNEQUAL = os.path.join(ROOT, "benches", "caps", "caps_unequal.sp")
QUAD    = os.path.join(ROOT, "benches", "caps", "caps_quad.sp")

CUT_CASES = [record for _, record in
             sweep.load(os.path.join(ROOT, "tests", "cases", "caps_tv1b.toml"))]


def record(**changes):
    values = dict(name="caps_test", w=5.0, l=5.0, groups=[8, 8])
    values.update(changes)
    return CapArray(**values)


# ----------------------------------------------------------------------------
# Record limits
# ----------------------------------------------------------------------------


def test_least_unit_is_legal():
    record(w=1.14, l=1.145)


def test_width_one_step_under_mim_a_refused():
    with pytest.raises(tech.RuleError, match=r"w: 1\.135 um .*MIM\.a"):
        record(w=1.135, l=2.0)


def test_area_just_under_mim_f_refused():
    # 1.14 x 1.14 is 1.2996 um2, under the 1.3 um2 of MIM.f
    with pytest.raises(tech.RuleError, match=r"1\.2996 um2 .*MIM\.f"):
        record(w=1.14, l=1.14)


def test_largest_unit_is_legal_and_one_step_more_refused():
    record(w=75.0, l=75.0, groups=[2, 2])
    with pytest.raises(tech.RuleError, match=r"MIM\.g"):
        record(w=75.0, l=75.005, groups=[2, 2])


def test_total_mim_area_just_past_mim_gr_refused():
    # 36 units with the dummies: 69.68 x 69.68 gives 174791 um2, one step more 174803 um2
    record(w=69.68, l=69.68, groups=[8, 8])
    with pytest.raises(tech.RuleError, match=r"174803 um2 .*MIM\.gR"):
        record(w=69.685, l=69.68, groups=[8, 8])


@pytest.mark.parametrize("groups", [[3, 5], [1, 1], [1, 3, 5]])
def test_two_odd_groups_refused(groups):
    with pytest.raises(tech.RuleError, match="common centroid"):
        record(groups=groups)


@pytest.mark.parametrize("groups", [[], "8,8", [0, 4], [8.0, 8], [True, 2], 16])
def test_garbled_groups_refused(groups):
    with pytest.raises(tech.RuleError, match="groups"):
        record(groups=groups)


def test_off_grid_unit_refused():
    with pytest.raises(tech.RuleError, match="off the 5 nm grid"):
        record(w=5.002)


def test_wrong_kit_refused():
    with pytest.raises(tech.RuleError, match="nokit"):
        record(kit="nokit")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def test_every_group_on_the_centre(caps_record):
    rows, columns = caps_record.shape()
    pattern = caps_record.pattern()
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for group, count in enumerate(caps_record.groups):
        cells = [(r, c) for r in range(rows) for c in range(columns) if pattern[r][c] == group]
        assert len(cells) == count
        mean = (Fraction(sum(r for r, _ in cells), count), Fraction(sum(c for _, c in cells), count))
        assert mean == centre, f"group {group + 1} of {caps_record.name} at {mean}"


def test_dummy_ring_is_bot(caps_record):
    nets = caps_record.units()
    ring = nets[0] + nets[-1] + [line[0] for line in nets] + [line[-1] for line in nets]
    assert set(ring) == {"BOT"}
    inner = Counter(net for line in nets[1:-1] for net in line[1:-1])
    assert inner == {f"TOP{g + 1}": count for g, count in enumerate(caps_record.groups)}


def test_equal_groups_come_out_as_a_checkerboard():
    pattern = place.centroid_grid([8, 8], 4, 4)
    for r in range(4):
        for c in range(3):
            assert pattern[r][c] != pattern[r][c + 1]


def test_odd_group_takes_the_centre():
    assert place.centroid_grid([8, 1], 3, 3)[1][1] == 1


@pytest.mark.parametrize("groups, shape", [([12], (4, 3)), ([11, 2], (13, 1)), ([8, 8], (4, 4))])
def test_grid_stands_upright(groups, shape):
    assert record(groups=groups).shape() == shape


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------


def test_netlist_has_every_unit_top_plate_first(caps_record):
    text = cap_array.netlist(caps_record)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[2].split()[2:] == caps_record.ports
    size = f"w={tech.snap(caps_record.w):g}u l={tech.snap(caps_record.l):g}u"
    assert all(" ".join(line[4:6]) == size and line[3] == "cap_cmim" for line in lines)
    tops = Counter(line[1] for line in lines)
    assert all(line[2] == "BOT" for line in lines)
    rows, columns = caps_record.shape()
    assert tops["BOT"] == (rows + 2) * (columns + 2) - rows * columns
    for group, count in enumerate(caps_record.groups):
        assert tops[f"TOP{group + 1}"] == count


def test_layout_units_and_labels(caps_record, written_gds):
    layout = written_gds(caps_record)
    cell = layout.top_cell()
    mims = list(cell.each_shape(layout.find_layer(*tech.LAYERS["MIM"])))
    rows, columns = caps_record.shape()
    assert len(mims) == (rows + 2) * (columns + 2)
    sizes = {(tech.snap(shape.dbox.width()), tech.snap(shape.dbox.height())) for shape in mims}
    assert sizes == {(caps_record.w, caps_record.l)}
    texts = {shape.text.string for shape in
             cell.each_shape(layout.find_layer(*tech.LAYERS["Metal3.text"]))}
    assert texts == set(caps_record.ports)


def test_cuts_of_a_wide_unit_are_spread_and_bounded():
    centres = mim.cut_centres(75.0)
    assert len(centres) == mim.CUTS_MOST
    half = tech.rule("TV1.a") / 2
    assert centres[0] - half >= tech.rule("MIM.d") - 1e-9
    assert 75.0 - centres[-1] - half >= tech.rule("MIM.d") - 1e-9
    gaps = [b - a - 2 * half for a, b in zip(centres, centres[1:])]
    assert min(gaps) >= tech.rule("TV1.b") - 1e-9


def test_least_unit_holds_one_cut_inside_mim_d():
    assert mim.cut_centres(1.14) == [0.57]
    centre = mim.cut_centres(1.145)[0]
    half = tech.rule("TV1.a") / 2
    assert centre - half >= tech.rule("MIM.d") - 1e-9
    assert 1.145 - centre - half >= tech.rule("MIM.d") - 1e-9


# ----------------------------------------------------------------------------
# Wiring to BOT: the same for every unit
# ----------------------------------------------------------------------------


def shapes_of(canvas, layer, wanted):
    return [box for box, net in canvas.conductors[layer] if wanted(net)]


def region(boxes):
    scale = 1 / tech.DBU
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*[round(value * scale) for value in box]))
    return found.merged()


def test_one_track_for_each_unit_all_ending_together(caps_record):
    canvas = cap_array.generate(caps_record)
    tracks = [(box, net) for box, net in canvas.conductors["Metal4"] if net != "BOT"]
    counts = Counter(net for _, net in tracks)
    assert counts == {f"TOP{g + 1}": count for g, count in enumerate(caps_record.groups)}
    assert len({box[2] for box, _ in tracks}) == 1
    for net in counts:
        assert len({box[0] for box, other in tracks if other == net}) == 1


def test_spines_stand_clear_of_every_bot_shape(caps_record):
    canvas = cap_array.generate(caps_record)
    spines = region(shapes_of(canvas, "Metal3", lambda net: net != "BOT"))
    assert spines.count() == len(caps_record.groups)
    clearance = round(cap_array.SPINE_CLEARANCE / tech.DBU)
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        bottom = region(shapes_of(canvas, layer, lambda net: net == "BOT"))
        assert spines.separation_check(bottom, clearance).count() == 0, layer


def test_every_unit_faces_the_mesh_on_each_side(caps_record):
    canvas = cap_array.generate(caps_record)
    plates = shapes_of(canvas, "TopMetal1", lambda net: net != "BOT")
    bottom = region(shapes_of(canvas, "TopMetal1", lambda net: net == "BOT"))
    every = region(box for box, _ in canvas.conductors["TopMetal1"])
    space, step = tech.rule("TM1.b"), tech.GRID
    assert len(plates) == sum(caps_record.groups)
    for x1, y1, x2, y2 in plates:
        for clear, facing in (((x2, y1, x2 + space, y2), (x2 + space, y1, x2 + space + step, y2)),
                              ((x1 - space, y1, x1, y2), (x1 - space - step, y1, x1 - space, y2)),
                              ((x1, y2, x2, y2 + space), (x1, y2 + space, x2, y2 + space + step)),
                              ((x1, y1 - space, x2, y1), (x1, y1 - space - step, x2, y1 - space))):
            assert (region([clear]) & every).is_empty()
            assert (region([facing]) - bottom).is_empty()


@pytest.mark.parametrize("groups, gap", [([72, 72], "Mn.e"), ([84, 85], "Mn.f")])
def test_island_run_past_mn_f_keeps_mn_f(groups, gap):
    # 12 columns of tracks at the least step span 9.84 um, 13 columns 10.66 um
    unit = cap_array.unit_geometry(record(w=1.14, l=1.145, groups=groups))
    run = unit.island[3] - unit.island[1]
    assert (run <= tech.rule("Mn.f.run")) == (gap == "Mn.e")
    assert unit.gap == tech.rule(gap)
    hole = unit.hole
    assert unit.island[0] - hole[0] == pytest.approx(tech.rule(gap))


# ----------------------------------------------------------------------------
# TopVia1 cuts of a unit
# ----------------------------------------------------------------------------


def cut_gaps(centres):
    return [round(b - a - tech.rule("TV1.a"), 4) for a, b in zip(centres, centres[1:])]


def test_cuts_keep_tv1b_and_mim_d_at_every_length():
    # every grid length from MIM.a to past the point where the cuts spread
    half = tech.rule("TV1.a") / 2
    for steps in range(228, 3800):
        length = round(steps * tech.GRID, 4)
        centres = mim.cut_centres(length)
        assert min(cut_gaps(centres), default=1.0) >= tech.rule("TV1.b") - 1e-9, length
        assert centres[0] - half >= tech.rule("MIM.d") - 1e-9, length
        assert length - centres[-1] - half >= tech.rule("MIM.d") - 1e-9, length
        assert all(abs(c / tech.GRID - round(c / tech.GRID)) < 1e-6 for c in centres), length


def test_second_cut_exactly_at_its_limit():
    # 2 x (0.36 + 0.21) + 0.84 = 1.98 um holds two cuts with no slack, one step less holds one
    assert mim.cut_centres(1.98) == [0.57, 1.41]
    assert mim.cut_centres(1.975) == [0.985]


def test_odd_step_cut_row_keeps_tv1b():
    # 6.835 um leaves an odd count of steps of slack; rounding each centre on
    # its own from 0.8975 um once put some cuts 0.415 um apart
    assert cut_gaps(mim.cut_centres(6.835)) == [tech.rule("TV1.b")] * 6
    assert mim.cut_centres(6.835)[0] == 0.895


@pytest.mark.parametrize("case", CUT_CASES, ids=[case.name for case in CUT_CASES])
def test_cut_cases_keep_tv1b_in_the_drawing(case, written_gds):
    layout = written_gds(case)
    layer = layout.find_layer(*tech.LAYERS["TopVia1"])
    cuts = db.Region(layout.top_cell().begin_shapes_rec(layer))
    assert cuts.count() > 0
    assert cuts.space_check(round(tech.rule("TV1.b") / layout.dbu)).count() == 0


# ----------------------------------------------------------------------------
# Capacitance: the kit's model against the process's figures
# ----------------------------------------------------------------------------


def run_caps(netlist, folder):
    with open(BENCH) as stream:
        bench = stream.read()
    return spice.run_bench(bench, netlist, folder, sections=(("cornerCAP.lib", "cap_typ"),),
                           names=("c1_ff", "c2_ff", "ratio_error_pct"))


def test_reference_group_matches_area_and_perimeter(tmp_path):
    # 8 units of 5 x 5 um: 8 x (1.5 fF/um2 x 25 um2 + 0.040 fF/um x 20 um) = 306.4 fF
    reference = record(name="caps_ref")
    figures = run_caps(cap_array.netlist(reference), tmp_path / "run")
    hand = 8 * mim.capacitance_ff(5.0, 5.0)
    print(f"\ncaps_ref schematic at tt: C(TOP1) = {figures['c1_ff']:.2f} fF, "
          f"C(TOP2) = {figures['c2_ff']:.2f} fF, hand {hand:.2f} fF")
    assert hand == pytest.approx(306.4)
    assert figures["c1_ff"] == pytest.approx(hand, rel=0.005)
    assert figures["c2_ff"] == pytest.approx(hand, rel=0.005)
    assert abs(figures["ratio_error_pct"]) < 1e-6


def test_bench_sense_with_one_short_unit(tmp_path):
    # one TOP2 unit 4.5 um long: TOP1 is larger, so the error reads positive
    reference = record(name="caps_ref")
    netlist = cap_array.netlist(reference)
    line = "XC1_TOP2 TOP2 BOT cap_cmim w=5u l=5u m=1"
    assert netlist.count(line) == 1
    netlist = netlist.replace(line, "XC1_TOP2 TOP2 BOT cap_cmim w=5u l=4.5u m=1")
    figures = run_caps(netlist, tmp_path / "run")
    top1 = 8 * mim.capacitance_ff(5.0, 5.0)
    top2 = 7 * mim.capacitance_ff(5.0, 5.0) + mim.capacitance_ff(5.0, 4.5)
    hand = (top1 / top2 - 1) * 100
    print(f"\nshort unit: ratio_error_pct = {figures['ratio_error_pct']:.4f}, hand {hand:.4f}")
    assert hand == pytest.approx(1.2524, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(hand, abs=0.01)


# ----------------------------------------------------------------------------
# Sense of the unequal and quad benches, on the schematic
# ----------------------------------------------------------------------------


def sweep_record(name):
    return next(record for _, record in sweep.load(os.path.join(ROOT, "designs", "primitives",
                                                              "sweep.toml"))
                if record.name == name)


def resized(netlist, instance, size, new_size):
    line = f"{instance} cap_cmim {size} m=1"
    assert netlist.count(line) == 1
    return netlist.replace(line, f"{instance} cap_cmim {new_size} m=1")


def run_deck(path, netlist, folder, names):
    with open(path) as stream:
        bench = stream.read()
    return spice.run_bench(bench, netlist, folder, sections=(("cornerCAP.lib", "cap_typ"),),
                           names=names)


def test_unequal_bench_sense_with_one_long_unit_of_the_larger_group(tmp_path):
    # one TOP2 unit 4.5 um long: TOP2 is over 8 times TOP1, so the error reads positive
    netlist = cap_array.netlist(sweep_record("caps_1_8"))
    netlist = resized(netlist, "XC1_TOP2 TOP2 BOT", "w=4u l=4u", "w=4u l=4.5u")
    figures = run_deck(UNEQUAL, netlist, tmp_path / "run", ("c1_ff", "c2_ff", "ratio_error_pct"))
    unit = mim.capacitance_ff(4.0, 4.0)
    hand = ((7 * unit + mim.capacitance_ff(4.0, 4.5)) / unit / 8 - 1) * 100
    print(f"\nlong TOP2 unit: ratio_error_pct = {figures['ratio_error_pct']:.4f}, hand {hand:.4f}")
    assert hand == pytest.approx(1.5422, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(hand, abs=0.01)


QUAD_FIGURES = ("c1_ff", "c2_ff", "c3_ff", "c4_ff", "worst_error_pct")


@pytest.mark.parametrize("long_l, short_l", [(2.2, 1.9), (2.05, 1.8)])
def test_quad_bench_picks_the_worst_group_in_both_orders(tmp_path, long_l, short_l):
    # one TOP2 unit made longer and one TOP4 unit shorter; the larger change is the worst
    netlist = cap_array.netlist(sweep_record("caps_quad"))
    netlist = resized(netlist, "XC1_TOP2 TOP2 BOT", "w=3u l=2u", f"w=3u l={long_l:g}u")
    netlist = resized(netlist, "XC1_TOP4 TOP4 BOT", "w=3u l=2u", f"w=3u l={short_l:g}u")
    figures = run_deck(QUAD, netlist, tmp_path / "run", QUAD_FIGURES)
    unit = mim.capacitance_ff(3.0, 2.0)
    groups = [4 * unit, 3 * unit + mim.capacitance_ff(3.0, long_l), 4 * unit,
              3 * unit + mim.capacitance_ff(3.0, short_l)]
    mean = sum(groups) / 4
    errors = [(group / mean - 1) * 100 for group in groups]
    hand = max(errors, key=abs)
    print(f"\nquad: worst_error_pct = {figures['worst_error_pct']:.4f}, hand {hand:.4f}")
    assert hand == (errors[1] if long_l - 2.0 > 2.0 - short_l else errors[3])
    assert figures["worst_error_pct"] == pytest.approx(hand, abs=0.01)
