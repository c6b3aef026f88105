import pytest

from nowcap import trimpins
from nowcap.trimpins import PinError, area, constraints, on_track, placement, sel_heights


def labels(pitch=2.0, start=10.0):
    found = [(f"sel{index}", 0.5, start + index * pitch) for index in range(32)]
    return found + [("vdec", 0.5, 1.0), ("gnd", 0.5, 0.2)]


def test_heights_follow_the_sel_order():
    heights = sel_heights(list(reversed(labels())))

    assert heights[0] == 10.0
    assert heights[31] == pytest.approx(72.0)


def test_a_missing_sel_pin_fails():
    with pytest.raises(PinError, match="sel7"):
        sel_heights([label for label in labels() if label[0] != "sel7"])


def test_pins_that_do_not_rise_fail():
    swapped = labels()
    swapped[3], swapped[4] = ("sel3", 0.5, 18.0), ("sel4", 0.5, 16.0)
    with pytest.raises(PinError, match="do not rise"):
        sel_heights(swapped)


def test_pins_land_on_tracks_and_keep_the_pitch():
    height, local = placement(sel_heights(labels(pitch=2.04)))

    assert all(abs((y - 0.34) / 0.68 - round((y - 0.34) / 0.68)) < 1e-6 for y in local)
    assert local[1] - local[0] == pytest.approx(2.04)
    assert height >= local[-1] + 6.8
    assert height / 2.72 == pytest.approx(round(height / 2.72)) or height == 60.0


def test_a_short_divider_keeps_the_60_um_die():
    height, _ = placement(sel_heights(labels(pitch=1.36)))

    assert height == 60.0


def test_pins_closer_than_two_tracks_fail():
    with pytest.raises(PinError, match="closer"):
        placement(sel_heights(labels(pitch=0.7)))


def test_constraints_and_area_text():
    text = constraints([6.46, 8.5])
    assert "place_pin -pin_name {sel[1]} -layer met3 -location {60.0 8.5}" in text
    assert "set_io_pin_constraint -pin_names {trim[0] trim[1] trim[2] trim[3] trim[4]} -region left:*" in text
    assert "export DIE_AREA = 0 0 60.0 81.6" in area(81.6)
    assert "export CORE_AREA = 5.52 5.44 54.28 76.16" in area(81.6)


def test_on_track():
    assert on_track(6.8) == pytest.approx(6.46) or on_track(6.8) == pytest.approx(7.14)


def test_command_line_fails_without_the_drawing(tmp_path, capsys):
    assert trimpins.main(["--divider", str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
