import math

import numpy as np
import pytest
from scipy.constants import Boltzmann, elementary_charge

from radmote.model import (ChannelParameters, Ladder, ModelError, _trim_count, acquire, at_codes, dynamic_range_db, floor, noise,
                           noise_against_time, packet_trim, predict_count, settled_start, simulate, trim_both_signs,
                           worst_noise)

# pytest.approx adds an absolute tolerance of 1e-12 that would pass any charge or small current
# in SI units, so their tolerances are given with abs=0.

FIGURES = {
    "period_us": 1.0, "cint_pf": 1.045, "q_plus_fc": 10.55, "q_minus_fc": 10.71,
    "q2_plus_fc": 21.1, "q2_minus_fc": 21.42, "c_top_ff": 38.0, "vth_hi_mv": 15.0,
    "vth_lo_mv": 15.0, "noise_hi_uv": 200.0, "noise_lo_uv": 200.0, "noise_ota_uv": 200.0,
    "leakage_fa": 0.2, "temperature_c": 27.0,
}


def channel(**changes):
    """Round figures: 1 us, 1 pF, 10 fC packets (10 mV steps), 15 mV each side, kT/C the only noise."""
    figures = dict(period=1e-6, cint=1e-12, q_plus=10e-15, q_minus=10e-15, q2_plus=20e-15,
                   q2_minus=20e-15, c_top=38e-15, vth_hi=15e-3, vth_lo=15e-3, temperature=300.0)
    figures.update(changes)
    return ChannelParameters(**figures)


def typical():
    return ChannelParameters.from_figures(FIGURES)


# Ramp counted by hand

def test_ramp_counts_by_hand_for_both_signs():
    params = channel(q_plus=12e-15, q2_plus=24e-15)
    # +1 nA drops v by 1 mV a cycle from +0.5 mV, so v[k] = 0.5 - k mV. The first sample below
    # -15 mV is v[16] = -15.5, the 10 mV packet leaves v[17] = -6.5, and the same -15.5 comes
    # back every 10 cycles: packets at 16, 26, ..., 96 in cycles 0 to 99 give 9, v[100] = -9.5 mV.
    # -1 nA from -0.5 mV trips the high side at v[16] = +15.5, and a 12 mV packet leaves +4.5,
    # so packets come every 12 cycles at 16, 28, ..., 88: count -7, v[100] = 4.5 + 11 = +15.5 mV.
    run = simulate(params, [1e-9, -1e-9], 100, [0.5e-3, -0.5e-3], noise=False)
    assert list(run.count) == [9, -7]
    assert list(run.packets) == [9, 7]
    assert run.v_end == pytest.approx([-9.5e-3, 15.5e-3], abs=1e-9)

    assert predict_count(params, 1e-9, 0.5e-3, 100) == 9
    assert predict_count(params, -1e-9, -0.5e-3, 100) == -7


def test_residues_move_the_trips_away_from_vref():
    # Without residue the first packet lands in cycle 16 (see above), so 17 cycles count one.
    # A 2 mV residue puts the trip at -17 mV, which v reaches at cycle 18.
    assert predict_count(channel(), 1e-9, 0.5e-3, 17) == 1
    assert predict_count(channel(residue_lo=2e-3), 1e-9, 0.5e-3, 17) == 0
    assert predict_count(channel(residue_hi=2e-3), 1e-9, 0.5e-3, 17) == 1
    assert predict_count(channel(), -1e-9, -0.5e-3, 17) == -1
    assert predict_count(channel(residue_hi=2e-3), -1e-9, -0.5e-3, 17) == 0


