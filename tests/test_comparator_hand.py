# ============================================================================
# test_comparator_hand.py : comparator delay and offset sigma against hand figures
# ============================================================================

import math
import os
import re
import statistics
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from mekal import sweep
from mekal.circuits import rect_comparator
from mekal.measure import spice
from mekal.measure.offset import spice_number

from rectifier_corners import typical

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP        = os.path.join(ROOT, "designs", "rectifier", "sweep.toml")
CONFIG       = os.path.join(ROOT, "signoff", "rectifier.toml")
BENCHES      = os.path.join(ROOT, "benches", "rect_comparator")
MISMATCH     = os.path.join("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")
MOD_MISMATCH = os.path.join("libs.tech", "ngspice", "models", "sg13g2_moshv_mod_mismatch.lib")

OVERDRIVE  = 10e-3
PROBE_HZ   = 1e6
TRIP_STEP  = 2e-3
SWEEP_STEP = 20e-6
AGREEMENT  = 1.5
SAMPLES    = 30
WORKERS    = max(1, min(4, len(os.sched_getaffinity(0))))

# Capacitance is read at the middle of each third of a swing, so that its
# mean stands for the charge over the whole swing.
LEVELS = (1 / 6, 1 / 2, 5 / 6)

# input-referred devices of the offset, each pair by its path in the cell
PAIRS = {
    "pair":   ("xpair.xa", "xpair.xb", "sg13_hv_nmos"),
    "mirror": ("xload.xm1", "xload.xm2", "sg13_hv_nmos"),
    "fold":   ("xf1", "xf2", "sg13_hv_pmos"),
}


# ----------------------------------------------------------------------------
# Records, corner and runs
# ----------------------------------------------------------------------------


def comparators():
    found = [record for kind, record in sweep.load(SWEEP) if kind == "rect_comparator"]
    if not found:
        raise pytest.UsageError(f"{SWEEP} holds no rect_comparator record")
    return found


def options():
    """The sign-off's own ngspice options, written into every deck here."""
    with open(CONFIG, "rb") as stream:
        text = tomllib.load(stream).get("spice", {}).get("options", "")
    return [f".option {text}"] if text else []


def simulate(deck, netlist, folder, names, seed=None, vdd=None):
    """Figures of a deck at the typical corner, with mismatch once a seed is given."""
    corner = typical()
    suffix = "" if seed is None else "_mismatch"
    lines = deck.splitlines()
    head = options() + ([] if seed is None else [f".option seed={seed}"])
    text = "\n".join(lines[:1] + head + lines[1:]) + "\n"
    return spice.run_bench(text, netlist, folder,
                           corner=f"mos_{corner['process']}{suffix}",
                           temperature=corner["temp"],
                           vdd=corner["vdd"] if vdd is None else vdd, names=names,
                           sections=(("cornerRES.lib", f"res_{corner['res']}{suffix}"),))


def printed(folder, name):
    with open(os.path.join(folder, "ngspice.log")) as stream:
        found = re.findall(r"^\s*" + name + r"\s*=(.*)$", stream.read(), re.M)
    return [float(value) for value in found]


def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\""


# ----------------------------------------------------------------------------
# Netlist of the record
# ----------------------------------------------------------------------------


def probed(record, nodes):
    """The record's netlist with internal nodes of the cell added as ports."""
    text = rect_comparator.netlist(record)
    line = f".subckt {record.name} {' '.join(record.ports)}"
    start = text.find(line + "\n")
    assert start >= 0 and text.count(line + "\n") == 1, f"no single line '{line}'"
    body = text[start:text.index(".ends", start)]
    for node in nodes:
        assert re.search(rf"\s{node}\s", body), f"{record.name} has no node {node}"
    return text.replace(line + "\n", f"{line} {' '.join(nodes)}\n")


def subcircuit(netlist, name):
    start = re.search(rf"^\.subckt\s+{name}\s", netlist, re.M | re.I)
    assert start, f"no subcircuit {name}"
    return netlist[start.start():netlist.index(".ends", start.start())]


