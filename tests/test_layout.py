from dataclasses import replace

import pytest

from amatchsizer import design, layout, magic, netlist
from amatchsizer.checks import structure
from amatchsizer.design import MatchedArray
from amatchsizer.kit import device_info
from amatchsizer.layout import LayoutError, Probe, Rect, Unit
from amatchsizer.pattern import PatternError, common_centroid

from conftest import CASES, ROOT


def strips(length):
    return Rect(-1.0, 0.0, -0.8, length), Rect(0.8, 0.0, 1.0, length)


def test_three_tracks_fit_on_strips_just_long_enough():
    pitch = 3 * (layout.TRACK + layout.TRACK_GAP)
    tracks = layout._strip_tracks(*strips(pitch))
    assert tracks == pytest.approx([0.3, 0.9, 1.5])


def test_strips_just_too_short_are_refused():
    pitch = 3 * (layout.TRACK + layout.TRACK_GAP)
    with pytest.raises(LayoutError, match="no room for three tracks"):
        layout._strip_tracks(*strips(pitch - 0.01))


UNIT = Unit(bbox=Rect(0.0, 0.0, 3.4, 5.2), source=Rect(2.5, 0.7, 2.8, 4.5),
            drain=Rect(0.6, 0.7, 0.9, 4.5), gate=Rect(1.0, 4.7, 2.4, 4.9))
FLIPPED = Unit(bbox=UNIT.bbox, source=UNIT.source, drain=UNIT.drain, gate=Rect(1.0, 0.3, 2.4, 0.5))
PROBE = Probe(UNIT, FLIPPED)


def test_odd_rows_face_their_partner_across_one_channel():
    rows, top = layout._rows([["D"]] * 2, UNIT)
    assert [row.flipped for row in rows] == [False, True]
    lower, upper = rows
    assert lower.gate_tracks["a"] < lower.gate_tracks["b"] < upper.gate_tracks["b"] < upper.gate_tracks["a"]
    assert lower.gate_tracks["a"] > lower.base + UNIT.height
    assert upper.gate_tracks["a"] < upper.base
    assert top == pytest.approx(upper.base + UNIT.height)


def test_a_lone_last_row_faces_up():
    rows, top = layout._rows([["D"]] * 3, UNIT)
    assert [row.flipped for row in rows] == [False, True, False]
    assert top > rows[2].gate_tracks["b"]


def test_nmos_arrays_get_a_substrate_ring_and_no_well(pair):
    nmos = layout.array_tcl(replace(pair, device="sg13_hv_nmos"), PROBE)
    pmos = layout.array_tcl(pair, PROBE)
    assert "sg13g2::guard_ring_draw hvpsc hvpsd" in nmos
    assert "paint nwell" not in nmos and "hvn" not in nmos
    assert "sg13g2::guard_ring_draw hvnsc hvnsd" in pmos
    assert pmos.count("paint nwell") == 1 and "hvp" not in pmos


def test_a_flipped_unit_of_another_size_is_refused(pair):
    taller = Unit(Rect(0.0, 0.0, 3.4, 5.3), FLIPPED.source, FLIPPED.drain, FLIPPED.gate)
    with pytest.raises(LayoutError, match="another size"):
        layout.array_tcl(pair, Probe(UNIT, taller))


def test_rows_of_unequal_length_are_refused(pair):
    with pytest.raises(LayoutError, match="same length"):
        layout.array_tcl(pair, PROBE, grid=[["D", "M2", "D"], ["D", "D"]])


def test_grid_with_a_device_the_design_lacks_is_refused(pair):
    with pytest.raises(LayoutError, match="M9"):
        layout.array_tcl(pair, PROBE, grid=[["D", "M2", "M9", "D"]])


def test_generated_script_places_every_unit_and_port(pair):
    script = layout.array_tcl(pair, PROBE)
    assert script.count("magic::gencell sg13g2::sg13_hv_pmos") == 2 * (pair.units + 2)
    assert script.count("upsidedown") == pair.units + 2
    for net in layout.PORTS:
        assert f"label {net} c metal3" in script


def test_magic_script_error_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="AMATCHSIZER-FAILED"):
        magic.run("no_such_magic_command 1 2 3", tmp_path, "broken")


def test_netlist_repeats_every_unit():
    pair = MatchedArray("ldo_pair", "sg13_hv_pmos", ("M2", "M3"), 4, 2, 4.0, 1.5)
    text = netlist.array_subckt(pair, "designs/ldo.toml")
    lines = text.splitlines()
    assert lines[0] == "* ldo_pair: written by amatchsizer.netlist from designs/ldo.toml"
    assert lines[1] == ".subckt ldo_pair s da db ga gb"
    assert lines[2:-1] == (
        [f"XM2_{k} da ga s s sg13_hv_pmos w=4u l=1.5u ng=1 m=1" for k in range(1, 5)]
        + [f"XM3_{k} db gb s s sg13_hv_pmos w=4u l=1.5u ng=1 m=1" for k in range(1, 5)])
    assert lines[-1] == ".ends ldo_pair"


