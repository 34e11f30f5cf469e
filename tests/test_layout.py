import re
from pathlib import Path

import pytest

from keigm import layout
from keigm.layout import channels, devices, floorplan, tcl
from keigm.layout.geometry import MagCell, Rect, Transform, units

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.spice"
PAIR = CASES / "layout_pair.spice"
ADOPTED_SCRIPT = CASES / "gmc_cell_layout.tcl"  # written by tests/cases/make_layout_fixture.py


def small_devices(path=SMALL):
    return devices.classify(devices.read_netlist(path))


def fake_cell(device, reach=130):
    """A stand-in for the generator's cell, shaped like what Magic writes.

    reach runs from the gate to each diffusion column; the kit's shortest gates give 0.32 um.
    """
    cell = MagCell(device.instance)
    if device.kind == "capacitor":
        # a 6 x 6 um MiM: plate on metal3, top contact on metal4, bottom contact column at the right
        cell.layers["metal3"] = [Rect(-786, -640, 702, 640), Rect(766, -640, 786, 640)]
        cell.layers["mimcap"] = [Rect(-746, -600, 454, 600)]
        cell.layers["mimcapcontact"] = [Rect(-706, -560, 414, 560)]
        cell.layers["via3"] = [Rect(702, -612, 766, 612)]
        cell.layers["metal4"] = [Rect(-707, -561, 415, 561), Rect(686, -628, 702, 628), Rect(766, -628, 782, 628)]
        cell.fixed_bbox = Rect(-786, -640, 494, 640)
        return cell
    half = reach + 120
    ring = [Rect(-half, -323, half, -277), Rect(-half, 277, half, 323)]
    cell.layers["metal1" if device.kind == "resistor" else "locali"] = ring
    cell.fixed_bbox = Rect(-half, -300, half, 300)
    if device.kind == "resistor":
        cell.layers["xpolycontact"] = [Rect(-120, -17, -60, 17), Rect(60, -17, 120, 17)]
    else:
        contact = "pdiffc" if device.kind == "pmos" else "ndiffc"
        cell.layers[contact] = [Rect(-reach - 17, -200, -reach + 17, 200), Rect(reach - 17, -200, reach + 17, 200)]
        gate = Rect(-40, -264, 40, -230) if device.facing == "down" else Rect(-40, 230, 40, 264)
        cell.layers["polycont"] = [gate]
    cell.layers["nwell" if device.kind == "pmos" else "pwell"] = [Rect(-half - 50, -350, half + 50, 350)]
    return cell


def plan_of(device_list, reach=130):
    bands = floorplan.arrange(device_list)
    footprints = [floorplan.footprint(device, fake_cell(device, reach), Transform())
                  for device in floorplan.devices_of(bands)]
    return floorplan.plan(bands, footprints)


def small_plan(path=SMALL):
    return plan_of(small_devices(path))


def inside(inner, outer):
    return outer.x0 < inner.x0 and outer.y0 < inner.y0 and inner.x1 < outer.x1 and inner.y1 < outer.y1


def side(item):
    return item.device.instance.split("_")[0]


def record(name, nodes, model, w=4.0, l=1.0):
    return (name, nodes, f"sky130_fd_pr__{model}", {"w": w, "l": l})


def test_one_gencell_per_device():
    script = tcl.layout_script(small_plan(), "gmc_cell")
    placed = re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", script, re.MULTILINE)
    assert sorted(name for _, name in placed) == ["xn1", "xn2", "xp1", "xp2", "xr1"]
    assert dict((name, model) for model, name in placed)["xr1"] == "sky130_fd_pr__res_high_po_0p35"


def test_survey_places_every_device_apart():
    script = tcl.survey_script(small_devices(), "survey")
    boxes = re.findall(r"^box (\S+) \S+ \S+ \S+$", script, re.MULTILINE)
    assert script.count("magic::gencell") == 5
    assert len(set(boxes)) == 5


def test_every_port_labelled_in_order():
    script = tcl.layout_script(small_plan(), "gmc_cell")
    labels = re.findall(r"^label (\S+) c (\S+)\nport make (\d+)$", script, re.MULTILINE)
    assert [port for port, _, _ in labels] == list(devices.PORTS)
    assert [int(index) for _, _, index in labels] == list(range(1, 10))
    assert dict((port, layer) for port, layer, _ in labels)["VSSA"] == "metal2"


def test_each_instance_is_one_finger_of_its_own_width():
    records = [("xm3_1", ["fp", "bp", "VDDA", "VDDA"], "sky130_fd_pr__pfet_01v8_lvt", {"w": 4.0, "l": 1.0})]
    device, = devices.classify(records)
    assert device.parameters["w"] == 4
    assert device.parameters["nf"] == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="netlist .* is missing"):
        layout.build(tmp_path / "gmc_cell")


