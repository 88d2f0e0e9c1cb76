import os
import subprocess
from pathlib import Path

import pytest

from docladder.devices import Device
from docladder.layout.geometry import END_STRIP, SHARED_STRIP, diffusion, island_fingers


def test_single_finger_has_one_end_strip_each_side():
    # 3 um x 0.29 um strips, perimeter 2 * (3 + 0.29)
    junctions = diffusion(3, 20, 1)
    assert junctions.ad == junctions.as_ == pytest.approx(0.87)
    assert junctions.pd == junctions.ps == pytest.approx(6.58)


def test_even_fingers_put_sources_at_both_ends():
    # 2 fingers of 8 um: drain is the middle strip, sources the two ends
    junctions = diffusion(16, 4, 2)
    assert junctions.ad == pytest.approx(2.32)
    assert junctions.as_ == pytest.approx(4.64)
    assert junctions.pd == pytest.approx(16.58)
    assert junctions.ps == pytest.approx(33.16)


def test_odd_fingers_split_the_strips_evenly():
    junctions = diffusion(9, 1, 3)
    assert junctions.ad == junctions.as_ == pytest.approx(2 * 3 * 0.29)


def test_input_pair_islands_of_two_fingers():
    # 4 fingers of 6 um in two islands: 4 source strips, 2 drain strips
    assert island_fingers("input", 4) == 2
    junctions = diffusion(24, 12, 4, island_fingers("input", 4))
    assert junctions.ad == pytest.approx(3.48)
    assert junctions.as_ == pytest.approx(6.96)
    assert junctions.pd == pytest.approx(25.16)
    assert junctions.ps == pytest.approx(50.32)


def test_island_fingers():
    assert island_fingers("input", 3) == 1
    assert island_fingers("tail", 3) == 3
    with pytest.raises(ValueError):
        diffusion(6, 1, 3, 2)


MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def magic_devices(tmp_path, name, tcl):
    """The device lines of the netlist that a Magic script writes to NAME.spice."""
    script = tmp_path / f"{name}.tcl"
    script.write_text(tcl)
    assert MAGICRC.is_file(), f"no Magic start-up file of the kit at {MAGICRC}"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    return [line for line in (tmp_path / f"{name}.spice").read_text().splitlines()
            if line.startswith("X") and "_g5v0d10v5 " in line]


def extracted(tmp_path, kind):
    """ad, as, pd, ps and w of every finger Magic extracts, by device: m0 of three fingers, m1 of one."""
    lines = magic_devices(tmp_path, "device", f"""load device
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__{kind}_g5v0d10v5 m0 w 2.5 l 1 nf 3 guard 0
box 20um 0 20um 0
magic::gencell sky130::sky130_fd_pr__{kind}_g5v0d10v5 m1 w 2 l 1 nf 1 guard 0
extract all
ext2spice lvs
ext2spice -o device.spice
quit -noprompt
""")
    fingers = {"m0": [], "m1": []}
    for line in lines:
        fields = {key: float(value) for key, value in (item.split("=") for item in line.split() if "=" in item)}
        fingers["m0" if fields["w"] == 2.5 else "m1"].append(fields)
    return fingers


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_strips_match_the_kit_generator(tmp_path, kind):
    fingers = extracted(tmp_path, kind)
    assert len(fingers["m0"]) == 3 and len(fingers["m1"]) == 1

    # a single finger has only end strips: ad = as = w * END_STRIP
    single = fingers["m1"][0]
    end = single["ad"] / single["w"]
    assert end == pytest.approx(END_STRIP, rel=1e-3)
    assert single["as"] / single["w"] == pytest.approx(END_STRIP, rel=1e-3)
    assert single["pd"] == single["ps"] == pytest.approx(2 * (single["w"] + END_STRIP), rel=1e-3)

    # three fingers: two end strips and two shared ones, whatever the split between fingers
    area = sum(finger["ad"] + finger["as"] for finger in fingers["m0"])
    shared = (area / 2.5 - 2 * end) / 2
    assert shared == pytest.approx(SHARED_STRIP, rel=1e-3)

    expected = diffusion(7.5, 1, 3)
    assert area == pytest.approx(expected.ad + expected.as_, rel=1e-3)
    perimeter = sum(finger["pd"] + finger["ps"] for finger in fingers["m0"])
    assert perimeter == pytest.approx(expected.pd + expected.ps, rel=1e-3)


def test_turned_degeneration_unit_matches_the_netlist(tmp_path):
    """The degeneration unit of the hand start as the layout places it, turned by 90 degrees."""
    lines = magic_devices(tmp_path, "unit", """load unit
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.420 l 20.000 nf 1 m 1 guard 0]
load unit
box values 0 0 0 0
getcell $unit 90 child 0 0 parent 0um 0um
extract all
ext2spice lvs
ext2spice -o unit.spice
quit -noprompt
""")
    assert len(lines) == 1
    fields = {key: float(value) for key, value in (item.split("=") for item in lines[0].split() if "=" in item)}
    assert (fields["w"], fields["l"]) == (0.42, 20)

    expected = diffusion(0.42, 20, 1)
    unit = Device("degen", {"kind": "nfet", "w": 0.42, "l": 20, "nf": 1})
    assert (unit.ad, unit.as_, unit.pd, unit.ps) == (expected.ad, expected.as_, expected.pd, expected.ps)
    assert fields["ad"] == pytest.approx(expected.ad, rel=1e-3)
    assert fields["as"] == pytest.approx(expected.as_, rel=1e-3)
    assert fields["pd"] == pytest.approx(expected.pd, rel=1e-3)
    assert fields["ps"] == pytest.approx(expected.ps, rel=1e-3)
