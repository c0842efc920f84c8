import math

import pytest

from hespeak.headroom import MARGIN_MIN_V, Headroom, HeadroomError, check, read, tightest


def corner(name, margin_v, vdsat_v=0.2):
    return Headroom(name, vdsat_v + margin_v, vdsat_v)


# reading the .op
def test_read_takes_both_figures():
    headroom = read("tt", {"vds1": 0.41, "vdsat1": 0.18})

    assert headroom.corner == "tt"
    assert headroom.margin_v == pytest.approx(0.23)


@pytest.mark.parametrize("op", [
    {"vdsat1": 0.18},
    {"vds1": 0.41},
    {},
])
def test_read_refuses_a_missing_figure(op):
    with pytest.raises(HeadroomError, match="printed no"):
        read("slow_hot", op)


@pytest.mark.parametrize("value", ["0.41", math.nan, math.inf, None, True])
def test_read_refuses_a_garbled_figure(value):
    with pytest.raises(HeadroomError, match="not a finite number"):
        read("slow_hot", {"vds1": value, "vdsat1": 0.18})


def test_read_refuses_a_device_out_of_strong_inversion():
    with pytest.raises(HeadroomError, match="not positive"):
        read("fast_cold", {"vds1": 0.4, "vdsat1": 0.0})


# the limit
def test_just_under_the_limit_is_refused():
    with pytest.raises(HeadroomError, match="slow_hot 99 mV"):
        check([corner("tt", 0.2), corner("slow_hot", MARGIN_MIN_V - 0.001)])


def test_just_over_the_limit_passes():
    worst = check([corner("tt", 0.2), corner("slow_hot", MARGIN_MIN_V + 0.001)])

    assert worst.corner == "slow_hot"


def test_every_short_corner_is_named():
    with pytest.raises(HeadroomError) as error:
        check([corner("tt", 0.05), corner("slow_hot", 0.02), corner("fast_cold", 0.3)])

    assert "tt 50 mV" in str(error.value)
    assert "slow_hot 20 mV" in str(error.value)
    assert "fast_cold" not in str(error.value)


# worst corner, both orders
@pytest.mark.parametrize("order", [("tt", "hot_lowres"), ("hot_lowres", "tt")])
def test_tightest_corner_in_either_order(order):
    margins = {"tt": 0.25, "hot_lowres": 0.12}
    worst = tightest(corner(name, margins[name]) for name in order)

    assert worst.corner == "hot_lowres"


def test_no_corner_is_an_error():
    with pytest.raises(HeadroomError, match="no corner"):
        check([])
