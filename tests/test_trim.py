import pytest

from hueboostpump.regulation import held_code


@pytest.mark.parametrize("measured, code", [
    (5.00, 8),
    (5.06, 7),       # about 1.2 % high reads one code down
    (4.96, 9),
    (5.18, 4),
    (4.85, 12),
    (6.00, 0),       # clamped at the ends
    (4.70, 15),
])
def test_held_code(measured, code):
    assert held_code(measured) == code


def test_held_code_lands_within_half_a_step():
    for measured in [4.80 + 0.001 * step for step in range(400)]:
        code = held_code(measured)
        if 0 < code < 15:
            landed = measured * (0.94 + 0.008 * code) / (0.94 + 0.008 * 8)
            assert abs(landed - 5.0) <= 5.0 * 0.5 * 0.008 / 0.94
