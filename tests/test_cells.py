import pytest
from conftest import edited_copy

from docladder.cells import cell, gm_unit, sizes_file
from docladder.devices import Device
from docladder.errors import DesignError

HAND_START = "design/gm_unit/hand_start.toml"
SEGMENTS = "[segments]\nbase = 1\nband0 = 1\nband1 = 2\nnominal_band = 1\n"


def with_segments(tmp_path, root, text):
    return edited_copy(root / HAND_START, tmp_path / "sizes.toml", SEGMENTS, text)


def segments(base=1, band0=1, band1=2, nominal_band=1):
    return f"[segments]\nbase = {base}\nband0 = {band0}\nband1 = {band1}\nnominal_band = {nominal_band}\n"


def test_hand_start_reads(root):
    sizes = gm_unit.read_sizes(root / HAND_START)
    assert sizes.segments == {"base": 1, "band0": 1, "band1": 2, "nominal_band": 1}
    assert sizes.vtune == {"bottom": 2.0, "nominal": 2.4, "top": 2.95}
    assert sizes.bias == {"ibias": 1.28e-6, "gm_target": 1.25e-6, "cascode_head": 0.65}
    degen = sizes.devices["degen"]
    assert (degen.kind, degen.w, degen.l, degen.nf, degen.pieces) == ("nfet", 0.42, 20.0, 1, 1)
    assert (sizes.devices["tail"].pieces, sizes.devices["tail"].piece_l) == (2, 20.0)
    assert sizes.lead_um == 5.0


def test_registry_knows_gm_unit_and_refuses_others():
    assert cell("gm_unit") is gm_unit
    assert sizes_file("gm_unit") == "design/lpf5_8k/gm_unit_adopted.toml"
    with pytest.raises(DesignError, match="^unknown cell nocell; one of gm_unit, tune_bias, cmfb, lpf5_8k$"):
        cell("nocell")


# the other two segments hold one unit each, so 14 is the most that keeps the total at 16
@pytest.mark.parametrize("key", ["base", "band0", "band1"])
@pytest.mark.parametrize("count, message", [
    (1, None),
    (0, "{key} = 0 lies outside 1 to 16"),
    (14, None),
    (15, "holds 17 units, more than 16"),
    (16, "holds 18 units, more than 16"),
    (17, "{key} = 17 lies outside 1 to 16"),
])
def test_segment_count_at_each_end_of_its_range(tmp_path, root, key, count, message):
    counts = {"base": 1, "band0": 1, "band1": 1, key: count}
    path = with_segments(tmp_path, root, segments(**counts))
    if message is None:
        assert gm_unit.read_sizes(path).segments[key] == count
    else:
        with pytest.raises(DesignError, match=rf"\[segments\] {message.format(key=key)}"):
            gm_unit.read_sizes(path)


@pytest.mark.parametrize("nominal_band, accepted", [(0, True), (-1, False), (3, True), (4, False)])
def test_nominal_band_at_each_end_of_its_range(tmp_path, root, nominal_band, accepted):
    path = with_segments(tmp_path, root, segments(nominal_band=nominal_band))
    if accepted:
        assert gm_unit.read_sizes(path).segments["nominal_band"] == nominal_band
    else:
        with pytest.raises(DesignError, match=rf"nominal_band = {nominal_band} lies outside 0 to 3"):
            gm_unit.read_sizes(path)


@pytest.mark.parametrize("text, message", [
    (segments(band0=1.5), r"\[segments\] band0 = 1.5 is not a whole number"),
    (segments(nominal_band=0.5), r"\[segments\] nominal_band = 0.5 is not a whole number"),
    (segments(base='"1"'), r"\[segments\] base = '1' is not a whole number"),
    (segments(band1="true"), r"\[segments\] band1 = True is not a whole number"),
    (segments(base="nan"), r"\[segments\] base = nan is not a whole number"),
    ("", r"no \[segments\] table"),
    (SEGMENTS.replace("band1 = 2\n", ""), r"\[segments\] needs band1"),
    (SEGMENTS + "band2 = 1\n", r"\[segments\]: unknown key band2; one of base, band0, band1, nominal_band"),
])
def test_a_bad_segments_table_fails(tmp_path, root, text, message):
    with pytest.raises(DesignError, match=message):
        gm_unit.read_sizes(with_segments(tmp_path, root, text))


def test_a_number_where_the_segments_table_goes_fails(tmp_path, root):
    path = with_segments(tmp_path, root, "")
    path.write_text("segments = 4\n" + path.read_text())
    with pytest.raises(DesignError, match="segments must be a table, not 4"):
        gm_unit.read_sizes(path)


def test_units_of_each_band(root):
    sizes = gm_unit.read_sizes(root / HAND_START)
    assert [sizes.units(band) for band in gm_unit.BANDS] == [1, 2, 3, 4]


def test_units_of_each_band_with_unequal_segments(tmp_path, root):
    sizes = gm_unit.read_sizes(with_segments(tmp_path, root, segments(base=3, band0=2, band1=5)))
    assert [sizes.units(band) for band in gm_unit.BANDS] == [3, 5, 8, 10]
    gates = gm_unit.unit_gates(sizes.segments)
    assert gates == ["VTUNE"] * 3 + ["VSEG0"] * 2 + ["VSEG1"] * 5
    for band in gm_unit.BANDS:
        assert sum(gate in gm_unit.gates_on(band) for gate in gates) == sizes.units(band)


