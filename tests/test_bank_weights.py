"""The bank fit's known answers, and inputs it must refuse."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bank_weights  # noqa: E402
import measure  # noqa: E402


def bands(per_unit, base=1 / 1.2e9, unit=0.05 / 1.2e9):
    """Frequencies of a bank whose bit b adds per_unit[b] * 2**b units of period."""
    return [1 / (base + unit * sum(per_unit[bit] * 2 ** bit for bit in range(5) if band >> bit & 1))
            for band in range(32)]


def test_known_weak_bit_zero():
    steps, residual = bank_weights.unit_steps(bands([0.88, 0.95, 1.0, 1.0, 1.004]))
    assert steps == pytest.approx([0.88, 0.95, 1.0, 1.0, 1.004], abs=1e-9)
    assert residual < 1e-9


def test_strong_and_weak_bits_in_both_orders():
    # a factor of 2 on one bit, or bits swapped, must show where it is
    steps = bank_weights.unit_steps(bands([2.0, 1.0, 1.0, 1.0, 0.5]))[0]
    assert steps == pytest.approx([2.0, 1.0, 1.0, 1.0, 0.5])
    steps = bank_weights.unit_steps(bands([0.5, 1.0, 1.0, 1.0, 2.0]))[0]
    assert steps == pytest.approx([0.5, 1.0, 1.0, 1.0, 2.0])


def test_band_order_matters():
    # the table reversed (band 31 first) gives bits that speed the ring, which the fit refuses
    with pytest.raises(measure.MeasureError):
        bank_weights.unit_steps(bands([1, 1, 1, 1, 1])[::-1])


@pytest.mark.parametrize("frequencies", [[8e8] * 31, [8e8] * 31 + [np.nan], [8e8] * 31 + [0.0], [8e8] * 31 + [-1.0]])
def test_garbled_table_fails(frequencies):
    with pytest.raises(measure.MeasureError):
        bank_weights.unit_steps(frequencies)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bank_weights.band_table(str(tmp_path), 1.8)
