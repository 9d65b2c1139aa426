import pytest

from myskyclassdcells.geometry import half_down, middle, snap_down, snap_up


@pytest.mark.parametrize("value, up, down", [(10, 10, 10), (12, 15, 10), (-12, -10, -15), (-10, -10, -10),
                                             (0, 0, 0)])
def test_snap_up_and_down(value, up, down):
    assert snap_up(value) == up
    assert snap_down(value) == down


def test_snap_on_a_coarser_grid():
    assert snap_up(7, 10) == 10
    assert snap_down(17, 10) == 10
    assert snap_down(-1, 10) == -10


def test_snap_up_ignores_float_noise():
    assert snap_up(10.0000000001) == 10
    assert snap_up(10.001) == 15


@pytest.mark.parametrize("value, half", [(30, 15), (25, 10), (20, 10), (-25, -15), (-30, -15), (0, 0)])
def test_half_down(value, half):
    assert half_down(value) == half


@pytest.mark.parametrize("low, high, centre", [(0, 30, 15), (0, 25, 10), (10, 10, 10), (-40, 15, -15),
                                               (-10, -10, -10), (15, -40, -15)])
def test_middle(low, high, centre):
    assert middle(low, high) == centre


def test_middle_on_a_coarser_grid():
    assert middle(0, 50, 10) == 20
    assert middle(0, 40, 10) == 20


# the same integers as integer division by hand
def test_helpers_match_the_forms_they_replace():
    for value in range(-205, 210, 5):
        assert half_down(value) == value // 2 // 5 * 5 == value // 10 * 5
        assert snap_down(value, 10) == value - value % 10
        assert snap_down(value, 10) == value // 10 * 10
        assert middle(value, 35, 10) == (value + 35) // 2 // 10 * 10
