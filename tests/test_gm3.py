import pytest

from measure.common import MeasureError
from measure.gm3 import gm3_from_file, third_derivative


def currents(a1, a2, a3, step, centre=0.0):
    return [a1 * v + a2 * v ** 2 + a3 * v ** 3 for v in (centre + k * step for k in (-2, -1, 0, 1, 2))]


@pytest.mark.parametrize("a3", [-0.05, 0.05])
def test_known_cubic_gives_six_a3_with_its_sign(a3):
    assert third_derivative(currents(0.02, 0.3, a3, 5e-3), 5e-3) == pytest.approx(6 * a3, rel=1e-6)


def test_factor_of_two_in_step_is_seen():
    values = currents(0.02, 0.3, -0.05, 5e-3)
    assert third_derivative(values, 1e-2) == pytest.approx(6 * -0.05 / 8, rel=1e-6)


def test_reversed_order_swaps_sign():
    values = currents(0.02, 0.3, -0.05, 5e-3)
    assert third_derivative(values[::-1], 5e-3) == pytest.approx(6 * 0.05, rel=1e-6)


def test_from_file(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = zip((-2e-3, -1e-3, 0.0, 1e-3, 2e-3), currents(0.02, 0.3, -0.05, 1e-3))
    path.write_text("".join(f"{offset} {current:.15e}\n" for offset, current in rows))
    assert gm3_from_file(path) == pytest.approx(-0.3, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("gm3_short.txt", "five rows"),
    ("empty.txt", "no data rows"),
    ("missing.txt", "no such file"),
])
def test_bad_inputs_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        gm3_from_file(f"tests/cases/{case}")


def test_wrong_count_fails():
    with pytest.raises(MeasureError):
        third_derivative([1, 2, 3], 1e-3)
