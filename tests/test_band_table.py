import math

import pytest

import band_table
from band_table import BandTable, BandTableError


def falling(band):
    """A bank whose period grows 9 % a band from 1.2 GHz at band 0."""
    return 1.2e9 / (1 + 0.09 * band)


class Stub:
    """Stands in for band_table.table_frequencies and keeps each table it was asked for."""

    def __init__(self, frequency_of, count=None):
        self.frequency_of = frequency_of
        self.count = count
        self.tables = []

    def __call__(self, env, settings, tag):
        self.tables.append((tag, settings))
        values = [self.frequency_of(band) for band, _ in settings]
        return values if self.count is None else values[:self.count]


def whole_table_nearest(frequency_of, target):
    return min(range(32), key=lambda band: abs(math.log(frequency_of(band) / target)))


@pytest.mark.parametrize("target", [1.3e9, 800e6, 700e6, 600e6, 450e6, 300e6])
def test_nearest_matches_the_whole_table_on_a_few_bands(target):
    stub = Stub(falling)
    table = BandTable({}, frequencies=stub)
    assert table.nearest([target]) == [whole_table_nearest(falling, target)]
    assert len(table.measured) <= 6
    # every table is at fine 128, one band a round, under its own tag
    assert all(fine == 128 for _, settings in stub.tables for _, fine in settings)
    assert [tag for tag, _ in stub.tables] == [f"table_bands{index}" for index in range(len(stub.tables))]


def test_nearest_runs_its_searches_side_by_side():
    stub = Stub(falling)
    table = BandTable({}, frequencies=stub)
    targets = [800e6, 600e6, 700e6]
    assert table.nearest(targets) == [whole_table_nearest(falling, target) for target in targets]
    assert len(stub.tables) <= 6


@pytest.mark.parametrize("nearer_below", [False, True])
def test_nearest_takes_the_nearer_of_the_two_bands_around_the_target(nearer_below):
    # target between bands 10 and 11, a quarter of the way from one of them in log frequency
    low, high = math.log(falling(11)), math.log(falling(10))
    weight = 0.25 if nearer_below else 0.75
    target = math.exp(low + weight * (high - low))
    table = BandTable({}, frequencies=Stub(falling))
    assert table.nearest([target]) == [11 if nearer_below else 10]


def test_a_bank_that_does_not_fall_is_measured_whole():
    # bands 16 to 31 repeat 0 to 15, as with the top bit's switch never closing, and band 31 is
    # slowed a little so that the bisection's bands don't fall
    def repeating(band):
        return falling(band % 16) * (0.9 if band == 31 else 1.0)

    table = BandTable({}, frequencies=Stub(repeating))
    table.measure([0])
    assert table.nearest([800e6]) == [whole_table_nearest(repeating, 800e6)]
    assert len(table.measured) == 32


def test_full_keeps_measured_bands_and_interpolates_the_period_between():
    table = BandTable({}, frequencies=Stub(falling))
    table.measure([4, 8, 20])
    full = table.full()
    assert len(full) == 32
    assert full[4] == falling(4) and full[8] == falling(8) and full[20] == falling(20)
    # falling() has a period linear in band, so interpolation gives it back
    for band in (6, 13):
        assert full[band] == pytest.approx(falling(band), rel=1e-12)
    # beyond the measured bands, the slow estimate's step
    assert full[0] == pytest.approx(falling(4) * (1 + band_table.BAND_STEP * 4))
    assert full[31] == pytest.approx(falling(20) * (1 + band_table.BAND_STEP * 20) / (1 + band_table.BAND_STEP * 31))


def test_full_stays_positive_beyond_bands_that_do_not_fall():
    # bands 16 to 31 repeat 0 to 15, so a line through 16 and 24 would run to a negative period at 0
    table = BandTable({}, frequencies=Stub(lambda band: falling(band % 16) * 3 if band >= 16 else falling(band)))
    table.measure([16, 24])
    assert all(value > 0 for value in table.full())


def test_full_from_one_band_uses_the_slow_estimate_step():
    table = BandTable({}, frequencies=Stub(falling))
    table.measure([10])
    full = table.full()
    assert full[10] == falling(10)
    assert full[20] == pytest.approx(falling(10) * (1 + band_table.BAND_STEP * 10) / (1 + band_table.BAND_STEP * 20))
    assert full[0] > full[10] > full[20]


def test_full_of_an_empty_table_fails():
    with pytest.raises(BandTableError):
        BandTable({}, frequencies=Stub(falling)).full()


def test_measure_takes_only_the_missing_bands():
    stub = Stub(falling)
    table = BandTable({}, frequencies=stub)
    table.measure([3, 5])
    assert table.measure([5, 3, 7]) == [falling(5), falling(3), falling(7)]
    assert [settings for _, settings in stub.tables] == [[(3, 128), (5, 128)], [(7, 128)]]
    assert table.missing([7, 9, 2, 9]) == [2, 9]


@pytest.mark.parametrize("band", [-1, 32])
def test_a_band_outside_the_bank_fails(band):
    with pytest.raises(BandTableError):
        BandTable({}, frequencies=Stub(falling)).measure([band])


def test_a_table_short_of_frequencies_fails():
    with pytest.raises(BandTableError):
        BandTable({}, frequencies=Stub(falling, count=1)).measure([1, 2])


def test_a_target_that_is_not_positive_fails():
    with pytest.raises(BandTableError):
        BandTable({}, frequencies=Stub(falling)).nearest([0.0])


def test_neighbours_add_band_0_and_stay_in_the_bank():
    assert band_table.neighbours([5, 31]) == [0, 4, 5, 6, 30, 31]
    assert band_table.neighbours([0]) == [0, 1]


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_falling_needs_every_later_band_slower(order):
    values = {3: 900e6, 7: 800e6}
    table = BandTable({}, frequencies=Stub(lambda band: values[band]))
    table.measure(list(order))
    assert table.falling()
    swapped = BandTable({}, frequencies=Stub(lambda band: values[10 - band]))
    swapped.measure(list(order))
    assert not swapped.falling()


# start voltages named as the netlist names the bank's plates
SCHEMATIC_NETLIST = ".subckt cap_bank node vss b0 b1 b2 b3 b4\n.ends cap_bank\n.subckt dco_core vdd vss\n.ends dco_core\n"
FLAT_NETLIST = ".subckt dco_core vdd vss vtune\nX2 ring1p xbank_ring0p_bot0 sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45\n.ends\n"


def test_ring_start_schematic_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC_NETLIST)
    start = band_table.ring_start(path)
    assert start["xana.xdco.ring0p"] == 1.0 and start["xana.xdco.ring0n"] == 0.8
    assert start["xana.xdco.xbank_ring3n.bot4"] == 0.9
    assert len(start) == 2 + 8 * 5


def test_ring_start_flat_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_NETLIST)
    start = band_table.ring_start(path, prefix="xdco.")
    assert "xdco.xbank_ring0p_bot0" in start and "xdco.xbank_ring2p_bot3" in start
    assert not any("." in name[len("xdco."):] for name in start)


def test_ring_start_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias vdd vss en ibias\n.ends bias\n")
    with pytest.raises(BandTableError):
        band_table.ring_start(path)
    with pytest.raises(BandTableError):
        band_table.ring_start(tmp_path / "missing.spice")