def test_preamp_delay_makes_both_signs_trip_later():
    # The comparators see v less the ramp over the delay. At +1 nA v[16] = -15.5 mV is seen
    # 0.4 mV higher after 0.4 us, still past the trip, and 0.6 mV higher after 0.6 us, which
    # holds the first packet back to cycle 17. At -1 nA the same happens on the high side.
    for delay, expected in ((0.0, 1), (0.4e-6, 1), (0.6e-6, 0)):
        assert predict_count(channel(delay=delay), 1e-9, 0.5e-3, 17) == expected
        assert predict_count(channel(delay=delay), -1e-9, -0.5e-3, 17) == -expected

    # At 2 nA v[8] = -15.5 mV, and the lag doubles with the ramp: 0.2 us still trips, 0.3 us not
    assert predict_count(channel(delay=0.2e-6), 2e-9, 0.5e-3, 9) == 1
    assert predict_count(channel(delay=0.3e-6), 2e-9, 0.5e-3, 9) == 0
    assert predict_count(channel(delay=0.3e-6), -2e-9, -0.5e-3, 9) == 0


# Double packets

def test_double_packets_by_hand_for_both_signs():
    removing = channel(q_minus=10e-15, q2_minus=21e-15, q_plus=11e-15, q2_plus=23e-15)
    # 15 nA drops v by 15 mV a cycle, from -1.5 mV (all in mV):
    #   k=0 -1.5 none; k=1 -16.5 single +10; k=2 -21.5 double +21; k=3 -15.5 double;
    #   k=4 -9.5 none; k=5 -24.5 single; k=6 -29.5, k=7 -23.5, k=8 -17.5 doubles; k=9 -11.5 none
    # Two singles and five doubles count 12 and leave v[10] = -26.5.
    run = simulate(removing, 15e-9, 10, [-1.5e-3], noise=False)
    assert run.count[0] == 12
    assert run.packets[0] == 7
    assert run.v_end[0] == pytest.approx(-26.5e-3, abs=1e-9)
    assert run.last[0] == 0

    # The same sequence mirrored, with the adding packets of the same size
    adding = channel(q_plus=10e-15, q2_plus=21e-15, q_minus=11e-15, q2_minus=23e-15)
    run = simulate(adding, -15e-9, 10, [1.5e-3], noise=False)
    assert run.count[0] == -12
    assert run.v_end[0] == pytest.approx(26.5e-3, abs=1e-9)


def test_double_packets_estimate_with_the_single_charge():
    params = typical()
    for current in (15e-9, -15e-9):
        rng = np.random.default_rng(5)
        start = settled_start(params, current, 20, rng)
        run = simulate(params, current, 1000, start.v, rng, last=start.last)
        assert np.all(np.abs(run.count) > 1.5 * run.packets)

        # Q2 is twice Q in these figures, so the count times Q is the input
        _, error = noise(params, current, 1e-3, 20, 6)
        assert abs(error) < 0.003 * abs(current)


# Leakage is an offset, not noise

def test_leakage_shows_as_offset_not_noise():
    for leakage in (4.3e-12, -4.3e-12):
        params = channel(leakage=leakage)
        for current in (0.0, 20e-12):
            rms, error = noise(params, current, 10e-3, 200, 11)
            assert error == pytest.approx(leakage, rel=0.03, abs=0)
            assert rms < 0.15 * abs(leakage)

            # Taken as the rms of estimate less input, the leakage would count as noise (Design review, DR15)
            estimates = acquire(params, current, 10e-3, 200, 11)
            assert np.sqrt(np.mean((estimates - current) ** 2)) == pytest.approx(abs(leakage), rel=0.05, abs=0)


def test_zero_input_without_leakage_never_counts():
    estimates = acquire(typical().without_noise(), 0.0, 1e-3, 50, 1)
    assert np.all(estimates == 0)
    assert noise(channel(leakage=0.0), 0.0, 1e-3, 50, 1) == (0.0, 0.0)


# Comparators

