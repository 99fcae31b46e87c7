import math

import pytest

from roavol import model, spectrum

# A 10/0.15 switch at 0.5 V, roughly as at tt
K = 0.02
OVERDRIVE = 0.7
BODY = 1.2
VHIGH = 1.8
CURVATURE = -0.019
CAP = 200e-15


def switch(fall, k=K):
    return model.Switch(k=k, overdrive=OVERDRIVE, body=BODY, vhigh=VHIGH, fall=fall, curvature=CURVATURE * k / K)


def db(ratio):
    return 20 * math.log10(ratio)


def test_continuous_matches_small_wrc_limit():
    # Hand calculation at w tau << 1: H2 = -e (s1 + s2) tau, H3 = -(4 e^2 - c / (2 g0)) (s1 + s2 + s3) tau / 3
    amplitude, f1 = 0.05, 1e6
    tones = model.Tones(amplitude=amplitude, frequency=f1)
    result = model.single(switch(0), CAP, tones)
    tau = CAP / (K * OVERDRIVE)
    nonlinearity = BODY / (2 * OVERDRIVE)
    cubic = amplitude**2 / 4 * (4 * nonlinearity**2 - CURVATURE / (2 * K * OVERDRIVE))
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * tones.second
    assert db(result.total.hd2) == pytest.approx(db(amplitude * nonlinearity * w1 * tau), abs=0.05)
    assert db(result.total.hd3) == pytest.approx(db(cubic * w1 * tau), abs=0.05)
    assert db(result.total.im2) == pytest.approx(db(amplitude * nonlinearity * (w1 + w2) * tau), abs=0.05)
    assert db(result.total.im3) == pytest.approx(db(cubic * (2 * w1 - w2) * tau), abs=0.05)
    assert result.parts["time_varying"].hd2 == 0 and result.parts["sampling"].hd3 == 0


def test_sampling_matches_large_fall_limit():
    # Cut-off instant t = -(n / S) x: HD2 = a A w / 2, HD3 = 3 (a A w)^2 / 8, IM3 = (a A (2 w1 - w2))^2 / 8
    amplitude, f1, fall = 0.2, 25.1e6, 5.12e-9
    tones = model.Tones(amplitude=amplitude, frequency=f1)
    result = model.single(switch(fall), CAP, tones)
    delay = BODY * fall / VHIGH
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * tones.second
    assert db(result.total.hd2) == pytest.approx(db(delay * amplitude * w1 / 2), abs=0.3)
    assert db(result.total.hd3) == pytest.approx(db(3 / 8 * (delay * amplitude * w1) ** 2), abs=0.3)
    assert db(result.total.im2) == pytest.approx(db(delay * amplitude * (w1 + w2) / 2), abs=0.3)
    assert db(result.total.im3) == pytest.approx(db((delay * amplitude * (2 * w1 - w2)) ** 2 / 8), abs=0.5)


def test_sampling_rises_20_and_40_db_per_decade():
    tones = model.Tones(amplitude=0.2, frequency=25.1e6)
    short = model.single(switch(0.512e-9), CAP, tones).parts["sampling"]
    long = model.single(switch(5.12e-9), CAP, tones).parts["sampling"]
    assert db(long.hd2) - db(short.hd2) == pytest.approx(20, abs=0.2)
    assert db(long.hd3) - db(short.hd3) == pytest.approx(40, abs=0.5)


def test_linear_kernel_on_a_slow_ramp_matches_erf_limit():
    # Conductance k S |t| on the ramp: error kernel -j w sqrt(pi) sigma / 2, sigma^2 = 2 C / (k S)
    fall, frequency = 1.28e-9, 25.1e6
    kernels = model.probe(model.single_network(switch(fall), CAP), (2 * math.pi * frequency,) * 3)
    sigma = math.sqrt(2 * CAP / (K * VHIGH / fall))
    expected = -1j * 2 * math.pi * frequency * math.sqrt(math.pi) * sigma / 2
    assert abs((kernels.tracked[1] - 1) / expected - 1) < 0.02


@pytest.mark.parametrize("fall", [0.0, 20e-12, 640e-12])
def test_kernels_match_direct_solution(fall):
    # Small amplitude, so that orders above the third stay under 0.05 dB
    amplitude, frequency = 0.005, 100.3e6
    network = model.single_network(switch(fall), CAP)
    result = model.single(switch(fall), CAP, model.Tones(amplitude=amplitude, frequency=frequency))
    direct = spectrum.harmonics(model.phase_steps(network, amplitude, frequency, points=16))
    assert db(result.total.hd2) == pytest.approx(direct["hd2_db"], abs=0.05)
    assert db(result.total.hd3) == pytest.approx(direct["hd3_db"], abs=0.05)


def test_time_varying_part_is_real_at_the_dip():
    # At 20 ps the change in the tracking error is within 12 dB of the continuous HD2
    result = model.single(switch(20e-12), CAP, model.Tones(amplitude=0.2, frequency=100.3e6))
    assert db(result.parts["time_varying"].hd2) > db(result.parts["continuous"].hd2) - 20


def test_bottom_plate_matches_direct_solution():
    amplitude, frequency = 0.01, 20e6
    vcm = model.Switch(k=0.01, overdrive=0.8, body=BODY, vhigh=VHIGH, fall=100e-12)
    network = model.bottom_plate_network(switch(100e-12), vcm, 2e-12, 0.2e-12, 0.1e-12)
    result = model.bottom_plate(switch(100e-12), vcm, 2e-12, 0.2e-12, 0.1e-12,
                                model.Tones(amplitude=amplitude, frequency=frequency))
    direct = spectrum.harmonics(model.phase_steps(network, amplitude, frequency, points=16))
    assert db(result.total.hd2) == pytest.approx(direct["hd2_db"], abs=0.05)
    assert db(result.total.hd3) == pytest.approx(direct["hd3_db"], abs=0.05)


