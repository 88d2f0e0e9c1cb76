import numpy as np
import pytest

from docladder import cli, gmid, ngspice
from docladder.devices import Device
from docladder.errors import DesignError

CASE = "gmid_nfet_g5v0d10v5_tt.npz"


@pytest.fixture
def table(cases):
    return gmid.Table(cases / CASE)


def test_design_review_probe_of_the_degeneration_device(table):
    # W = 1, L = 20, VSB = 0.6 V at tt: 1.2 uS near VGS = 1.277 V
    assert table.triode(1.0, 20.0, 1.277, 0.6) == pytest.approx(1.2e-6, rel=0.05)


def test_source_to_body_bias_lowers_the_triode_conductance(table):
    assert table.triode(1.0, 20.0, 1.277, 0.0) > 1.5 * table.triode(1.0, 20.0, 1.277, 0.6)


@pytest.mark.parametrize("call", [
    lambda table: table.lookup("gm", 1.0, 0.5, 1.0, 1.1, 0.0),
    lambda table: table.lookup("gm", 2.0, 1.0, 1.0, 1.1, 0.0),
    lambda table: table.lookup("gm", 1.0, 1.0, 3.4, 1.1, 0.0),
    lambda table: table.lookup("gm", 1.0, 1.0, 1.0, 1.1, 0.8),
    lambda table: table.triode(1.0, 20.01, 1.0, 0.0),
])
def test_a_point_off_the_table_is_refused(table, call):
    with pytest.raises(DesignError, match="outside the table"):
        call(table)


def test_a_nan_density_is_refused_not_interpolated(table):
    # the kit reads nan for a fully-on device; the sweep stores it as it comes
    index = (0, 1, list(table.data["vgs"]).index(3.3), 0)
    table.data["sid0"][index] = np.nan
    with pytest.raises(DesignError, match="no valid value"):
        table.noise("sid0", 1.0, 20.0, 3.3, 0.0, 10.0)
    with pytest.raises(DesignError, match="no valid value"):
        table.noise("sid0", 1.0, 15.0, 3.25, 0.0, 10.0)
    assert table.noise("sid0", 1.0, 20.0, 3.3, 0.6, 10.0) > 0


def test_vgs_for_gm_id_inverts_the_lookup(table):
    vgs = table.vgs_for_gm_id(12.0, 1.0, 20.0, 1.1, 0.0)
    assert table.lookup("gm_id", 1.0, 20.0, vgs, 1.1, 0.0) == pytest.approx(12.0, rel=0.02)


def test_gm_id_at_each_end_of_the_falling_curve(table):
    vgs = table.data["vgs"]
    last = table.lookup("gm_id", 1.0, 20.0, vgs[-1], 1.1, 0.0)
    assert table.vgs_for_gm_id(last, 1.0, 20.0, 1.1, 0.0) == pytest.approx(vgs[-1])
    with pytest.raises(DesignError, match="is outside"):
        table.vgs_for_gm_id(last * (1 - 1e-6), 1.0, 20.0, 1.1, 0.0)
    curve = [table.lookup("gm_id", 1.0, 20.0, value, 1.1, 0.0) for value in vgs[1:]]
    peak = max(curve)
    assert table.vgs_for_gm_id(peak, 1.0, 20.0, 1.1, 0.0) == pytest.approx(vgs[1:][curve.index(peak)])
    with pytest.raises(DesignError, match="is outside"):
        table.vgs_for_gm_id(peak * (1 + 1e-6), 1.0, 20.0, 1.1, 0.0)


def test_gm_id_above_the_peak_is_refused(table):
    with pytest.raises(DesignError, match="gm/ID = 80"):
        table.vgs_for_gm_id(80.0, 1.0, 20.0, 1.1, 0.0)