def test_comparator_noise_trips_by_its_rms():
    # v held 1 mV inside a trip: 1 mV rms of that comparator trips it in Phi(-1) = 15.9 % of the
    # records, with the OTA's 1 mV on top in Phi(-1/sqrt(2)) = 24.0 %, and the other one never
    for side, other, held, sign in (("lo", "hi", -14e-3, 1), ("hi", "lo", 14e-3, -1)):
        cases = [({f"noise_{side}": 1e-3}, 0.159), ({"noise_ota": 1e-3}, 0.159),
                 ({f"noise_{side}": 1e-3, "noise_ota": 1e-3}, 0.240), ({f"noise_{other}": 1e-3}, 0.0)]
        for changes, expected in cases:
            run = simulate(channel(**changes), 0.0, 1, np.full(4000, held), np.random.default_rng(61))
            assert np.mean(run.count) == pytest.approx(sign * expected, abs=0.02)


def test_both_comparators_asserted_order_no_packet():
    # With 1 V rms each comparator asserts in half the cycles on its own, and the quarter of
    # the cycles with both asserted is an overrange without packet or count
    run = simulate(channel(noise_hi=1.0, noise_lo=1.0), 0.0, 1, np.zeros(4000), np.random.default_rng(63))
    assert np.mean(run.packets) == pytest.approx(0.5, abs=0.03)
    assert np.mean(run.count == 1) == pytest.approx(0.25, abs=0.03)
    assert np.mean(run.count == -1) == pytest.approx(0.25, abs=0.03)


# Quantization and kT/C

def test_noiseless_floor_is_one_uniform_residue():
    # Inputs spread over one count give an rms error of Q/(sqrt(6) T) with Q = 10 fC, T = 1 ms
    expected = 10e-15 / (math.sqrt(6) * 1e-3)
    assert floor(channel().without_noise(), 1e-3, 4000, 21) == pytest.approx(expected, rel=0.05, abs=0)


def stray_charge(params, current, cycles, records, seed):
    """Charge that the packets and the inputs do not account for, from the integrator's balance."""
    rng = np.random.default_rng(seed)
    start = settled_start(params, current, records, rng)
    run = simulate(params, current, cycles, start.v, rng, last=start.last)
    doubles = run.count - run.packets
    singles = run.packets - doubles
    nominal = singles * params.q_minus + doubles * params.q2_minus
    inputs = (current + params.leakage) * cycles * params.period
    return params.cint * (run.v_end - start.v) + inputs - nominal, run


@pytest.mark.parametrize("current", [1e-9, 15e-9])
def test_ktc_charge_of_each_transfer(current):
    # One kT/C draw a transfer, a double included, of variance 2 k T C_top
    stray, run = stray_charge(channel(c_top=38e-15, temperature=300.0), current, 10_000, 800, 31)
    expected = math.sqrt(np.mean(run.packets) * 2 * Boltzmann * 300.0 * 38e-15)
    assert np.std(stray) == pytest.approx(expected, rel=0.1, abs=0)
    assert abs(np.mean(stray)) < 0.2 * expected


def test_shot_noise_of_the_leakage():
    # 4.3 pA over 10 ms, with a top plate too small for kT/C to count
    stray, _ = stray_charge(channel(leakage=4.3e-12, c_top=1e-18), 0.0, 10_000, 800, 33)
    expected = math.sqrt(elementary_charge * 4.3e-12 * 10e-3)
    assert np.std(stray) == pytest.approx(expected, rel=0.1, abs=0)


# Each sign with its own Q

def test_each_sign_uses_its_own_charge():
    params = ChannelParameters.from_figures(dict(FIGURES, q_plus_fc=10.0, q_minus_fc=10.5,
                                                 q2_plus_fc=20.0, q2_minus_fc=21.0))
    for current in (1e-9, -1e-9):
        _, error = noise(params, current, 1e-3, 200, 41)
        assert abs(error) < 0.005 * abs(current)


def test_noise_falls_with_acquisition_time():
    rms, error = noise_against_time(typical(), 1e-9, [1e-3, 10e-3], 100, 51)
    assert rms.shape == error.shape == (2,)
    assert rms[1] < rms[0] / 3
    assert np.all(np.abs(error) < 0.01 * 1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5])