def test_nmos_body_off_ground_fails():
    records = [("xn1", ["a", "b", "c", "VDDA"], "sky130_fd_pr__nfet_01v8_lvt", {"w": 1.0, "l": 1.0})]
    with pytest.raises(layout.LayoutError, match="body on VDDA"):
        devices.classify(records)


# The survey runs Magic to read the generators' footprints back; the script is rendered
# from them as build() does, without the second run that draws the cell.
def test_adopted_sizes_give_the_stored_script(adopted_netlist, tmp_path):
    bands = floorplan.arrange(devices.read(adopted_netlist))
    footprints = layout.survey(floorplan.devices_of(bands), tmp_path / "survey")
    script = tcl.layout_script(floorplan.plan(bands, footprints), "gmc_cell")
    assert script.encode() == ADOPTED_SCRIPT.read_bytes()


# WELLS AND RINGS

def test_substrate_ring_encloses_every_device():
    plan = small_plan(PAIR)
    ring = plan.substrate_ring.grow(-floorplan.RING_HALF)
    assert all(inside(item.placed_outline, ring) for item in plan.footprints)
    assert inside(plan.deep_nwell.grow(floorplan.DNW_RING_OUTSIDE), ring)
    assert "sky130::subconn_guard_draw" in dict(plan.helpers)


def test_every_nmos_in_the_deep_nwell_and_no_pmos():
    plan = small_plan(PAIR)
    hole = plan.deep_nwell.grow(-floorplan.DNW_RING_INSIDE)
    for item in plan.footprints:
        if item.device.kind == "pmos":
            assert item.placed_outline.y0 > plan.deep_nwell.y1 + floorplan.DNW_RING_OUTSIDE
        else:
            assert inside(item.placed_outline, hole), item.device.instance


def test_deep_nwell_ring_reaches_a_supply_rail():
    plan = small_plan(PAIR)
    top = plan.deep_nwell.y1
    risers = [rect for layer, rect, net, group in plan.shapes
              if (layer, net, group) == ("metal2", "VDDA", "rings") and rect.y0 < top < rect.y1]
    rails = [rect for layer, rect, net, group in plan.shapes
             if (layer, net, group) == ("metal2", "VDDA", "rails") and rect.width > plan.deep_nwell.width]
    assert len(risers) == 2
    assert all(any(riser.y1 > rail.y0 for rail in rails) for riser in risers)


def test_one_mcon_row_along_each_run_of_shared_rings():
    plan = small_plan(PAIR)
    first, second = (next(item for item in plan.footprints if item.device.instance == name)
                     for name in ("xm3_1", "xm4_1"))
    assert first.placed_frame.x1 == second.placed_frame.x0
    assert (first.device.parameters["viagb"], first.device.parameters["viagt"]) == (0, 0)
    rows = [rect for layer, rect, net, group in plan.shapes if (layer, group) == ("mcon", "rails")
            and rect.y0 < first.placed_frame.y0 < rect.y1]
    assert len(rows) == 1
    assert rows[0].x0 < first.placed_frame.center[0] and second.placed_frame.center[0] < rows[0].x1


# SHORT FINGERS

def short_plan():
    records = devices.read_netlist(SMALL)
    records += [record(f"xm5_{index}", ["VOUTN", "VCM", "fp", "VDDA"], "pfet_01v8_lvt", l=0.35) for index in (1, 2)]
    records += [record(f"xm7_{index}", ["VOUTP", "VCM", "sn", "VSSA"], "nfet_01v8_lvt", l=0.15) for index in (1, 2)]
    return plan_of(devices.classify(records), reach=units(0.32))


def test_short_fingers_step_their_stubs_a_pitch_from_the_gate():
    plan = short_plan()
    items = {item.device.instance: item for item in plan.footprints}
    for name, layer, pitch in (("xm5_1", "metal4", floorplan.SPINE_REACH),
                               ("xm7_1", "metal2", floorplan.METAL2_WIDTH + floorplan.SPACING["metal2"])):
        gate = next(pin for pin in items[name].placed_pins() if pin.role == "gate")
        columns = {rect.center[0] for shape_layer, rect, net, group in plan.shapes
                   if (shape_layer, group) == (layer, name) and rect.height > 2 * rect.width}
        assert columns == {gate.x - pitch, gate.x, gate.x + pitch}


