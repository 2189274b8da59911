import json
from pathlib import Path

import numpy as np
import pytest

from indigo_redox import fit, model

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
    frequency, names, densities = fit.read_noise(CASES / "noise_plot.txt")
    generators = fit.split_generators(names)
    assert "onoise_n.xm.nsg13_hv_nmos" not in [names[index] for index in generators]
    assert "onoise_n.xr.nr1_body thermal noise" in [names[index] for index in generators]
    total = densities[:, generators].sum(axis=1)
    assert total == pytest.approx(densities[:, names.index("onoise_spectrum")], rel=1e-6)
    flicker = [names[index] for index in generators if fit.is_flicker(names[index])]
    assert len(flicker) == 3


def test_generator_groups_follow_the_instance_path():
    assert fit.side("onoise_n.xpotentiostat.xcontrol.xm1.nsg13_hv_pmos_idid") == "re_side"
    assert fit.side("onoise_n.xcore.xminn.nsg13_hv_nmos_idid") == "we_side"
    assert fit.side("onoise_r.xcell.rs_thermal") == "source"
    assert fit.side("onoise_rvref_thermal") == "source"


def test_cut_noise_plot_is_refused(tmp_path):
    text = (CASES / "noise_plot.txt").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(model.ModelError):
        fit.read_noise(cut)


def test_ktc_of_one_picofarad_at_room_temperature():
    assert model.ktc_charge(300.0, 1e-12) == pytest.approx(np.sqrt(1.380649e-23 * 300.0 * 1e-12))


def round_parameters(**changes):
    # a corner in round numbers, worked by hand below
    values = dict(
        corner="hand",
        temperature=300.0,
        cint=8e-12,
        cin=2.5e-12,
        cf=2e-12,
        summing_node=4.5e-12,
        # the whole WE node: Cint and 1 pF of its own
        we_node=9e-12,
        integrator_a0=[1e5] * 5,
        cds_a0=[1e4] * 5,
        follower_gain=1.0,
        follower_delay=50e-9,
        downstream_transfer=1.25,
        we_ohm_integrating=800.0,
        we_ohm_reset=600.0,
        offset_before_v=-0.25e-3,
        rst_step_v=-0.2e-3,
        park_step_v=0.1e-3,
        az_step_v=0.5e-3,
        sh_step_v=-0.5e-3,
        vout_reset_v=2.0,
        vout_held_v=2.0,
        ce_ripple_v=10e-6,
        re_ripple_v=10e-6,
        we_ripple_v=20e-6,
        trip_high_v=0.6,
        trip_low_v=0.7,
        noise_frequency=[1.0, 1e9],
        noise_density={"re_side": [0.0, 0.0]},
    )
    values.update(changes)
    return model.Parameters(**values)


def test_conversion_gain_against_a_case_worked_by_hand():
    parameters = round_parameters()
    # (5 us / 8 pF)(2.5/2)(1) = 0.78125 mV/nA
    assert model.ideal_gain(parameters, model.Frame()) == pytest.approx(781250.0)
    # (1 + (1 pF + 1 nF)/8 pF)/1e5 = 1.26125e-3, the 1 pF being WE's own beside Cint, and (4.5/2)/1e4 = 2.25e-4
    assert model.integrator_loss(parameters, model.Cell()) == pytest.approx(1.26125e-3)
    assert model.cds_loss(parameters) == pytest.approx(2.25e-4)
    # tau = 1 nF (1 kohm + 800 ohm) = 1.8 us; the 200 ohm step relaxes with
    # exp(-2.5/1.8) - exp(-7.5/1.8) = 0.233846 after RST opens and
    # exp(-4.375/1.8) - exp(-9.375/1.8) = 0.082524 after it closes
    relaxation = 1e-9 * 200 / 5e-6 * (0.233846 - 0.082524)
    assert model.relaxation_loss(parameters, model.Cell(), model.Frame()) == pytest.approx(relaxation, rel=1e-4)
    by_hand = 781250.0 * (1 - 0.01) * (1 - relaxation) / ((1 + 1.26125e-3) * (1 + 2.25e-4))
    assert model.conversion_gain(parameters) == pytest.approx(by_hand, rel=1e-6)
    # 1 nF 800 ohm / 5 us times 0.082524
    assert model.memory_share(parameters) == pytest.approx(0.16 * 0.082524, rel=1e-4)