def test_quantization_noise_at_one_input_follows_its_fraction(fraction, sign):
    # Without noise the start residue is uniform and the end follows from it, so the
    # estimate spreads by Q sqrt(f (1 - f)) / T for an input of (n + f) Q / T.
    quiet = channel(c_top=1e-30)
    acquisition = 1e-3
    current = sign * (37 + fraction) * 10e-15 / acquisition
    rms, mean_error = noise(quiet, current, acquisition, 2000, 5)
    expected = 10e-15 * math.sqrt(fraction * (1 - fraction)) / acquisition
    assert rms == pytest.approx(expected, rel=0.05, abs=1e-17)
    assert abs(mean_error) < 0.05 * 10e-15 / acquisition


def test_worst_noise_finds_the_half_count():
    quiet = channel(c_top=1e-30)
    acquisition = 1e-3
    rms, _, level = worst_noise(quiet, 37 * 10e-15 / acquisition, acquisition, 2000, 6)
    assert rms == pytest.approx(0.5 * 10e-15 / acquisition, rel=0.05, abs=0)
    assert level == pytest.approx(37.5 * 10e-15 / acquisition, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        worst_noise(quiet, 1e-9, acquisition, 100, 6, phases=0)


def test_dynamic_range():
    assert dynamic_range_db(10e-9, 10e-15) == pytest.approx(120.0)
    assert dynamic_range_db(10e-9, 41e-15) == pytest.approx(107.74, abs=0.01)
    with pytest.raises(ModelError):
        dynamic_range_db(10e-9, 0.0)


# Parameters

def test_figures_in_bench_units():
    params = typical()
    assert params.cint == pytest.approx(1.045e-12, rel=1e-9, abs=0)
    assert params.q_minus == pytest.approx(10.71e-15, rel=1e-9, abs=0)
    assert params.q2_plus == pytest.approx(21.1e-15, rel=1e-9, abs=0)
    assert params.c_top == pytest.approx(38e-15, rel=1e-9, abs=0)
    assert params.vth_lo == pytest.approx(15e-3, rel=1e-9, abs=0)
    assert params.noise_ota == pytest.approx(200e-6, rel=1e-9, abs=0)
    assert params.leakage == pytest.approx(0.2e-15, rel=1e-9, abs=0)
    assert params.temperature == pytest.approx(300.15)
    assert params.residue_hi == 0.0
    assert params.delay == 0.0
    assert ChannelParameters.from_figures(dict(FIGURES, delay_ns=122.0)).delay == pytest.approx(122e-9, rel=1e-9, abs=0)

    quiet = params.without_noise()
    assert (quiet.noise_hi, quiet.noise_lo, quiet.noise_ota, quiet.noiseless) == (0.0, 0.0, 0.0, True)
    assert quiet.leakage == params.leakage


@pytest.mark.parametrize("field, changes", [
    ("cint", dict(cint=float("nan"))), ("cint", dict(cint=-1e-12)), ("cint", dict(cint="1p")),
    ("q_plus", dict(q_plus=True)), ("vth_hi", dict(vth_hi=0.0)), ("noise_ota", dict(noise_ota=-1e-6)),
    ("leakage", dict(leakage=float("inf"))), ("q2_minus", dict(q2_minus=5e-15)), ("delay", dict(delay=-1e-9)),
    ("vth_hi, vth_lo", dict(vth_hi=6e-3, vth_lo=6e-3, residue_hi=-13e-3)),
    ("vth_hi, vth_lo", dict(vth_hi=6e-3, vth_lo=6e-3, residue_lo=-12e-3)),
])
def test_garbled_parameters_fail(field, changes):
    with pytest.raises(ModelError, match=f"^{field}"):
        channel(**changes)


def test_window_narrower_than_a_packet_answers_each_packet_with_the_other_sign():
    # 4 mV each side against 10 mV steps, no input: from 5 mV below the low trip the
    # removing packet lands 1 mV above the high trip, and the adding one 1 mV below
    # the low trip again, so the count goes +1, -1, +1, ...
    narrow = channel(vth_hi=4e-3, vth_lo=4e-3)
    for cycles, expected in ((1, 1), (2, 0), (3, 1), (10, 0)):
        assert predict_count(narrow, 0.0, -5e-3, cycles) == expected


def test_figures_marked_as_estimates_are_read():
    figures = {key: value for key, value in FIGURES.items() if key not in ("noise_ota_uv", "noise_hi_uv")}
    figures.update(noise_ota_uv_est=313.0, noise_hi_uv_est=192.0)
    params = ChannelParameters.from_figures(figures)
    assert params.noise_ota == pytest.approx(313e-6, rel=1e-9, abs=0)
    assert params.noise_hi == pytest.approx(192e-6, rel=1e-9, abs=0)
    assert params.noise_lo == pytest.approx(200e-6, rel=1e-9, abs=0)
    with pytest.raises(ModelError, match="noise_hi_uv_est"):
        ChannelParameters.from_figures(dict(figures, noise_hi_uv_est="n/a"))


def test_garbled_figures_fail():
    for key in ("cint_pf", "q2_minus_fc", "temperature_c"):
        figures = dict(FIGURES)
        del figures[key]
        with pytest.raises(ModelError, match=key):
            ChannelParameters.from_figures(figures)
    for value in ("1.045", None, float("nan")):
        with pytest.raises(ModelError, match="cint_pf"):
            ChannelParameters.from_figures(dict(FIGURES, cint_pf=value))


def test_bad_run_arguments_fail():
    params = typical()
    with pytest.raises(ModelError):
        simulate(params, 1e-9, 10, [0.0, 0.0])
    with pytest.raises(ModelError):
        simulate(params, [1e-9, 2e-9, 3e-9], 10, [0.0, 0.0], np.random.default_rng(1))
    with pytest.raises(ModelError):
        simulate(params, 1e-9, -1, [0.0], np.random.default_rng(1))
    with pytest.raises(ModelError):
        acquire(params, 1e-9, 0.1e-6, 10, 1)
    with pytest.raises(ModelError):
        noise(params, 1e-9, 1e-3, 1, 1)


# Packet-size trim

def linear(scaling, fixed=0.0):
    """Charges at codes 0, 32 and 63 of a ladder: scaling (1 - c/160) plus a charge that does not scale."""
    return tuple(scaling * (1 - code / 160) + fixed for code in (0, 32, 63))


def ladder(q_plus, q_minus=None):
    return Ladder((0, 32, 63), q_plus, q_plus if q_minus is None else q_minus)


def quiet():
    return channel().without_noise()


def test_ladder_interpolates_between_measured_codes():
    steps = Ladder((0, 32, 63), (12e-15, 10e-15, 8e-15), (11e-15, 9e-15, 7.9e-15))
    assert steps.charges(0, 63) == (12e-15, 7.9e-15)
    assert steps.charges(16, 32) == pytest.approx((11e-15, 9e-15), rel=1e-12, abs=0)
    q_plus, q_minus = steps.charges(63, 47)
    assert q_plus == pytest.approx(8e-15, rel=1e-12, abs=0)
    assert q_minus == pytest.approx(9e-15 - 1.1e-15 * 15 / 31, rel=1e-12, abs=0)


def test_double_packet_stand_in_takes_the_injection_once():
    # Q+ 10.2 and Q- 9.8 fC split by an injection of 0.2 fC: doubles of 20.2 and 19.8 fC
    params = at_codes(channel(), Ladder((0, 63), (10.2e-15, 6e-15), (9.8e-15, 6e-15)), (0, 0))
    assert (params.q_plus, params.q_minus) == (10.2e-15, 9.8e-15)
    assert params.q2_plus == pytest.approx(20.2e-15, rel=1e-12, abs=0)
    assert params.q2_minus == pytest.approx(19.8e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("reference, sign", [(4e-9, 1), (-4e-9, -1)])
def test_trim_of_a_plain_ladder_gives_k_less_the_count(reference, sign):
    # Q(0) = 12.5 fC counts 1600/12.5 = 128 at code 0, so c = 160 - 128 = 32, where Q = 10 fC counts 160
    trim = packet_trim(quiet(), ladder(linear(12.5e-15)), reference, (20, 45), np.random.default_rng(1))
    assert (trim.n0, trim.n1, trim.sign, trim.code) == (sign * 128, sign * 160, sign, 32)
    assert trim.codes == ((20, 32) if sign > 0 else (32, 45))
    assert trim.in_range and trim.ok and not trim.clamped and not trim.saturated
    assert trim.cycles == 2 * (1 + 16 + 400)
    assert trim.doubles == 0


@pytest.mark.parametrize("reference", [4e-9, -4e-9])
@pytest.mark.parametrize("count, code", [(160, 0), (97, 63)])
def test_trim_reaches_both_ends_of_the_range(reference, count, code):
    trim = packet_trim(quiet(), ladder(linear(1600e-15 / count)), reference, (20, 45), np.random.default_rng(2))
    assert abs(trim.n0) == count
    assert abs(trim.n1) == 160
    assert trim.code == code
    assert trim.in_range and trim.ok


@pytest.mark.parametrize("reference", [4e-9, -4e-9])
def test_trim_past_either_end_is_clamped_and_not_ok(reference):
    # 9.41 fC counts 170 and asks for code -10; 20 fC counts 80 and asks for 80, where Q
    # is 12.1 fC, so the second count asks for one code more in both cases
    for scaling, count, code in ((1600e-15 / 170, 170, 0), (20e-15, 80, 63)):
        trim = packet_trim(quiet(), ladder(linear(scaling)), reference, (20, 45), np.random.default_rng(3))
        assert abs(trim.n0) == count
        assert trim.code == code
        assert not trim.in_range
        assert trim.clamped
        assert not trim.ok
        assert trim.codes == ((20, code) if reference > 0 else (code, 45))


def test_no_reference_restores_both_codes():
    trim = packet_trim(quiet(), ladder(linear(12.5e-15)), 0.0, (20, 45), np.random.default_rng(4))
    assert (trim.n0, trim.n1, trim.sign, trim.code) == (0, None, 0, None)
    assert trim.codes == (20, 45)
    assert not trim.ok
    assert trim.cycles == 1 + 16 + 400


@pytest.mark.parametrize("reference", [4e-9, -4e-9])
def test_second_count_corrects_the_charge_that_does_not_scale(reference):
    # +1.026 fC on 12.31 fC: Q(0) = 13.33 fC counts 120, so c = 40, where Q = 10.26 fC counts 156
    # and the code goes up. -1.220 fC on 13.72 fC: Q(0) = 12.5 fC, c = 32, where Q = 9.756 fC
    # counts 164 and the code goes down. Both stay within 4 of 160, so both are ok.
    cases = (((40 / 3 - 1600 / 156) * 4, 1600 / 156 - (40 / 3 - 1600 / 156) * 3, 120, 156, 41),
             ((12.5 - 1600 / 164) * 5, 1600 / 164 - (12.5 - 1600 / 164) * 4, 128, 164, 31))
    for scaling, fixed, count0, count1, code in cases:
        charges = linear(scaling * 1e-15, fixed * 1e-15)
        trim = packet_trim(quiet(), ladder(charges), reference, (20, 45), np.random.default_rng(5))
        assert (abs(trim.n0), abs(trim.n1), trim.code) == (count0, count1, code)
        assert trim.ok


def test_each_reference_sets_its_own_sign_code():
    # Q- of 10 fC at code 0 and Q+ of 12.5 fC: the positive reference removes charge and
    # counts with Q-, so it must set code_n to 0 and leave code_p alone, and the negative
    # one then sets code_p to 32 and leaves code_n at 0
    signs = ladder(linear(12.5e-15), linear(10e-15))
    positive, negative = trim_both_signs(quiet(), signs, (20, 45), seed=6)
    assert (positive.n0, positive.code, positive.codes) == (160, 0, (20, 0))
    assert (negative.n0, negative.code, negative.codes) == (-128, 32, (32, 0))
    assert positive.ok and negative.ok


def test_trim_with_noise_repeats_with_its_seed():
    noisy = channel(noise_hi=300e-6, noise_lo=300e-6, noise_ota=300e-6)
    signs = ladder(linear(12.8e-15), linear(12.2e-15))
    first = trim_both_signs(noisy, signs, (20, 45), seed=7)
    again = trim_both_signs(noisy, signs, (20, 45), seed=7)
    assert [(trim.n0, trim.n1, trim.code) for trim in first] == [(trim.n0, trim.n1, trim.code) for trim in again]

    # 1600/12.2 = 131.1 and 1600/12.8 = 125 counts, each within a count of its noiseless value
    positive, negative = first
    assert abs(positive.n0 - 131) <= 1 and abs(negative.n0 + 125) <= 1
    assert positive.code in (28, 29, 30) and negative.code in (34, 35, 36)
    assert positive.ok and negative.ok


def test_trim_counter_saturates():
    # 16 nA against 10 fC is 640 counts in 400 cycles, all of them double packets
    for current in (16e-9, -16e-9):
        trim = packet_trim(quiet(), ladder(linear(10e-15)), current, (20, 45), np.random.default_rng(8))
        assert trim.n0 == math.copysign(511, current)
        assert trim.saturated and not trim.ok
        assert trim.doubles > 300

    # The counter holds at +-511 and flags a step that would pass it, as the logic does
    assert _trim_count([2] * 255 + [1]) == (511, False)
    assert _trim_count([2] * 256) == (511, True)
    assert _trim_count([-2] * 256) == (-511, True)
    assert _trim_count([2] * 256 + [-1] * 10) == (501, True)
    assert _trim_count([1, -2, 1, 0]) == (0, False)


@pytest.mark.parametrize("codes", [(0, 63, 32, 16), (1, 32, 63), (0, 32, 64), (0, 63, 32), (0, 31.5, 63), None, 63])
def test_garbled_ladder_codes_fail(codes):
    with pytest.raises(ModelError):
        Ladder(codes, linear(12e-15), linear(12e-15))


@pytest.mark.parametrize("charges", [
    linear(12e-15)[:2], (12e-15, 12e-15, 8e-15), (12e-15, 8e-15, 10e-15), (12e-15, 10e-15, -1e-15),
    (12e-15, float("nan"), 8e-15), (12e-15, "10f", 8e-15), None,
])
def test_garbled_ladder_charges_fail_for_either_sign(charges):
    with pytest.raises(ModelError):
        Ladder((0, 32, 63), charges, linear(12e-15))
    with pytest.raises(ModelError):
        Ladder((0, 32, 63), linear(12e-15), charges)


@pytest.mark.parametrize("codes", [(64, 0), (0, -1), (0, 1.5), (True, 0)])
def test_charges_outside_the_codes_fail(codes):
    with pytest.raises(ModelError):
        ladder(linear(12.5e-15)).charges(*codes)


@pytest.mark.parametrize("changes", [
    dict(codes=(20, 64)), dict(codes=(-1, 45)), dict(codes=(20.0, 45)), dict(codes=(20,)), dict(codes=(20, 45, 1)),
    dict(codes=None), dict(current=float("nan")), dict(current="4n"), dict(rng=None), dict(steps=None),
])
def test_garbled_trim_arguments_fail(changes):
    arguments = dict(params=quiet(), steps=ladder(linear(12.5e-15)), current=4e-9, codes=(20, 45),
                     rng=np.random.default_rng(9))
    arguments.update(changes)
    with pytest.raises(ModelError):
        packet_trim(arguments["params"], arguments["steps"], arguments["current"], arguments["codes"], arguments["rng"])
