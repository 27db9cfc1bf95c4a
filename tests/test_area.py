import math

import pytest

from bamco import area


def test_wheeler_known_value():
    # 300 um, two turns of 10 um at 2 um: inner side 256 um, mean 278 um, fill 44/556
    expected = 2.34 * 4e-7 * math.pi * 4 * 278e-6 / (1 + 2.75 * 44 / 556)
    assert area.wheeler(300e-6, 2) == pytest.approx(expected, rel=1e-9)


def test_coil_side_inverts_wheeler():
    side = area.coil_side(5e-9, 3)
    assert area.wheeler(side, 3) == pytest.approx(5e-9, rel=1e-6)
    # four times the inductance needs a larger coil, not a smaller one
    assert area.coil_side(20e-9, 3) > side


@pytest.mark.parametrize("inductance, turns", [(0.0, 2), (float("nan"), 2), (1e-9, 0), (1e-9, 1.5), (1e-3, 1)])
def test_bad_coils_fail(inductance, turns):
    with pytest.raises(ValueError):
        area.coil_side(inductance, turns)


def test_spice_numbers():
    assert area.spice_number("2.4n") == pytest.approx(2.4e-9)
    assert area.spice_number("1meg") == pytest.approx(1e6)
    assert area.spice_number("0.5") == 0.5
    for garbled in ("2.4nh", "n", "1.2.3", ""):
        with pytest.raises(ValueError):
            area.spice_number(garbled)


def test_estimate_covers_every_network():
    items = [row[0] for row in area.estimate()]
    assert items == ["input match coil", "interstage coils", "interstage MIM capacitors", "combiner transformers",
                     "combiner MIM capacitors"]
    assert all(row[4] > 0 for row in area.estimate())


def test_interstage_parts_are_counted_from_its_file():
    rows = {row[0]: row for row in area.estimate()}
    # four gate coils and the common-mode coil; two series caps of three 66.61 um plates each
    assert rows["interstage coils"][1] == 5
    assert rows["interstage MIM capacitors"][1] == 2
    assert rows["interstage MIM capacitors"][4] == pytest.approx(2 * 3 * 66.61 ** 2, rel=1e-9)