def test_ripple_and_over_range_worked_by_hand():
    parameters = round_parameters()
    impedance = abs(1e3 + 1 / (2j * np.pi * 3.3e6 * 1e-9))
    peak = 30e-6 / impedance
    # 16.5 ripple periods in the window leave one half period, 2 i / omega
    omega = 2 * np.pi * 3.3e6
    assert model.worst_ripple_shift(parameters) == pytest.approx(2 * peak / omega / 5e-6)
    assert model.ripple_shift(parameters, 0.0) == pytest.approx(2 * peak / omega / 5e-6)
    assert model.ripple_shift(parameters, 0.25) == pytest.approx(0.0, abs=1e-15)
    # 0.6 V on 8 pF over the 7.5 us from RST opening to S2
    assert model.overrange_current(parameters) == pytest.approx(0.6 * 8e-12 / 7.5e-6)


def test_rate_scales_the_frame():
    frame = model.Frame(50e3)
    assert frame.window == pytest.approx(10e-6)
    assert frame.rst_open_to_s1 == pytest.approx(5e-6)
    assert frame.ramp == pytest.approx(15e-6)


def test_slowest_rate_counts_the_ramp_until_rst_closes():
    parameters = round_parameters()
    # 500 nA over 26 of 32 ticks must stay inside 0.6 V on 8 pF: 26/32 x 500 nA / 4.8 pC
    assert model.slowest_rate(parameters) == pytest.approx(26 / 32 * 500e-9 / 4.8e-12)
    model.check_frame(parameters, 85e3)
    with pytest.raises(model.ModelError, match="over-range"):
        model.check_frame(parameters, 84e3)


def test_prediction_refuses_what_the_frame_cannot_make():
    parameters = round_parameters()
    with pytest.raises(model.ModelError, match="full scale"):
        model.predict(parameters, 600e-9)
    with pytest.raises(model.ModelError, match="timed up to"):
        model.predict(parameters, 100e-9, frame=model.Frame(200e3))
    with pytest.raises(model.ModelError, match="over-range"):
        model.predict(parameters, 100e-9, frame=model.Frame(50e3))
    with pytest.raises(model.ModelError, match="not a rate"):
        model.predict(parameters, 100e-9, frame=model.Frame(float("nan")))


def test_command_line_gives_a_message_and_no_number(capsys):
    for arguments in (["--corner", "nokit", "--iin", "1e-7"], ["--corner", "tt", "--iin", "1e-6"], ["--corner", "tt", "--fs", "1e6", "--iin", "1e-7"]):
        assert model.main(arguments) == 1
        printed = capsys.readouterr()
        assert printed.out == ""
        assert printed.err.startswith("model: ")


def test_committed_parameters_hold_every_corner():
    text = json.loads(model.PARAMETERS.read_text())
    assert "make model" in text["generated_by"]
    for corner in ("tt", "ss", "ff"):
        parameters = model.load_parameters(corner)
        result = model.predict(parameters, 100e-9)
        assert 0.6e6 < result["gain"] < 0.9e6


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corners": {"tt": {"cint": 8e-12}')
    with pytest.raises(model.ModelError, match="unreadable"):
        model.load_parameters("tt", path)
    path.write_text('{"corners": {"tt": {"cint": 8e-12}}}')
    with pytest.raises(model.ModelError, match="no "):
        model.load_parameters("tt", path)


def test_fit_collect_refuses_a_folder_without_parameters(tmp_path):
    with pytest.raises(model.ModelError):
        fit.collect([tmp_path], tmp_path / "out.json")


