import numpy as np
import pytest

from indigo_redox import cv


def test_triangle_turns_at_its_amplitude():
    time = np.array([0.0, 5.0, 10.0, 15.0, 20.0, 2.5])
    assert cv.triangle(time, 0.5, 0.1) == pytest.approx([0.0, 0.5, 0.0, -0.5, 0.0, 0.25])


def test_surface_couple_peak_is_n2_f2_a_gamma_v_over_4rt():
    temperature = 300.0
    coverage = 1e-12
    peak = cv.surface_current(0.0, 0.1, coverage, temperature)
    assert peak == pytest.approx(cv.FARADAY**2 * coverage * 0.1 / (4 * cv.GAS_CONSTANT * temperature))
    # the wave's charge over the sweep is n F A Gamma
    potential = np.linspace(-0.5, 0.5, 200001)
    charge = np.trapezoid(cv.surface_current(potential, 0.1, coverage, temperature), potential / 0.1)
    assert charge == pytest.approx(cv.FARADAY * coverage, rel=1e-6)


def test_known_ramp_through_the_cell():
    # 1 nF and 1 Mohm at 100 mV/s, far from the couple, Rs taking 1/1001 of E
    time = np.linspace(0.0, 1e-3, 1001)
    potential = 0.4 + 0.1 * time
    current = cv.cell_current(time, potential, cv.Cell(), 0.0, 300.0)
    assert current[500] == pytest.approx((1e-9 * 0.1 + potential[500] / 1e6) / 1.001, rel=1e-5)