def test_nmos_netlist_ties_the_bulk_to_the_source():
    fold = MatchedArray("ldo_fold", "sg13_hv_nmos", ("M4", "M5"), 4, 1, 5.0, 4.0)
    lines = netlist.array_subckt(fold, "designs/ldo.toml").splitlines()
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == 8
    assert units[0] == "XM4_1 da ga s s sg13_hv_nmos w=5u l=4u ng=1 m=1"
    assert units[-1] == "XM5_4 db gb s s sg13_hv_nmos w=5u l=4u ng=1 m=1"


@pytest.mark.variant
@pytest.mark.parametrize("key", design.ARRAYS)
def test_committed_netlists_are_the_generated_ones(regulator, key):
    array = regulator[key]
    committed = ROOT / "cells" / f"{array.cell}.spice"
    assert committed.read_text() == netlist.array_subckt(array, "sizing.json")


def test_drawn_centroids_coincide(pair):
    script = layout.array_tcl(pair, PROBE).splitlines()
    places = {}
    for box, call in zip(script, script[1:]):
        if call.startswith("magic::gencell"):
            instance = call.split()[2]
            x, y = (float(v) for v in box.split()[2:4])
            places.setdefault(instance.split("_")[0], []).append((x, y))
    assert sorted(places) == ["d", "m2", "m3"]
    assert len(places["m2"]) == len(places["m3"]) == pair.units

    def mean(points):
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    assert mean(places["m2"]) == pytest.approx(mean(places["m3"]), abs=1e-9)


# sizes the matching sizer may pick
W_MIN = 1.94
SIZES = {"smallest": (W_MIN, None), "largest": (10.0, 10.0), "too_narrow": (W_MIN - 0.01, None)}
DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]


def sized(device, size, units=2, rows=1):
    width, length = SIZES[size]
    length = length or device_info(device).l_min_um
    return MatchedArray(f"{size}_{device[-4:]}_{units}x{rows}", device, ("MA", "MB"),
                        units, rows, width, length)


@pytest.fixture(scope="session")
def probes(tmp_path_factory):
    """Units of both devices at the edges of the sizer's range, probed once with Magic."""
    folder = tmp_path_factory.mktemp("probes")
    return {(device, size): layout.probe_unit(sized(device, size), folder)
            for device in DEVICES for size in SIZES}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", ["smallest", "largest"])
@pytest.mark.parametrize("rows", [1, 2])
def test_every_unit_count_draws_where_the_pattern_allows(probes, device, size, rows):
    drawn = []
    for units in range(1, 9):
        array = sized(device, size, units, rows)
        try:
            common_centroid({"MA": units, "MB": units}, rows)
        except PatternError:
            with pytest.raises(PatternError, match="common centroid"):
                layout.array_tcl(array, probes[device, size])
            continue
        script = layout.array_tcl(array, probes[device, size])
        assert script.count(f"magic::gencell sg13g2::{device}") == 2 * units + 2 * rows
        assert script.count("upsidedown") == (2 * units // rows + 2 if rows == 2 else 0)
        drawn.append(units)
    # two devices of equal odd count never share a centroid in rows of equal share
    assert drawn == [2, 4, 6, 8]


@pytest.mark.parametrize("device", DEVICES)
def test_units_just_under_three_tracks_of_strip_are_refused(probes, device):
    with pytest.raises(LayoutError, match="no room for three tracks"):
        layout.array_tcl(sized(device, "too_narrow"), probes[device, "too_narrow"])


def test_three_tracks_fit_despite_rounding():
    pitch = 3 * (layout.TRACK + layout.TRACK_GAP)
    assert len(layout._strip_tracks(*strips(pitch - 1e-9))) == 3


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size, units, rows, marks", [
    ("smallest", 2, 1, ["DABBAD"]),
    ("smallest", 2, 2, ["DABD", "DBAD"]),
    ("largest", 8, 1, ["DABABABABBABABABAD"]),
    ("largest", 8, 2, ["DABABBABAD", "DBABAABABD"]),
])
def test_arrays_at_the_edges_of_the_range_build_and_pass(tmp_path, device, size, units, rows, marks):
    array = sized(device, size, units, rows)
    report = structure.check_array(layout.build(array, tmp_path), array)
    print(report.text())
    assert report.passed, report.text()
    assert [line.split(": ")[1] for line in report.lines] == marks


def test_narrow_design_is_refused_by_the_generator(tmp_path):
    pair = design.load(CASES / "design_narrow_unit.toml")["pair"]
    with pytest.raises(LayoutError, match="no room for three tracks"):
        layout.build(pair, tmp_path)