def device_size(netlist, cell_name, path):
    """w, l and m in um of an instance, found through its subcircuit path."""
    cell = subcircuit(netlist, cell_name)
    *calls, device = path.split(".")
    for call in calls:
        found = re.findall(rf"^{call}\s.*\s(\S+)\s*$", cell, re.M | re.I)
        assert len(found) == 1, f"no single call {call}"
        cell = subcircuit(netlist, found[0])
    found = re.findall(rf"^{device}\s.*$", cell, re.M | re.I)
    assert len(found) == 1, f"no single device {path}"
    values = dict(re.findall(r"\b(w|l|m)=(\S+)", found[0]))
    return tuple(spice_number(values[key]) * (1e6 if key != "m" else 1)
                 for key in ("w", "l")) + (spice_number(values.get("m", "1")),)


def instance(path, model):
    """The kit's wrapped device inside Xdut, as named in @ parameters."""
    return f"n.xdut.{path}.n{model}"


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------


def kit_text(relative):
    path = spice.kit_path(relative)
    if not os.path.isfile(path):
        raise spice.MeasureError(f"{path} is missing")
    with open(path) as stream:
        return stream.read()


def mismatch(model, models=None, values=None):
    """Sigma of delvto (V) and factuo per sqrt(W L / um2) of a kit device."""
    models = kit_text(MOD_MISMATCH) if models is None else models
    values = kit_text(MISMATCH) if values is None else values
    section = subcircuit(models, model)

    sigmas = []
    for parameter, mean in (("delvto", 0), ("factuo", 1)):
        given = re.findall(rf"\b{parameter}='([^']*)'", section)
        pattern = re.compile(rf"agauss\({mean},\s*(\w+)/sqrt\(m\*l\*w\*1e12\),")
        names = {found.group(1) if (found := pattern.match(text)) else None for text in given}
        assert given and len(names) == 1 and None not in names, \
            f"{model}: not every {parameter} is one agauss per sqrt(m l w)"
        found = re.findall(rf"^\.param\s+{names.pop()}\s*=\s*(\S+)", values, re.M)
        assert len(found) == 1, f"the {parameter} sigma of {model} is set {len(found)} times"
        sigmas.append(spice_number(found[0]))
    return tuple(sigmas)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

DECK_REST = """rest of n1 and x with INP below INN
Vsup  vdd  0    {vdd}
Vinn  inn  0    {vdd}
Vd    inp  inn  <BELOW>
Xdut  inp inn out vdd 0 hn1 hx <CELL>
.control
op
<ECHO>
.endc
"""

DECK_TRIP = """trip of n1, held by Vn1, with INP above INN
Vsup  vdd  0    {vdd}
Vinn  inn  0    {vdd}
Vd    inp  inn  <ABOVE>
Vn1   hn1  0    0
Xdut  inp inn out vdd 0 hn1 hx <CELL>
Bmid  mid  0    V = v(out) - v(vdd) / 2
.control
dc Vn1 0 <TOP> <STEP>
meas dc n1_trip when v(mid)=0 rise=1
meas dc x_trip find v(hx) when v(mid)=0 rise=1
.endc
"""

# Vx drives a node of its own unless x is held.
DECK_HELD = """current and capacitance of held nodes with INP above INN
Vsup  vdd  0    {vdd}
Vinn  inn  0    {vdd}
Vd    inp  inn  <ABOVE>
Vn1   hn1  0    dc 0 ac <AC_N1>
Vx    hx   0    dc 0 ac <AC_X>
Xdut  inp inn out vdd 0 hn1 <X> <CELL>
.control
<STEPS>
.endc
"""


def fill(deck, **values):
    for key, value in values.items():
        deck = deck.replace(f"<{key.upper()}>", str(value))
    assert "<" not in deck, f"a placeholder is left in: {deck.splitlines()[0]}"
    return deck