def test_noise_only_at_tabled_frequencies_and_with_its_drain_voltage(table):
    with pytest.raises(DesignError, match="not 50 Hz"):
        table.noise("sid", 1.0, 20.0, 1.2, 0.0, 50.0, vds=1.0)
    with pytest.raises(DesignError, match="needs the drain voltage"):
        table.noise("sid", 1.0, 20.0, 1.2, 0.0, 100.0)
    with pytest.raises(DesignError, match="outside the table"):
        table.noise("sid", 1.0, 20.0, 1.2, 0.0, 100.0, vds=1.5)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(DesignError, match="no such gm/id table"):
        gmid.Table(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not a table")
    with pytest.raises(DesignError, match="not a gm/id table"):
        gmid.Table(garbled)
    partial = tmp_path / "partial.npz"
    np.savez(partial, vgs=np.arange(3.0))
    with pytest.raises(DesignError, match="table has no"):
        gmid.Table(partial)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1 3 4\n")
    assert gmid.read_rows(good, 2, 2).tolist() == [[1, 2], [3, 4]]
    with pytest.raises(DesignError, match="not all numbers"):
        garbled = tmp_path / "garbled.txt"
        garbled.write_text("0 1 x\n")
        gmid.read_rows(garbled, 2, 1)
    with pytest.raises(DesignError, match="rows of"):
        gmid.read_rows(good, 2, 3)
    with pytest.raises(DesignError, match="wrote no data"):
        gmid.read_rows(tmp_path / "absent.txt", 2, 2)


@pytest.mark.parametrize("quantity", ["cdd", "capbd", "capbs"])
def test_an_older_table_refuses_only_what_it_lacks(table, quantity):
    assert table.lookup("css", 1.0, 20.0, 1.5, 1.1, 0.0) > 0
    with pytest.raises(DesignError, match=f"table has no {quantity}; run docladder gmid sweep again"):
        table.lookup(quantity, 1.0, 20.0, 1.5, 1.1, 0.0)


@pytest.mark.parametrize("length, pieces, piece", [(0.5, 1, 0.5), (20.0, 1, 20.0), (20.01, 2, 10.005), (40.0, 2, 20.0),
                                                   (40.01, 3, 13.3367), (100.0, 5, 20.0)])
def test_a_long_channel_is_swept_as_the_netlist_draws_it(length, pieces, piece):
    branch = gmid.Branch(1.0, length)
    device = Device("tail", {"kind": "nfet", "w": 1.0, "l": length, "nf": 1})
    assert (branch.pieces, branch.piece_length) == (pieces, piece)
    assert (device.pieces, device.piece_l) == (branch.pieces, branch.piece_length)


def test_the_deck_draws_a_chain_with_a_shared_gate():
    lines = gmid.render_deck("nfet_g5v0d10v5", "tt", (1.0,), (20.0, 20.01)).splitlines()
    devices = [line.split() for line in lines if line.startswith("x")]
    assert [words[:5] for words in devices] == [["x1", "d1", "g", "0", "b"], ["x2a", "d2", "g", "m2_1", "b"],
                                                ["x2b", "m2_1", "g", "0", "b"]]
    assert [words[7:] for words in devices] == [["l=20.0", "ad=0.29", "as=0.29", "pd=2.58", "ps=2.58"],
                                                ["l=10.005", "ad=0.29", "as=0.29", "pd=2.58", "ps=2.58"],
                                                ["l=10.005", "ad=0.29", "as=0.29", "pd=2.58", "ps=2.58"]]
    assert gmid.instance_names("nfet_g5v0d10v5", [gmid.Branch(1.0, 20.0), gmid.Branch(1.0, 20.01)]) == [
        ["m.x1.msky130_fd_pr__nfet_g5v0d10v5"],
        ["m.x2a.msky130_fd_pr__nfet_g5v0d10v5", "m.x2b.msky130_fd_pr__nfet_g5v0d10v5"]]


@pytest.mark.parametrize("text, message", [("0.49,20", "between 0.5 and 100 um"), ("20,100.01", "between 0.5 and 100 um"),
                                           ("20,x", "must be numbers")])
def test_lengths_past_the_kit_are_refused(text, message):
    with pytest.raises(DesignError, match=message):
        gmid.parse_lengths(text)


def test_lengths_at_the_kit_ends_are_taken():
    assert gmid.parse_lengths("100,0.5,20") == (0.5, 20.0, 100.0)


def test_series_segments_against_a_nodal_solution():
    top = {"id": 1e-6, "gm": 21e-6, "gds": 3e-8, "gmbs": 5e-6, "cgg": 2e-13, "cdd": 6e-14, "cdg": 3e-14, "cds": 4e-14,
           "csg": 5e-14, "css": 6e-14, "capbd": 2e-15, "capbs": 3e-15}
    bottom = {"id": 1e-6, "gm": 19e-6, "gds": 9e-8, "gmbs": 4e-6, "cgg": 2e-13, "cdd": 5e-14, "cdg": 2e-14, "cds": 3e-14,
              "csg": 4e-14, "css": 5e-14, "capbd": 4e-15, "capbs": 5e-15}
    combined = gmid.combine([top, bottom])

    # drive gate, drain and bulk one at a time and solve the middle node
    def terminal_current(vg, vd, vb):
        matrix = top["gm"] + top["gmbs"] + top["gds"] + bottom["gds"]
        drive = (top["gm"] - bottom["gm"]) * vg + (top["gmbs"] - bottom["gmbs"]) * vb + top["gds"] * vd
        middle = drive / matrix
        return bottom["gm"] * vg + bottom["gmbs"] * vb + bottom["gds"] * middle

    assert combined["gm"] == pytest.approx(terminal_current(1, 0, 0))
    assert combined["gds"] == pytest.approx(terminal_current(0, 1, 0))
    assert combined["gmbs"] == pytest.approx(terminal_current(0, 0, 1))
    assert combined["gds"] < min(top["gds"], bottom["gds"])
    assert combined["cgg"] == pytest.approx(4e-13)


PIECES = [
    {"id": 1e-6, "gm": 21e-6, "gds": 3e-8, "gmbs": 5e-6, "cgg": 2e-13, "cdd": 7e-14, "cdg": 3e-14, "cds": 4e-14,
     "csg": 5e-14, "css": 6e-14, "capbd": 1e-15, "capbs": 2e-15},
    {"id": 1e-6, "gm": 15e-6, "gds": 4e-7, "gmbs": 3e-6, "cgg": 3e-13, "cdd": 8e-14, "cdg": 2e-14, "cds": 3e-14,
     "csg": 4e-14, "css": 5e-14, "capbd": 3e-15, "capbs": 4e-15},
    {"id": 1e-6, "gm": 9e-6, "gds": 2e-6, "gmbs": 2e-6, "cgg": 4e-13, "cdd": 9e-14, "cdg": 1e-14, "cds": 2e-14,
     "csg": 3e-14, "css": 4e-14, "capbd": 5e-15, "capbs": 6e-15},
]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_chain_of_three_against_a_nodal_solution(order):
    pieces = [PIECES[index] for index in order]
    combined = gmid.combine(pieces)

    # the two inner nodes from Kirchhoff's law, drain end first
    def terminal_current(vg, vd, vb):
        top, middle, bottom = pieces
        through = middle["gm"] + middle["gmbs"] + middle["gds"]
        matrix = np.array([[top["gm"] + top["gmbs"] + top["gds"] + middle["gds"], -through],
                           [-middle["gds"], through + bottom["gds"]]])
        drive = np.array([(top["gm"] - middle["gm"]) * vg + (top["gmbs"] - middle["gmbs"]) * vb + top["gds"] * vd,
                          (middle["gm"] - bottom["gm"]) * vg + (middle["gmbs"] - bottom["gmbs"]) * vb])
        upper, lower = np.linalg.solve(matrix, drive)
        return bottom["gm"] * vg + bottom["gmbs"] * vb + bottom["gds"] * lower

    assert combined["gm"] == pytest.approx(terminal_current(1, 0, 0))
    assert combined["gds"] == pytest.approx(terminal_current(0, 1, 0))
    assert combined["gmbs"] == pytest.approx(terminal_current(0, 0, 1))
    assert combined["cgg"] == pytest.approx(9e-13)
    assert (combined["cdd"], combined["capbd"]) == (pieces[0]["cdd"], pieces[0]["capbd"])
    assert (combined["css"], combined["capbs"]) == (pieces[-1]["css"], pieces[-1]["capbs"])


SINGLE = """* one device
.lib {models} tt
.temp 27
vg g 0 dc {vgs} ac 1
vd d 0 dc 1.1
vb b 0 dc {vb}
vm d dm 0
x1 dm g 0 b sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}
h1 out 0 vm 1
.control
op
let value = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "gm = $&value"
let value = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "gds = $&value"
alter vd dc = {vds_noise}
noise v(out) vg dec 1 10 10k 1
setplot previous
let value = onoise_spectrum[3]^2
echo "noise = $&value"
.endc
.end
"""


def printed(folder, deck, names):
    """Every value a deck prints as 'name = number' for the given names, in the order printed."""
    (folder / "deck.sp").write_text(deck)
    figures = {name: [] for name in names}
    for line in ngspice.run(folder, "deck.sp").splitlines():
        name, _, value = line.partition(" = ")
        if name in figures:
            figures[name].append(float(value))
    assert all(figures.values()), f"ngspice printed no {[name for name, values in figures.items() if not values]}"
    return figures


@pytest.mark.parametrize("width, length, vgs, vsb", [(1.0, 1.0, 1.0, 0.0), (1.0, 20.0, 1.5, 0.6), (1.0, 20.0, 2.5, 0.0)])
def test_table_agrees_with_a_single_device_run(tmp_path, table, width, length, vgs, vsb):
    deck = SINGLE.format(models=ngspice.models(), vgs=vgs, vb=-vsb, width=width, length=length,
                         vds_noise=1.0)
    figures = {name: values[0] for name, values in printed(tmp_path, deck, ("gm", "gds", "noise")).items()}
    assert table.lookup("gm", width, length, vgs, 1.1, vsb) == pytest.approx(figures["gm"], rel=0.02)
    assert table.lookup("gds", width, length, vgs, 1.1, vsb) == pytest.approx(figures["gds"], rel=0.02)
    assert table.noise("sid", width, length, vgs, vsb, 1e4, vds=1.0) == pytest.approx(figures["noise"], rel=0.02)


def test_cli_bad_input_gives_one_line_and_exit_2(tmp_path, capsys):
    for words in (["--device", "nokit"], ["--device", "nfet_g5v0d10v5", "--corners", "nokit"],
                  ["--device", "nfet_g5v0d10v5", "--lengths", "0.1"], ["--device", "nfet_g5v0d10v5", "--vsb", "x"]):
        try:
            status = cli.main(["gmid", "sweep", *words, "--out", str(tmp_path)])
        except SystemExit as stop:
            status = stop.code
        error = capsys.readouterr().err
        assert status == 2
        assert error.count("\n") == 1 and error.startswith("docladder: "), error


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(DesignError, match="ngspice is not on PATH"):
        gmid.sweep_corner("nfet_g5v0d10v5", "tt", tmp_path, (1.0,), (1.0,), 0.5, (0.0,))


def test_a_failed_corner_keeps_the_finished_one(tmp_path, monkeypatch):
    monkeypatch.setitem(gmid.CORNERS, "sf", ("nokit", 27.0))
    with pytest.raises(DesignError, match="sf: ngspice failed"):
        gmid.sweep(["nfet_g5v0d10v5"], ["tt", "sf"], tmp_path, (1.0,), (1.0,), 0.5, (0.0,), jobs=2)
    assert (tmp_path / "nfet_g5v0d10v5_tt.npz").is_file()
    assert not (tmp_path / "nfet_g5v0d10v5_sf.npz").exists()


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The committed case's sweep, with a 40 um chain added."""
    path, _ = gmid.sweep_corner("nfet_g5v0d10v5", "tt", tmp_path_factory.mktemp("fresh"), (1.0,), (1.0, 20.0, 40.0), 0.1,
                                (0.0, 0.6))
    return gmid.Table(path)


def test_a_fresh_sweep_repeats_the_committed_case(fresh, cases):
    committed = np.load(cases / CASE)
    for name in ("gm", "gds", "id", "gds0", "sid", "sid0"):
        assert np.allclose(fresh.data[name][:, :2], committed[name], rtol=1e-5, equal_nan=True), name


CHAIN = """* two equal devices in series, gate shared
.lib {models} tt
.temp 27
vg g 0 dc 0 ac 0
vd d 0 dc 1.1 ac 0
vb b 0 dc 0
vm d dm 0
x1a dm g mid b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1b mid g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
h1 out 0 vm 1
.control
foreach point {points}
  alter vg dc = $point
  op
  let value = i(vm)
  echo "id = $&value"
  alter vg ac = 1
  ac lin 1 1k 1k
  let value = real(i(vm))
  echo "gm = $&value"
  alter vg ac = 0
  alter vd ac = 1
  ac lin 1 1k 1k
  let value = real(i(vm))
  echo "gds = $&value"
  alter vd ac = 0
  alter vd dc = 1.0
  noise v(out) vg dec 1 10 10k 1
  setplot previous
  let value = onoise_spectrum[3]^2
  echo "noise = $&value"
  destroy all
  alter vd dc = 1.1
end
.endc
.end
"""


def test_a_swept_chain_agrees_with_its_two_devices_run_directly(tmp_path, fresh):
    # VSB = 0.6 V through the body source, VGS of 1.5 V and 2.5 V on the swept grid
    deck = CHAIN.format(models=ngspice.models(), points="1.5 2.5").replace("vb b 0 dc 0", "vb b 0 dc -0.6")
    figures = printed(tmp_path, deck, ("id", "gm", "gds", "noise"))
    assert all(len(values) == 2 for values in figures.values())
    for point, vgs in enumerate((1.5, 2.5)):
        assert fresh.lookup("id", 1.0, 40.0, vgs, 1.1, 0.6) == pytest.approx(figures["id"][point], rel=0.01)
        assert fresh.lookup("gm", 1.0, 40.0, vgs, 1.1, 0.6) == pytest.approx(figures["gm"][point], rel=0.02)
        assert fresh.lookup("gds", 1.0, 40.0, vgs, 1.1, 0.6) == pytest.approx(figures["gds"][point], rel=0.02)
        assert fresh.noise("sid", 1.0, 40.0, vgs, 0.6, 1e4, vds=1.0) == pytest.approx(figures["noise"][point], rel=0.02)
    assert fresh.triode(1.0, 40.0, 1.5, 0.6) == pytest.approx(0.5 * fresh.triode(1.0, 20.0, 1.5, 0.6), rel=0.01)


def test_a_refused_control_command_fails_the_run(tmp_path):
    # ngspice answers a save of 1585 vectors with "save: too many args." and runs on without it
    deck = "* refused save\nr1 a 0 1k\nv1 a 0 1\n.control\nsave " + " ".join(["v(a)"] * 1585) + "\nop\n.endc\n.end\n"
    (tmp_path / "refused.sp").write_text(deck)
    with pytest.raises(DesignError, match="too many args"):
        ngspice.run(tmp_path, "refused.sp")


@pytest.mark.parametrize("widths, lengths", [(gmid.WIDTHS, gmid.LENGTHS), ((1.0,), (20.0,))])
def test_every_save_of_the_sweep_stays_under_the_chunk(widths, lengths):
    deck = gmid.render_deck("nfet_g5v0d10v5", "tt", widths, lengths)
    saves = [line.split()[1:] for line in deck.splitlines() if line.strip().startswith("save ")]
    written = next(line for line in deck.splitlines() if line.strip().startswith("wrdata saturation.txt")).split()[2:]
    assert all(0 < len(save) <= gmid.SAVE_CHUNK for save in saves)
    assert [vector for save in saves for vector in save] == written
