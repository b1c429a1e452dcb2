"""Band table known answers"""

import pytest

from irota import bands, ngspice
from irota.bands import BandError

POINTS = [0.5, 0.85, 1.2]


def linear(c=1.5, floor=280.0, step=1.2, count=8):
    """Bands f = unit·w·(c + v), weights in geometric steps, so every figure has a closed form."""
    unit = floor / (c + 0.5)
    return {(band, v): unit * step ** band * (c + v) for band in range(count) for v in POINTS}


# Known answers

def test_floor_ceiling_and_span_of_a_known_table():
    table = linear()
    assert bands.floor(table) == pytest.approx(280.0)
    assert bands.ceiling(table) == pytest.approx(280.0 / 2.0 * 1.2 ** 7 * 2.7)
    assert bands.span(table) == pytest.approx(1.2 ** 7 * 2.7 / 2.0)


def test_fine_range_and_overlap_of_a_known_table():
    table = linear()
    assert bands.fine_ranges(table) == pytest.approx([2.7 / 2.0] * 8)
    assert bands.overlaps(table) == pytest.approx([100 * (2.7 / 2.0 / 1.2 - 1)] * 7)
    assert bands.worst_overlap(table) == pytest.approx(12.5)


def test_c_and_alpha_of_a_linear_band():
    table = linear(c=1.5)
    assert bands.c_volts(table) == pytest.approx(1.5)
    assert bands.alphas(table) == pytest.approx([1 / 2.0] * 8)
    assert bands.alphas(table, at=1.2) == pytest.approx([1 / 2.7] * 8)


def test_alpha_follows_a_parabola():
    table = {(0, v): 100 + 50 * v + 40 * v * v for v in POINTS}
    table.update({(1, v): 300 + f for (_, v), f in list(table.items())})
    slope = 50 + 80 * 0.5
    assert bands.alphas(table)[0] == pytest.approx(slope / (100 + 25 + 10))


def test_table_order_does_not_matter():
    table = linear()
    shuffled = dict(reversed(list(table.items())))
    assert bands.floor(shuffled) == bands.floor(table)
    assert bands.overlaps(shuffled) == pytest.approx(bands.overlaps(table))


# Worst overlap in both orders

def test_worst_overlap_found_in_either_order():
    table = linear()
    low_first = dict(table)
    low_first[1, 1.2] = table[2, 0.5] * 1.02
    high_first = dict(table)
    high_first[6, 1.2] = table[7, 0.5] * 1.02
    assert bands.worst_overlap(low_first) == pytest.approx(2.0)
    assert bands.worst_overlap(high_first) == pytest.approx(2.0)
    assert bands.overlaps(low_first).index(pytest.approx(2.0)) == 1
    assert bands.overlaps(high_first).index(pytest.approx(2.0)) == 6


def test_a_gap_gives_a_negative_overlap():
    table = linear()
    table[3, 1.2] = table[4, 0.5] * 0.9
    table[3, 0.85] = table[3, 0.5] * 1.01
    assert bands.worst_overlap(table) == pytest.approx(-10.0)


# Tables that must fail

def test_swapped_bands_raise():
    table = linear()
    for v in POINTS:
        table[2, v], table[3, v] = table[3, v], table[2, v]
    with pytest.raises(BandError, match="band 3"):
        bands.floor(table)


def test_frequency_falling_with_vctrl_raises():
    table = linear()
    table[5, 0.5], table[5, 1.2] = table[5, 1.2], table[5, 0.5]
    with pytest.raises(BandError, match="band 5"):
        bands.fine_ranges(table)


def test_missing_point_raises():
    table = linear()
    del table[4, 0.85]
    with pytest.raises(BandError, match="band 4"):
        bands.span(table)


def test_missing_band_raises():
    table = linear()
    for v in POINTS:
        del table[3, v]
    with pytest.raises(BandError, match="numbered"):
        bands.worst_overlap(table)


def test_garbled_values_raise():
    for bad in (float("nan"), 0.0, -300.0, "fast"):
        table = linear()
        table[0, 0.5] = bad
        with pytest.raises(BandError):
            bands.floor(table)
    with pytest.raises(BandError):
        bands.floor({})
    with pytest.raises(BandError):
        bands.c_volts({0.5: 280.0})


def test_alpha_needs_three_points():
    table = {(band, v): 300 * 1.2 ** band * (1.5 + v) for band in range(2) for v in (0.5, 1.2)}
    assert bands.c_volts(table) == pytest.approx(1.5)
    with pytest.raises(BandError):
        bands.alphas(table)


# Model headers

def test_header_swaps_the_passive_corner(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib ss\n.param corner=1\n.include parameters_res_nom.spice\n.include parameters_cap_nom.spice\n"
                       ".include rescap/res_typical__cap_typical.spice\n.endl ss\n")
    text = bands.header("ss", -40, 1.71, "high", "high", library=library)
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_nom" not in text
    assert ".temp -40" in text and ".param vdd=1.71" in text
    typical = bands.header("ss", 27, 1.8, library=library)
    assert "parameters_res_nom.spice" in typical


def test_header_refuses_unknown_sections_and_passives(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib tt\n.param corner=1\n.endl tt\n")
    with pytest.raises(ngspice.SimulationError):
        bands.header("xx", 27, 1.8, library=library)
    with pytest.raises(ngspice.SimulationError):
        bands.header("tt", 27, 1.8, "high", "typ", library=library)
    with pytest.raises(ngspice.SimulationError):
        bands.header("tt", 27, 1.8, "hot", "hot", library=library)