def test_gates_on_in_each_band():
    assert [gm_unit.gates_on(band) for band in gm_unit.BANDS] == [
        {"VTUNE"}, {"VTUNE", "VSEG0"}, {"VTUNE", "VSEG1"}, {"VTUNE", "VSEG0", "VSEG1"}]


def device(l):
    return Device("tail", {"kind": "nfet", "w": 3, "l": l, "nf": 1})


def test_chain_of_one_piece_is_the_device():
    rows = gm_unit.chain("MTP", "SP", "VBN", "VSS", "VSS", "tail", device(20))
    assert [(row.name, row.drain, row.gate, row.source, row.body) for row in rows] == [
        ("MTP", "SP", "VBN", "VSS", "VSS")]
    assert rows[0].device.piece_l == 20.0


def test_chain_of_two_pieces_names_its_middle_node():
    rows = gm_unit.chain("MTP", "SP", "VBN", "VSS", "VSS", "tail", device(40))
    assert [(row.name, row.drain, row.gate, row.source, row.body) for row in rows] == [
        ("MTPA", "SP", "VBN", "TP_1", "VSS"), ("MTPB", "TP_1", "VBN", "VSS", "VSS")]
    assert all(row.device.piece_l == 20.0 for row in rows)


@pytest.mark.parametrize("l, pieces", [(20.0, 1), (20.01, 2), (40.0, 2), (40.01, 3)])
def test_pieces_just_past_each_multiple_of_the_model_length(l, pieces):
    assert device(l).pieces == pieces
    assert device(l).piece_l <= 20.0


def test_instances_of_the_hand_start_in_netlist_order(root):
    rows = gm_unit.instances(gm_unit.read_sizes(root / HAND_START))
    assert [row.name for row in rows] == [
        "MIP", "MIN",
        "MDP0", "MDN0", "MDP1", "MDN1", "MDP2", "MDN2", "MDP3", "MDN3",
        "MTPA", "MTPB", "MTNA", "MTNB", "MPP", "MPN", "MCP", "MCN"]
    degen = [row for row in rows if row.group == "degen"]
    assert [row.gate for row in degen] == ["VTUNE", "VTUNE", "VSEG0", "VSEG0"] + ["VSEG1"] * 4
    assert {(row.drain, row.source) for row in degen[0::2]} == {("SP", "DM")}
    assert {(row.drain, row.source) for row in degen[1::2]} == {("DM", "SN")}
    assert [(row.drain, row.source) for row in rows if row.name.startswith("MTN")] == [("SN", "TN_1"), ("TN_1", "VSS")]


def test_instance_count_follows_the_segments(tmp_path, root):
    sizes = gm_unit.read_sizes(with_segments(tmp_path, root, segments(base=2, band0=3, band1=4)))
    rows = gm_unit.instances(sizes)
    assert len(rows) == 2 + 2 * 9 + 4 + 4
    assert sum(row.group == "degen" for row in rows) == 18


def test_bias_replicas_are_drawn_as_the_cell_draws_its_devices(root):
    rows = gm_unit.replicas(gm_unit.read_sizes(root / HAND_START))
    assert [(row.name, row.drain, row.gate, row.source) for row in rows] == [
        ("MBNA", "VBN", "VBN", "BN_1"), ("MBNB", "BN_1", "VBN", "0"),
        ("MBP", "VBP", "VBP", "VDD"), ("MBC", "VCP", "VCP", "HEAD")]
    assert [row.device.group for row in rows] == ["tail"] * 2 + ["source", "cascode"]


LEAD = "[lead]\nside_um = 5.0\n"


def test_lead_capacitors_go_from_each_source_to_vss(root):
    sizes = gm_unit.read_sizes(root / HAND_START)
    assert gm_unit.capacitors(sizes) == [("CKP", "SP", "VSS"), ("CKN", "SN", "VSS")]
    assert gm_unit.netlist_context(sizes)["cap_side_um"] == 5.0


@pytest.mark.parametrize("text, message", [
    ("", r"no \[lead\] table"),
    ("[lead]\n", r"\[lead\] needs side_um"),
    (LEAD + "count = 2\n", r"\[lead\]: unknown key count; one of side_um"),
    ("[lead]\nside_um = 1.99\n", r"\[lead\] side_um = 1.99 um lies outside 2 to 30 um"),
    ("[lead]\nside_um = 30.01\n", r"\[lead\] side_um = 30.01 um lies outside 2 to 30 um"),
    ('[lead]\nside_um = "5.5"\n', r"\[lead\] side_um takes a number in um, not '5.5'"),
    ("[lead]\nside_um = nan\n", r"\[lead\] side_um = nan is not finite"),
])
def test_a_bad_lead_table_fails(tmp_path, root, text, message):
    path = edited_copy(root / HAND_START, tmp_path / "sizes.toml", LEAD, text)
    with pytest.raises(DesignError, match=message):
        gm_unit.read_sizes(path)
