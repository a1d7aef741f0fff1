import numpy
import pytest

from wheelwright_cells.units import UnitError, length_nm, nm, spice_um, um, ureg


def test_microns_to_nanometres():
    assert length_nm(0.5 * um) == 500
    assert length_nm(2 * um) == 2000
    assert length_nm(130 * nm) == 130
    assert length_nm(0.001 * ureg.millimeter) == 1000


def test_part_of_a_nanometre_fails():
    with pytest.raises(UnitError, match="whole number"):
        length_nm(0.5004 * um)


def test_bare_number_fails():
    with pytest.raises(UnitError, match="with a unit"):
        length_nm(0.5)


def test_wrong_dimension_fails():
    with pytest.raises(UnitError, match="must be a length"):
        length_nm(1.2 * ureg.volt)


def test_spice_lengths():
    assert spice_um(500) == "0.5u"
    assert spice_um(4000) == "4u"
    assert spice_um(130) == "0.13u"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_length_not_finite_fails(value):
    with pytest.raises(UnitError, match="not a finite length"):
        length_nm(value * um)


@pytest.mark.parametrize("value", [(1 + 2j) * um, (1 + 0j) * um, numpy.array([1.0, 2.0]) * um, numpy.array([1.0]) * um])
def test_length_not_one_real_number_fails(value):
    with pytest.raises(UnitError, match="gate length must be one real number"):
        length_nm(value, "gate length")


def test_numpy_scalar_is_a_length():
    assert length_nm(numpy.float64(0.5) * um) == 500
    assert length_nm(numpy.int64(130) * nm) == 130