def held(record, folder, source, levels, fixed=None):
    """Current and 1 MHz capacitance of a held node at each level.

    ngspice's current of a source enters its + terminal, so it is the current
    that the cell drives into the held node.
    """
    steps = [] if fixed is None else [f"alter {fixed[0]} dc = {fixed[1]!r}"]
    for index, level in enumerate(levels):
        steps += [f"alter {source} dc = {level!r}", "op",
                  echo(f"current_{index}", f"i({source})"),
                  f"ac lin 1 {PROBE_HZ!r} {PROBE_HZ!r}",
                  echo(f"cap_{index}", f"-imag(i({source})) / (2 * pi * {PROBE_HZ!r})")]
    hold_x = source == "Vx"
    deck = fill(DECK_HELD, above=OVERDRIVE, cell=record.name, steps="\n".join(steps),
                ac_n1=0 if hold_x else 1, ac_x=1 if hold_x else 0,
                x="hx" if hold_x else "fx")
    names = [f"{kind}_{index}" for index in range(len(levels)) for kind in ("current", "cap")]
    figures = simulate(deck, probed(record, ["n1", "x"]), folder, names)
    return ([figures[f"current_{index}"] for index in range(len(levels))],
            [figures[f"cap_{index}"] for index in range(len(levels))])


def femto(values):
    return "/".join(f"{value * 1e15:.2f}" for value in values)


@pytest.mark.parametrize("record", comparators(), ids=lambda record: record.name)
def test_delay_by_hand(record, tmp_path):
    began = time.monotonic()
    vdd = typical()["vdd"]
    netlist = probed(record, ["n1", "x"])
    with open(os.path.join(BENCHES, "delay.sp")) as stream:
        bench = stream.read()

    # bench, beside the operating points
    with ThreadPoolExecutor(max_workers=1) as pool:
        delay_run = pool.submit(simulate, bench, rect_comparator.netlist(record),
                                tmp_path / "delay", ())

        # rest with INP below INN
        deck = fill(DECK_REST, below=-OVERDRIVE, cell=record.name,
                    echo=echo("n1_rest", "v(hn1)") + "\n" + echo("x_rest", "v(hx)"))
        rest = simulate(deck, netlist, tmp_path / "rest", ("n1_rest", "x_rest"))

        # trip of n1 by DC
        deck = fill(DECK_TRIP, above=OVERDRIVE, cell=record.name, top=vdd, step=TRIP_STEP)
        trip = simulate(deck, netlist, tmp_path / "trip", ("n1_trip", "x_trip"))
        swing = trip["n1_trip"] - rest["n1_rest"]
        fall = rest["x_rest"] - trip["x_trip"]
        assert swing > 0, f"n1 rests at {rest['n1_rest']} V, above its trip {trip['n1_trip']} V"
        assert fall > 0, f"x rests at {rest['x_rest']} V, below the threshold {trip['x_trip']} V"

        # first stage
        levels = [rest["n1_rest"] + part * swing for part in LEVELS]
        currents, caps_n1 = held(record, tmp_path / "first", "Vn1", levels + [trip["n1_trip"]])
        steered = currents[-1]
        caps_n1 = caps_n1[:-1]

        # The current of the second stage is XS2's once n1 reaches its trip,
        # with x still at its rest, which is the current that starts x's fall.
        levels = [rest["x_rest"] - part * fall for part in LEVELS]
        currents, caps_x = held(record, tmp_path / "second", "Vx", levels + [rest["x_rest"]],
                                fixed=("Vn1", trip["n1_trip"]))
        drawn = -currents[-1]
        caps_x = caps_x[:-1]

        delay_run.result()
    edges = printed(tmp_path / "delay", "delay_us")
    assert len(edges) == 2, f"the delay bench printed {len(edges)} delays"
    simulated = edges[0] * 1e-6

    # hand figure
    assert steered > 0, f"{steered} A steered into n1 at its trip"
    assert drawn > 0, f"{drawn} A drawn from x at its rest"
    assert min(caps_n1 + caps_x) > 0, f"capacitances {caps_n1} and {caps_x} F"
    cap_n1 = statistics.mean(caps_n1)
    cap_x = statistics.mean(caps_x)
    first_part = cap_n1 * swing / steered
    second_part = cap_x * fall / drawn
    hand = first_part + second_part
    ratio = hand / simulated

    thirds = ", ".join(f"{part:.3f}" for part in LEVELS)
    print(f"\n{record.name} rising delay at tt, {vdd} V, {OVERDRIVE * 1e3:g} mV overdrive")
    print(f"  n1 rests at {rest['n1_rest'] * 1e3:.1f} mV and trips at {trip['n1_trip'] * 1e3:.1f} mV, "
          f"where x is at the inverter's threshold of {trip['x_trip']:.3f} V")
    print(f"  C(n1) {femto(caps_n1)} fF at {thirds} of its swing, mean {cap_n1 * 1e15:.2f} fF")
    print(f"  first stage {cap_n1 * 1e15:.2f} fF x {swing * 1e3:.1f} mV / {steered * 1e9:.2f} nA "
          f"steered at the trip = {first_part * 1e6:.4f} us")
    print(f"  C(x) {femto(caps_x)} fF at {thirds} of its fall from {rest['x_rest']:.3f} V, "
          f"mean {cap_x * 1e15:.2f} fF")
    print(f"  second stage {cap_x * 1e15:.2f} fF x {fall:.3f} V / {drawn * 1e9:.1f} nA "
          f"drawn at n1's trip = {second_part * 1e6:.4f} us")
    print(f"  hand {hand * 1e6:.4f} us, delay bench {simulated * 1e6:.4f} us, "
          f"ratio {ratio:.3f}; {time.monotonic() - began:.1f} s")
    assert 1 / AGREEMENT <= ratio <= AGREEMENT


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

