# ==============================================================================
# test_bank_carry.py            Net step of a drift carry from held probes
# ==============================================================================
import pytest

from esspel import bank_carry

FREQUENCY = 5.0e9
# One fine unit in 1/f^2 for 1.5 MHz at 5.0 GHz
UNIT = 2 * 1.5e6 / FREQUENCY ** 3


def probes(up, down):
    """Frequencies on either side of two carries whose net steps are `up`
    and `down` fine units, positive where the tank speeds up."""
    return {"top": FREQUENCY, "carried_up": (FREQUENCY ** -2 - up * UNIT) ** -0.5,
            "bottom": 1.01 * FREQUENCY, "carried_down": ((1.01 * FREQUENCY) ** -2 - down * UNIT) ** -0.5}


def test_known_carries():
    found = bank_carry.net_units(probes(-1.0, 1.3), UNIT)
    assert found["carry_up_net_units"] == pytest.approx(-1.0, rel=1e-6)
    assert found["carry_down_net_units"] == pytest.approx(1.3, rel=1e-6)
    assert found["carry_net_units"] == pytest.approx(1.3, rel=1e-6)


def test_half_coarse_unit_shows():
    # A carry up through a half-size coarse unit with CARRY 9 lands 4.5 units fast
    found = bank_carry.net_units(probes(3.5, 1.0), UNIT)
    assert found["carry_net_units"] == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("up, down", [(-0.4, 2.6), (2.6, -0.4), (-2.6, 0.4), (0.4, -2.6)])
def test_worst_carry_either_way(up, down):
    assert bank_carry.net_units(probes(up, down), UNIT)["carry_net_units"] == pytest.approx(2.6, rel=1e-6)


@pytest.mark.parametrize("unit", [0.0, -UNIT, float("nan")])
def test_bad_fine_unit_fails(unit):
    with pytest.raises(ValueError):
        bank_carry.net_units(probes(-1.0, 1.0), unit)


def test_missing_probe_fails():
    found = probes(-1.0, 1.0)
    del found["carried_down"]
    with pytest.raises(KeyError):
        bank_carry.net_units(found, UNIT)


def test_plan_carries_one_unit():
    assert bank_carry.carry_plan(23, 9) == {"top": (23, 63), "carried_up": (24, 55),
                                            "bottom": (24, 0), "carried_down": (23, 8)}