def test_short_fingers_leave_a_shared_ring_only_when_their_stubs_need_room():
    items = {item.device.instance: item for item in short_plan().footprints}
    # hung: three metal4 columns a finger do not fit the pitch of a shared ring
    assert items["xm5_2"].placed_outline.x0 - items["xm5_1"].placed_outline.x1 >= floorplan.ROW_GAP
    assert items["xm7_1"].placed_frame.x1 == items["xm7_2"].placed_frame.x0


# COMMON CENTROID

def test_centroid_rows_abba_over_baab():
    rows = floorplan.centroid_rows(list("aaaa"), list("bbbb"))
    assert ["".join(row) for row in rows] == ["abba", "baab"]
    rows = floorplan.centroid_rows(list("aa"), list("bb"))
    assert ["".join(row) for row in rows] == ["ab", "ba"]


def test_centroid_rows_refuse_unequal_sets():
    with pytest.raises(layout.LayoutError, match="two equal"):
        floorplan.centroid_rows(list("aaa"), list("bb"))


def test_pair_rows_share_a_centroid_with_dummies_at_the_ends():
    plan = small_plan(PAIR)
    rows = [row.groups[0] for band in plan.bands for row in (band.bottom, band.top)
            if row and row.groups[0][0].device.dummy]
    assert len(rows) == 2
    for row in rows:
        assert row[0].device.dummy and row[-1].device.dummy
        assert not any(item.device.dummy for item in row[1:-1])
        assert row[0].device.nodes == ["VSSA"] * 4
    assert [side(item) for item in rows[0][1:-1]] == ["xm1", "xm2", "xm2", "xm1"]
    assert [side(item) for item in rows[1][1:-1]] == ["xm2", "xm1", "xm1", "xm2"]
    assert [item.placed_outline.x0 for item in rows[0]] == [item.placed_outline.x0 for item in rows[1]]
    centres = {}
    for item in rows[0][1:-1] + rows[1][1:-1]:
        centres.setdefault(side(item), []).append(item.placed_outline.center)
    means = {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
             for name, points in centres.items()}
    assert means["xm1"] == pytest.approx(means["xm2"])


def test_folding_sources_interleaved():
    assert "".join(floorplan.interleave(list("aaaa"), list("bbbb"))) == "abbaabba"


def test_cmfb_pairs_interdigitated():
    records = [record(name, [drain, gate, source, "VSSA"], "nfet_03v3_nvt", l=0.9)
               for name, drain, gate, source in (("xca1", "ca", "CMSENSEP", "ta1"), ("xca2", "cb", "VCM", "ta2"),
                                                 ("xcb1", "ca", "CMSENSEN", "tb1"), ("xcb2", "cb", "VCM", "tb2"))]
    bands = floorplan.arrange(devices.classify(records))
    order = [device.instance for device in floorplan.devices_of(bands)]
    assert order == ["xca1", "xcb2", "xca2", "xcb1"]


@pytest.mark.parametrize("tail_l, cascode_l, row", [(8.0, 1.0, "bottom"), (1.0, 8.0, "top")])
def test_bias_diode_ends_the_narrower_of_its_rows(tail_l, cascode_l, row):
    # the tail sits in the row hung from band 1, the output cascode in the row on band 2's rail
    records = [record("xmt", ["tail", "nbt", "VSSA", "VSSA"], "nfet_01v8_lvt", l=tail_l),
               record("xm7", ["VOUTN", "bnc", "sn", "VSSA"], "nfet_01v8_lvt", l=cascode_l),
               record("xmnc", ["bnc", "bnc", "VSSA", "VSSA"], "nfet_01v8_lvt", l=12.0)]
    bands = floorplan.arrange(devices.classify(records))
    holding = next((band, side) for band in bands for side in ("bottom", "top")
                   if getattr(band, side) and "xmnc" in [device.instance for device in getattr(band, side).items])
    partner = "xm7" if row == "bottom" else "xmt"
    assert holding[1] == row
    assert partner in [device.instance for device in getattr(holding[0], row).items]


def test_hung_rows_face_down():
    bands = floorplan.arrange(small_devices(PAIR))
    for band in bands:
        for row, facing in ((band.bottom, "up"), (band.top, "down")):
            for device in (row.items if row else []):
                assert device.facing == facing
                if device.kind == "native":
                    assert device.parameters["botc" if facing == "down" else "topc"] == 1


# CAPACITORS

def cap_plan():
    records = devices.read_netlist(PAIR) + [
        record("xnb", ["VOUTP", "VCM", "nb", "VSSA"], "nfet_01v8_lvt"),
        record("xcca", ["VOUTP", "nb"], "cap_mim_m3_1", 6.0, 6.0),
        record("xccb", ["VOUTN", "nb"], "cap_mim_m3_1", 6.0, 6.0),
    ]
    return plan_of(devices.classify(records))