# Eloop holds OUT at half the supply through INP, as the ac bench does, so
# the operating point's INP - INN is the offset.
DECK_LOOP = """closed loop at the trip
Vsup   vdd   0     {vdd}
Vinn   inn   0     {vdd}
Vhalf  half  0     {vdd / 2}
Eloop  fb    inn   half out 10
Vdrive inp   fb    0
Xdut   inp inn out vdd 0 <CELL>
.control
op
<ECHO>
.endc
"""


def loop_deck(record, extra=()):
    lines = [echo("vos_mv", "(v(inp) - v(inn)) * 1000")] + list(extra)
    return fill(DECK_LOOP, cell=record.name, echo="\n".join(lines))


def sample_offsets(record, folder, seeds):
    """Offset in mV of each mismatch sample, one ngspice run a seed."""
    deck = loop_deck(record)
    netlist = rect_comparator.netlist(record)

    def one(seed):
        return simulate(deck, netlist, folder / f"seed_{seed}", ("vos_mv",), seed=seed)["vos_mv"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, seeds))


def operating_point(record, folder):
    """Systematic offset, and gm and current of every device in PAIRS."""
    names = []
    lines = []
    for key, (side_a, side_b, model) in PAIRS.items():
        for side, path in (("a", side_a), ("b", side_b)):
            for quantity in ("gm", "ids"):
                name = f"{key}_{side}_{quantity}"
                names.append(name)
                lines.append(echo(name, f"abs(@{instance(path, model)}[{quantity}])"))
    return simulate(loop_deck(record, lines), rect_comparator.netlist(record), folder,
                    ["vos_mv"] + names)


