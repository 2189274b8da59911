from pathlib import Path

import numpy as np
import pytest

from indigo_redox import model

CASES = Path(__file__).parent / "cases"


def sweep(low=1.0, high=1e9, per_decade=40):
    return np.geomspace(low, high, int(per_decade * np.log10(high / low)) + 1)


def test_white_current_noise_reads_its_known_band_current():
    # the charge of white current over T has variance S T / 2, fresh in every window
    current_density = (1e-12) ** 2
    frequency = sweep()
    charge_density = current_density / (2 * np.pi * frequency) ** 2
    current = model.inband_current(model.folded_power(frequency, charge_density))
    expected = np.sqrt(current_density * (model.BAND[1] - model.BAND[0]) / (model.CONVERSION_RATE * model.WINDOW))
    assert current == pytest.approx(expected, rel=0.01)


def test_tone_aliases_to_its_known_frequency():
    tone = 3 * model.CONVERSION_RATE + 37.0
    assert model.alias(tone) == pytest.approx(37.0)
    assert model.alias(2 * model.CONVERSION_RATE - 60.0) == pytest.approx(60.0)

    # a narrow line of power P at the tone lands in the band with the CDS transfer
    power = 1e-30
    width = 1.0
    frequency = np.array([tone - 2 * width, tone - width / 2, tone + width / 2, tone + 2 * width])
    density = np.array([0.0, power / width, power / width, 0.0])
    inband = model.folded_power(frequency, density, points=20001)
    assert inband == pytest.approx(power * model.cds_transfer(tone), rel=0.02)


def test_tone_outside_the_band_after_aliasing_gives_nothing():
    tone = 3 * model.CONVERSION_RATE + 400.0
    frequency = np.array([tone - 2, tone - 0.5, tone + 0.5, tone + 2])
    density = np.array([0.0, 1e-30, 1e-30, 0.0])
    assert model.folded_power(frequency, density) == 0.0


def test_sampled_tone_shows_at_the_aliased_frequency():
    tone = 3 * model.CONVERSION_RATE + 37.0
    starts = np.arange(2**16) / model.CONVERSION_RATE
    difference = np.sin(2 * np.pi * tone * (starts + model.WINDOW)) - np.sin(2 * np.pi * tone * starts)
    spectrum = np.abs(np.fft.rfft(difference * np.hanning(len(difference))))
    bins = np.fft.rfftfreq(len(difference), 1 / model.CONVERSION_RATE)
    assert bins[np.argmax(spectrum)] == pytest.approx(37.0, abs=2 * bins[1])


def test_cds_pair_of_white_charge_is_root_two_of_one_sample():
    # band-limited white charge, the band a whole number of CDS periods
    limit = 200 / model.WINDOW
    frequency = np.linspace(1.0, limit, 400001)
    density = np.full_like(frequency, 1e-34)
    single = np.sqrt(np.trapezoid(density, frequency))
    pair = np.sqrt(model.window_variance(frequency, density))
    assert pair / single == pytest.approx(np.sqrt(2), rel=2e-3)


def test_white_sequence_share_of_the_band():
    assert np.sqrt(model.white_fraction()) == pytest.approx(0.0445, abs=1e-4)


def test_noise_plot_generators_add_up_and_split():
    frequency, names, densities = model.read_noise(CASES / "noise_plot.txt")
    generators = model.split_generators(names)
    assert "onoise_n.xm.nsg13_hv_nmos" not in [names[index] for index in generators]
    assert "onoise_n.xr.nr1_body thermal noise" in [names[index] for index in generators]
    total = densities[:, generators].sum(axis=1)
    assert total == pytest.approx(densities[:, names.index("onoise_spectrum")], rel=1e-6)
    flicker = [names[index] for index in generators if model.is_flicker(names[index])]
    assert len(flicker) == 3


def test_generator_groups_follow_the_instance_path():
    assert model.side("onoise_n.xpotentiostat.xcontrol.xm1.nsg13_hv_pmos_idid") == "re_side"
    assert model.side("onoise_n.xcore.xminn.nsg13_hv_nmos_idid") == "we_side"
    assert model.side("onoise_r.xcell.rs_thermal") == "source"
    assert model.side("onoise_rvref_thermal") == "source"


def test_cut_noise_plot_is_refused(tmp_path):
    text = (CASES / "noise_plot.txt").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_noise(cut)


def test_ktc_of_one_picofarad_at_room_temperature():
    assert model.ktc_charge(300.0, 1e-12) == pytest.approx(np.sqrt(1.380649e-23 * 300.0 * 1e-12))