def test_bottom_plate_hold_weighs_second_opening_by_top_share():
    # The input switch's sampling error reaches the held output scaled by Ctop / (C + Ctop)
    amplitude, frequency, fall = 0.2, 20e6, 1e-9
    capacitance, top = 2e-12, 0.1e-12
    vcm = model.Switch(k=0.01, overdrive=0.8, body=BODY, vhigh=VHIGH, fall=fall)
    result = model.bottom_plate(switch(fall), vcm, capacitance, 0.2e-12, top,
                                model.Tones(amplitude=amplitude, frequency=frequency), readout="hold", skew=200e-12)
    share = top / (capacitance + top)
    expected = share * BODY * fall / VHIGH * amplitude * 2 * math.pi * frequency / 2
    assert db(result.parts["sampling"].hd2) == pytest.approx(db(expected), abs=0.1)
    driven = model.bottom_plate(switch(fall), vcm, capacitance, 0.2e-12, top,
                                model.Tones(amplitude=amplitude, frequency=frequency))
    assert driven.parts["sampling"].hd2 == 0


def test_differential_even_orders_follow_mismatch():
    # With tau proportional to 1/k, a k mismatch d leaves HD2 at d/2 of one side's
    tones = model.Tones(amplitude=0.02, frequency=1e6)
    side = model.single(switch(0), CAP, tones)
    pair = model.single_differential(switch(0), CAP, tones, 0.01)
    assert db(pair.total.hd2) == pytest.approx(db(side.total.hd2 * 0.005), abs=0.05)
    assert db(pair.total.hd3) == pytest.approx(db(side.total.hd3), abs=0.05)


def test_wanted_probes_give_the_same_figures_and_leave_the_others_absent():
    vcm = model.Switch(k=0.01, overdrive=0.8, body=BODY, vhigh=VHIGH, fall=100e-12)
    common = (switch(100e-12), vcm, 2e-12, 0.2e-12, 0.1e-12, model.Tones(0.02, 20e6, 21e6))
    whole = model.bottom_plate_differential(*common, 0.01).total.db()
    harmonic = model.bottom_plate_differential(*common, 0.01, wanted=("harmonic",)).total.db()
    pair = model.bottom_plate_differential(*common, 0.01, wanted=("im3",)).total.db()
    assert harmonic["hd3_db"] == pytest.approx(whole["hd3_db"], abs=1e-9)
    assert pair["im3_db"] == pytest.approx(whole["im3_db"], abs=1e-9)
    assert harmonic["im3_db"] is None and pair["hd3_db"] is None and pair["im2_db"] is None


def test_unknown_probe_fails():
    with pytest.raises(model.ModelError, match="unknown probe im4"):
        model.differential(lambda scale, omegas: None, model.Tones(0.2, 100e6), 0.01, wanted=("im4",))


@pytest.mark.parametrize("make", [
    lambda: model.single(switch(10e-12), -200e-15, model.Tones(0.2, 100e6)),
    lambda: model.single(switch(10e-12), 0.0, model.Tones(0.2, 100e6)),
    lambda: model.single(switch(10e-12), CAP, model.Tones(-0.2, 100e6)),
    lambda: model.single(switch(-1e-12), CAP, model.Tones(0.2, 100e6)),
    lambda: model.Switch(k=K, overdrive=float("nan"), body=BODY, vhigh=VHIGH, fall=0),
    lambda: model.Switch(k=K, overdrive=1.9, body=BODY, vhigh=VHIGH, fall=0),
    lambda: model.single_differential(switch(0), CAP, model.Tones(0.2, 100e6), 0.0),
    lambda: model.bottom_plate(switch(0), switch(0), CAP, -1e-15, 0.0, model.Tones(0.2, 100e6)),
    lambda: model.bottom_plate(switch(0), switch(0), CAP, 0.0, 0.0, model.Tones(0.2, 100e6), readout="top"),
])
def test_bad_input_fails(make):
    with pytest.raises(model.ModelError):
        make()


def test_continuous_kernels_match_sympy_closed_form():
    # At w tau of 0.6 to 0.9, far from the small-wRC limit
    from roavol import closed_form
    import sympy

    kernels = closed_form.continuous()
    values = {closed_form.conductance: K * OVERDRIVE, closed_form.capacitance: CAP, closed_form.k: K,
              closed_form.body: BODY, closed_form.curvature: CURVATURE}
    network = model.single_network(switch(0), CAP)
    w1, w2 = 2 * math.pi * 10e9, 2 * math.pi * 7e9
    for omegas in ((w1, w1, w1), (w1, w1, -w2)):
        numeric = model.probe(network, omegas).continuous
        at = {**values, closed_form.s1: 1j * omegas[0], closed_form.s2: 1j * omegas[1],
              closed_form.s3: 1j * omegas[2]}
        for order, mask, scale in ((1, 1, 1), (2, 3, 2), (3, 7, 6)):
            expected = complex(sympy.N(kernels[order].subs(at)))
            assert abs(numeric[mask] / scale / expected - 1) < 1e-9, (order, omegas)


def test_sampling_kernels_of_sympy_match_hand_form():
    from roavol import closed_form
    import sympy

    kernels = closed_form.sampling()
    s1, s2, s3, a = closed_form.s1, closed_form.s2, closed_form.s3, closed_form.delay
    assert sympy.simplify(kernels[2] + a * (s1 + s2) / 2) == 0
    assert sympy.simplify(kernels[3] - a**2 * (s1 + s2 + s3) ** 2 / 6) == 0