@pytest.mark.parametrize("record", comparators(), ids=lambda record: record.name)
def test_offset_sigma_by_pelgrom(record, tmp_path):
    began = time.monotonic()
    netlist = rect_comparator.netlist(record)
    point = operating_point(record, tmp_path / "nominal")
    gm_pair = (point["pair_a_gm"] + point["pair_b_gm"]) / 2

    # contributions referred to the input
    contributions = {}
    rows = []
    for key, (side_a, side_b, model) in PAIRS.items():
        delvto, factuo = mismatch(model)
        threshold = 0.0
        factor = 0.0
        for side, path in (("a", side_a), ("b", side_b)):
            w, l, m = device_size(netlist, record.name, path)
            root_area = math.sqrt(w * l * m)
            gm = point[f"{key}_{side}_gm"]
            current = point[f"{key}_{side}_ids"]
            threshold += (delvto / root_area * gm / gm_pair) ** 2
            factor += (factuo / root_area * current / gm_pair) ** 2
            rows.append(f"  {path:10} {model:13} W {w:7.3f} L {l:6.3f} um m {m:g}: "
                        f"sigma(VT) {delvto / root_area * 1e3:.3f} mV, "
                        f"gm {gm * 1e6:.4f} uS, ids {current * 1e9:.2f} nA")
        contributions[f"{key} delvto"] = math.sqrt(threshold)
        contributions[f"{key} factuo"] = math.sqrt(factor)
    hand = math.sqrt(sum(value ** 2 for value in contributions.values())) * 1e3

    # Monte Carlo about the systematic offset
    seeds = list(range(1, SAMPLES + 1))
    offsets = sample_offsets(record, tmp_path, seeds)
    free = [value - point["vos_mv"] for value in offsets]
    sigma = math.sqrt(sum(value ** 2 for value in free) / len(free))
    ratio = hand / sigma

    # same seed again
    again = sample_offsets(record, tmp_path / "again", seeds[:1])[0]

    print(f"\n{record.name} offset sigma at tt, {typical()['vdd']} V")
    print("\n".join(rows))
    for name, value in contributions.items():
        print(f"  {name:15} {value * 1e3:.4f} mV")
    print(f"  hand sigma {hand:.4f} mV")
    print(f"  systematic {point['vos_mv']:.5f} mV; samples (mV) "
          f"{', '.join(f'{value:.3f}' for value in offsets)}")
    print(f"  Monte Carlo sigma about the systematic offset over {len(seeds)} seeds "
          f"{sigma:.4f} mV (sample mean {statistics.mean(free):+.4f} mV, "
          f"standard deviation {statistics.stdev(free):.4f} mV); ratio {ratio:.3f}")
    print(f"  seed {seeds[0]}: {offsets[0]:.6f} mV, again {again:.6f} mV; "
          f"{time.monotonic() - began:.1f} s")

    assert again == offsets[0], f"seed {seeds[0]} gave {offsets[0]} and {again} mV"
    assert len(set(offsets)) == len(offsets), "two seeds gave the same offset"
    assert 1 / AGREEMENT <= ratio <= AGREEMENT


@pytest.mark.parametrize("record", comparators(), ids=lambda record: record.name)
def test_loop_offset_equals_the_offset_bench(record, tmp_path):
    seed = 2
    loop = sample_offsets(record, tmp_path / "loop", [seed])[0]
    with open(os.path.join(BENCHES, "offset.sp")) as stream:
        bench = stream.read()
    swept = simulate(bench, rect_comparator.netlist(record), tmp_path / "bench",
                     ("vos_mv",), seed=seed)["vos_mv"]
    print(f"\n{record.name} seed {seed}: closed loop {loop:.5f} mV, offset bench {swept:.5f} mV")
    assert abs(loop) > 10 * SWEEP_STEP * 1e3, "the sample has too little offset to compare"
    assert abs(loop - swept) <= 2 * SWEEP_STEP * 1e3


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("change", ["area_without_m", "sigma_missing", "sigma_twice"])
def test_mismatch_refuses_a_changed_kit(change):
    models = kit_text(MOD_MISMATCH)
    values = kit_text(MISMATCH)
    assert mismatch("sg13_hv_nmos", models, values)[0] > 0
    if change == "area_without_m":
        models = models.replace("delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(l*w*1e12)", 1)
    elif change == "sigma_missing":
        values = re.sub(r"^\.param\s+sg13g2_hv_nmos_delvto_mm.*$", "", values, flags=re.M)
    else:
        values = re.sub(r"^(\.param\s+sg13g2_hv_nmos_delvto_mm.*)$", r"\1\n\1", values, flags=re.M)
    with pytest.raises(AssertionError):
        mismatch("sg13_hv_nmos", models, values)


@pytest.mark.parametrize("record", comparators(), ids=lambda record: record.name)
def test_probe_refuses_a_missing_node(record):
    assert ".subckt" in probed(record, ["n1", "x"])
    with pytest.raises(AssertionError):
        probed(record, ["n1", "nowhere"])
