import pytest

from measure import MeasureError, worst


@pytest.mark.parametrize("values", [{"ss_cold": 812.0, "tt": 1004.0, "ff_hot": 1190.0},
                                    {"ff_hot": 1190.0, "tt": 1004.0, "ss_cold": 812.0}])
def test_corners_in_both_orders(values):
    assert worst(values, "min") == (812.0, "ss_cold")
    assert worst(values, "max") == (1190.0, "ff_hot")


def test_list_in_both_orders():
    assert worst([2.5, 4.0], "min") == (2.5, 0)
    assert worst([4.0, 2.5], "min") == (2.5, 1)
    assert worst([2.5, 4.0], "max") == (4.0, 1)
    assert worst([4.0, 2.5], "max") == (4.0, 0)


def test_negative_values():
    assert worst({"a": -1.2, "b": -0.4}, "min") == (-1.2, "a")
    assert worst({"a": -0.4, "b": -1.2}, "max") == (-0.4, "a")


def test_bad_input_raises():
    with pytest.raises(MeasureError):
        worst({}, "min")
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "lowest")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "max")