def test_integrator_loss_counts_cint_once():
    # Cint 8 pF, WE's own 1 pF, Cdl 1 nF, A0 1e5: the feedback factor is 8 pF over the
    # 8 pF + 1 pF + 1 nF at WE, so the loss is 1009/8/1e5 = 1.26125e-3. Counting Cint a
    # second time would give (1 + 1009/8)/1e5 = 1.27125e-3.
    parameters = round_parameters(we_node=9e-12)
    assert model.integrator_loss(parameters, model.Cell()) == pytest.approx(1.26125e-3, rel=1e-9)
    # at Cdl 10 nF: (9 pF + 10 nF)/8 pF/1e5 = 12.51125e-3
    assert model.integrator_loss(parameters, model.Cell(cdl=10e-9)) == pytest.approx(12.51125e-3, rel=1e-9)


def test_a_we_node_without_cint_is_refused():
    with pytest.raises(model.ModelError, match="Cint included"):
        model.integrator_loss(round_parameters(we_node=1e-12), model.Cell())


def test_sh_ktc_is_referred_through_the_capacitors_alone():
    # hold 2 pF at 300 K: kT = 4.141947e-21 J, kT/C = 2.0709735e-9 V^2, 45.50795 uV rms;
    # back through Cf/Cin = 2/2.5 and Cint = 8 pF, 45.50795e-6 * 6.4e-12 = 2.912509e-16 C
    capacitors = model.Capacitors()
    assert (capacitors.hold, capacitors.integrating, capacitors.feedback, capacitors.input) == (2e-12, 8e-12, 2e-12, 2.5e-12)
    assert model.sh_charge(300.0, capacitors) == pytest.approx(2.912509e-16, rel=1e-6)
    # fresh every conversion: sqrt(2 * 99 / 1e5) = 0.04449719 of it in band, over 5 us, 2.591969 pA;
    # the follower's gain does not enter, so a gain of 0.5 leaves it as it is
    for follower_gain in (1.0, 0.5):
        currents = model.ktc_currents(round_parameters(follower_gain=follower_gain), model.Cell())
        assert currents["sh_ktc"] == pytest.approx(2.591969e-12, rel=1e-6)


def test_rst_ktc_relaxes_through_the_given_cell():
    # kT/C of Cint 8 pF at 300 K: sqrt(4.141947e-21 * 8e-12) = 1.820318e-16 C. RST opens
    # 2.5 us before S1 and the window is 5 us. At Cdl 10 nF, tau = 10 nF (1 kohm + 800 ohm)
    # = 18 us, and exp(-2.5/18) (1 - exp(-5/18)) = 0.8703247 * 0.2425349 = 0.2110841,
    # 3.842424e-17 C, 0.04449719 of it in band over 5 us: 0.3419541 pA.
    # At the default 1 nF, tau = 1.8 us: 0.2493522 * 0.9378235 = 0.2338484, 0.3788272 pA.
    parameters = round_parameters()
    assert model.ktc_currents(parameters, model.Cell(cdl=10e-9))["rst_ktc"] == pytest.approx(0.3419541e-12, rel=1e-6)
    assert model.ktc_currents(parameters, model.Cell())["rst_ktc"] == pytest.approx(0.3788272e-12, rel=1e-6)
    result = model.predict(parameters, 100e-9, cell=model.Cell(cdl=10e-9))
    assert result["noise"]["rst_ktc"] == pytest.approx(0.3419541e-12, rel=1e-6)


def test_command_line_noise_uses_the_cell_given(tmp_path, capsys):
    values = {field: getattr(round_parameters(), field) for field in model.Parameters.__dataclass_fields__}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"corners": {"hand": values}}))
    printed = {}
    for cdl in ("1e-9", "1e-8"):
        assert model.main(["--corner", "hand", "--iin", "1e-7", "--cdl", cdl, "--parameters", str(path)]) == 0
        lines = capsys.readouterr().out.splitlines()
        printed[cdl] = [line for line in lines if line.startswith("rst_ktc_pa_rms = ")]
    # the two cases worked above, to the two decimals printed
    assert printed == {"1e-9": ["rst_ktc_pa_rms = 0.38"], "1e-8": ["rst_ktc_pa_rms = 0.34"]}


def test_command_line_on_the_committed_parameters(capsys):
    assert model.main(["--corner", "ss", "--fs", "1e5", "--iin", "1e-7"]) == 0
    printed = capsys.readouterr().out
    assert "gain_mv_per_na = " in printed and "noise_pa_rms = " in printed