def capacitors(plan):
    return [item for item in plan.bands[-1].top.items if item.device.kind == "capacitor"]


def test_capacitors_hang_in_the_top_row_clear_of_their_neighbours():
    plan = cap_plan()
    top = plan.bands[-1].top.items
    assert [item.device.instance for item in capacitors(plan)] == ["xcca", "xccb"]
    for left, right in zip(top, top[1:]):
        if "capacitor" in (left.device.kind, right.device.kind):
            assert right.placed_outline.x0 - left.placed_outline.x1 >= floorplan.MIM_SPACING


def test_capacitor_plates_land_on_their_nets():
    plan = cap_plan()
    band = len(plan.bands) - 1
    for item in capacitors(plan):
        name = item.device.instance
        pins = {pin.role: pin for pin in item.placed_pins()}
        assert (pins["top"].net, pins["bottom"].net) == ({"xcca": "VOUTP", "xccb": "VOUTN"}[name], "nb")
        contact = item.moved(fake_cell(item.device).layers["mimcapcontact"][0])
        assert contact.x0 < pins["top"].x < contact.x1 and contact.y0 < pins["top"].y < contact.y1
        cuts = [rect.center for layer, rect, net, group in plan.shapes if (layer, group) == ("via3", name)]
        for pin in pins.values():
            assert (pin.x, plan.tracks[band, pin.net]) in cuts
        plate = item.moved(next(rect for layer, rect, net in item.metal if layer == "metal3"))
        tracks = [rect for layer, rect, net, group in plan.shapes if (layer, group) == ("metal3", "tracks")]
        assert all(plate.gap(track) >= floorplan.MIM_SPACING for track in tracks)


def test_metal3_near_a_plate_fails():
    plan = cap_plan()
    item = capacitors(plan)[0]
    plate = item.moved(next(rect for layer, rect, net in item.metal if layer == "metal3"))
    plan.paint("metal3", plate.shift(0, plate.height + floorplan.units(1.0)), "nb", "test")
    with pytest.raises(layout.LayoutError, match=r"metal3: nb .* within 1\.000 um"):
        floorplan.check(plan)


def test_capacitor_row_under_other_rows_fails():
    records = [record("xn1", ["VOUTP", "VINP", "VSSA", "VSSA"], "nfet_01v8_lvt"),
               record("xcca", ["VOUTP", "nb"], "cap_mim_m3_1", 6.0, 6.0)]
    bands = (("c", [], "c", [("xcca",)]), ("n", [("xn1",)], "n", []))
    with pytest.raises(layout.LayoutError, match="capacitors go in one row hung at the top"):
        floorplan.arrange(devices.classify(records), bands)


# CHANNELS

def test_disjoint_spans_share_a_track():
    spans = [channels.Span("a", 0, 100), channels.Span("b", 200, 300), channels.Span("c", 50, 250)]
    slots, count = channels.pack(spans, 40)
    assert count == 2
    assert slots["a"] == slots["b"] != slots["c"]


def test_leaning_nets_take_their_side():
    spans = [channels.Span("up", 0, 100, 5), channels.Span("down", 0, 100, -5), channels.Span("mid", 0, 100)]
    slots, count = channels.pack(spans, 40)
    assert (slots["down"], slots["mid"], slots["up"]) == (0, 1, 2)


def test_spine_keeps_clear_of_other_columns():
    columns = {0: [(100, "other")], 1: [(300, "other")]}
    spine = channels.place_spine("net", 0, 1, {0: (100, 100), 1: (100, 300)}, columns, [], 0, 600, 10, 128, 34)
    assert spine.x == 430


def test_spine_merges_with_its_own_column_or_keeps_away():
    columns = {0: [(100, "net")]}
    spine = channels.place_spine("net", 0, 1, {0: (100, 100), 1: (100, 100)}, columns, [], 0, 400, 10, 128, 34)
    assert spine.x == 100
    columns = {0: [(100, "net"), (80, "other"), (120, "other")]}
    spine = channels.place_spine("net", 0, 1, {0: (100, 100), 1: (100, 100)}, columns, [], 0, 400, 10, 128, 34)
    assert abs(spine.x - 100) >= 128


def test_no_free_spine_column_fails():
    columns = {0: [(x, "other") for x in range(0, 401, 50)]}
    with pytest.raises(layout.LayoutError, match="no free metal4 column"):
        channels.place_spine("net", 0, 1, {0: (0, 0), 1: (0, 0)}, columns, [], 0, 400, 10, 128, 34)
