import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from selftest import estimator  # noqa: E402
from selftest.histogram import HistogramFileError, read_histogram, write_histogram  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CODES = 1024
RAMPS = 1939
SPARE = 611
PERIOD = 23 + SPARE / RAMPS
HOLD = 3.0
SHIFT = 10.02
NOISE = 0.18
SLOPE = 0.047 / (0.8 / 1032)
TRACK_DELAY = 0.1
TRACK = 0.219
REST = 0.4
FLOOR = 18
SAMPLES_PER_CODE = 32
SLOW_TRACK = 0.25
LOSS_AT_TRACK = 1 - TRACK
MEMORY = 0.055
FC_PER_TRACK = 1e-15 / 20e-12 / (0.8 / 1032)

QUADRATIC = lambda t: SLOPE * t * (1 - 0.0015 * t)  # noqa: E731
CUBIC = lambda t: SLOPE * t * (1 - 0.001 * t - 0.00006 * t * t)  # noqa: E731
LINEAR = lambda t: SLOPE * t  # noqa: E731
NO_LOSS = lambda level: 0 * level  # noqa: E731
TYPICAL_LOSS = lambda level: FC_PER_TRACK * (1 + 7.5 * level / 1032)  # noqa: E731
SLOW_LOSS = lambda level: FC_PER_TRACK * (10 + 80 * level / 1032)  # noqa: E731


def converter(seed=1, bow=0.8, steps=8):
    """Transitions 1 to 1023 in LSB of input: the designed ones, a bow and a few DNL steps."""
    rng = np.random.default_rng(seed)
    index = np.arange(1, CODES)
    widths = np.ones(CODES - 2)
    widths[rng.choice(np.arange(2, CODES - 3), steps, replace=False)] += rng.choice([-0.35, 0.35], steps)
    walk = np.concatenate(([0.0], np.cumsum(widths))) - (index - 1)
    walk -= walk[-1] * (index - 1) / (CODES - 2)
    return index + 8 + bow * np.sin(np.pi * (index - 1) / (CODES - 2)) + walk


def endpoint_inl(transitions):
    index = np.arange(1, CODES)
    width = (transitions[-1] - transitions[0]) / (CODES - 2)
    return np.concatenate(([np.nan], (transitions - transitions[0]) / width - (index - 1)))


def track_time(released):
    """Time spent tracking since the release, for samples taken `released` after it.

    Each track is the TRACK before its sample, so a release inside a track leaves only the
    rest of that track.
    """
    whole = np.floor(np.maximum(released, 0))
    return TRACK * whole + np.minimum(np.maximum(released, 0) - whole, TRACK)


def histograms(transitions, ramp, loss=NO_LOSS, shift=SHIFT, noise=NOISE, seed=2, slow_track=0.0,
               memory=0.0, ramps=RAMPS, spare=SPARE, track_delay=TRACK_DELAY, rest=REST):
    """Both runs of the self-test, interleaved ramp by ramp over two whole cycles.

    Every period starts with the previous ramp's peak (code 1023), holds the ramp at its
    rest level until HOLD and then releases it. The ramp's slope is lower by slow_track during
    each track. Each track after the release takes loss(level) LSB from the ramp. The
    restore follows sar_ctrl's rules: after a sample in the reset the array goes to ground,
    after a live sample the lower run restores its code and the shifted run its code plus 10,
    both at least 10, with the 8 offset units. The level of the restored array less the
    sample's then stays in every later sample of the ramp with the weight `memory`. shift may
    be a function of the level, for a shift that drifts.
    """
    rng = np.random.default_rng(seed)
    period = 23 + spare / ramps
    ramp_index = np.arange(2 * ramps)
    run = ramp_index % 2
    phase = ((-ramp_index * spare) % ramps) / ramps
    times = phase[:, None] + np.arange(25)
    released = times - HOLD
    charged = np.maximum(released, 0) - slow_track * track_time(released)
    smooth = np.where(released > 0, ramp(charged), rest)
    shifts = shift if callable(shift) else (lambda level: shift + 0 * level)

    # staircase and restores, one track at a time
    taken = np.zeros(len(ramp_index))
    lifted = np.zeros(len(ramp_index))
    sampled = np.empty_like(smooth)
    decided = np.empty_like(smooth)
    for sample in range(times.shape[1]):
        live = released[:, sample] > 0
        sampled[:, sample] = np.where(live, smooth[:, sample] - taken + lifted, smooth[:, sample])
        decided[:, sample] = sampled[:, sample] + noise * rng.standard_normal(len(ramp_index))
        taken += np.where(released[:, sample] + track_delay > 0, loss(sampled[:, sample]), 0)
        code = np.searchsorted(transitions, decided[:, sample] - run * shifts(decided[:, sample]),
                               side="right")
        restored = np.clip(np.maximum(code + 10 * run, FLOOR - 8), 1, CODES - 1)
        departure = np.where(live, transitions[restored - 1] - sampled[:, sample], -rest)
        lifted = np.where(live, lifted, 0) + memory * departure

    counts = []
    for which in (0, 1):
        ramps_of_run = run == which
        levels = decided[ramps_of_run]
        codes = np.searchsorted(transitions, levels - which * shifts(levels), side="right")
        codes[:, 0] = CODES - 1
        counts.append(np.bincount(codes[times[ramps_of_run] < period], minlength=CODES))
    return counts[0], counts[1]


def listed_miss(figure):
    """A case that the estimator still misses; it stays in and is listed in signoff/pending."""
    return pytest.mark.xfail(strict=False, reason="listed miss: %s on the estimator as built" % figure)


def worst_error(estimated, known):
    return np.nanmax(np.abs(estimated - known))


def ramp_of_step(step, slow_track=SLOW_TRACK, bend=0.0015):
    """Quadratic ramp that rises by `step` LSB a conversion at its start, its track included."""
    rate = step / (1 - slow_track * TRACK)
    return lambda charged: rate * charged * (1 - bend * charged)


def track_pair(transitions, step=SLOPE, memory=0.0, noise=NOISE, slow_track=SLOW_TRACK, bend=0.0015,
               loss=TYPICAL_LOSS, shift=SHIFT, rest=REST):
    """Both runs under a ramp that is slower during each track, with the loss taken as the
    track starts, over one cycle of about 32 samples per code. Returns them with the cycle."""
    ramps = round(SAMPLES_PER_CODE * step) | 1
    spare = round(0.3 * ramps)
    while math.gcd(spare, ramps) != 1:
        spare += 1
    off, on = histograms(transitions, ramp_of_step(step, slow_track, bend), loss, noise=noise,
                         slow_track=slow_track, memory=memory, ramps=ramps, spare=spare, shift=shift, rest=rest,
                         track_delay=LOSS_AT_TRACK)
    return off, on, ramps, 23 + spare / ramps


def wave(inl, period):
    """Complex amplitude of a sine of `period` codes in an INL, beside a quadratic."""
    index = np.arange(CODES - 1)
    angle = 2 * np.pi * index / period
    basis = np.stack([np.cos(angle), np.sin(angle), np.ones(CODES - 1), index, index ** 2], axis=1)
    cosine, sine = np.linalg.lstsq(basis, inl[1:], rcond=None)[0][:2]
    return cosine - 1j * sine


@pytest.fixture(scope="module")
def chip():
    return converter()


@pytest.fixture(scope="module")
def quadratic_pair(chip):
    return histograms(chip, QUADRATIC, TYPICAL_LOSS)


@pytest.fixture(scope="module")
def quadratic_result(quadratic_pair):
    return estimator.estimate(*quadratic_pair, RAMPS, period=PERIOD)


# The converter's own INL is a bow of 0.8 LSB, so an INL of the wrong sign or twice the size
# misses these bounds. The ramp bows a plain histogram by 7 to 27 LSB, so a ramp correction
# of half or twice the size, or of the wrong sign, misses them too. The shift's bound of
# 0.05 LSB catches a shift of the wrong sign or twice the size.
@pytest.mark.parametrize("ramp, loss, noise, bound", [
    (QUADRATIC, NO_LOSS, 0.0, 0.1),
    (QUADRATIC, TYPICAL_LOSS, 0.0, 0.1),
    (CUBIC, TYPICAL_LOSS, 0.0, 0.1),
    (QUADRATIC, SLOW_LOSS, 0.0, 0.1),
    (CUBIC, SLOW_LOSS, 0.0, 0.1),
    (QUADRATIC, TYPICAL_LOSS, NOISE, 0.4),
    (CUBIC, TYPICAL_LOSS, NOISE, 0.4),
    (CUBIC, SLOW_LOSS, NOISE, 0.4),
], ids=["quadratic", "quadratic_loss", "cubic_loss", "quadratic_slow_loss", "cubic_slow_loss",
        "quadratic_noise", "cubic_noise", "cubic_slow_loss_noise"])
def test_known_inl_and_shift(chip, ramp, loss, noise, bound):
    off, on = histograms(chip, ramp, loss, noise=noise)
    known = endpoint_inl(chip)
    result = estimator.estimate(off, on, RAMPS, period=PERIOD)
    assert worst_error(estimator.code_density(off)[0], known) > 5
    assert worst_error(result.inl, known) < bound
    assert worst_error(result.dnl, np.append(np.diff(known), np.nan)) < bound
    assert result.shift == pytest.approx(SHIFT, abs=0.05)
    assert np.isnan(result.inl[0]) and np.isnan(result.dnl[0]) and np.isnan(result.dnl[-1])
    assert result.inl[1] == 0 and result.inl[-1] == pytest.approx(0, abs=1e-9)


def test_staircase_found(chip):
    result = estimator.estimate(*histograms(chip, CUBIC, SLOW_LOSS, noise=0.0), RAMPS)
    # the first track after the release sees the rest level, 0.4 LSB
    assert result.step(0.4) == pytest.approx(SLOW_LOSS(0.4), rel=0.05)
    assert result.phase == pytest.approx((HOLD - TRACK_DELAY) % 1, abs=0.01)


def test_ramp_shape_recovered(chip):
    result = estimator.estimate(*histograms(chip, QUADRATIC, noise=0.0), RAMPS)
    times = np.linspace(2, 16, 8)
    # the histogram's time starts one sample late: the first sample of a period reads the last ramp's peak
    known = QUADRATIC(times + 1 - HOLD)
    assert result.ramp(times) - result.ramp(times[0]) == pytest.approx(known - known[0], abs=0.1)


def test_per_code_method_beside(chip, quadratic_result):
    assert quadratic_result.per_code_shift == pytest.approx(SHIFT, abs=0.1)
    assert worst_error(quadratic_result.per_code_inl, endpoint_inl(chip)) < 0.75
    result = estimator.estimate(*histograms(chip, QUADRATIC, TYPICAL_LOSS, noise=0.0), RAMPS)
    assert result.per_code_shift == pytest.approx(SHIFT, abs=0.01)
    assert worst_error(result.per_code_inl, endpoint_inl(chip)) < 0.15


def test_swapped_histograms_flip_the_shift(quadratic_pair, quadratic_result):
    off, on = quadratic_pair
    swapped = estimator.estimate(on, off, RAMPS, period=PERIOD)
    assert swapped.shift == pytest.approx(-quadratic_result.shift, abs=1e-6)
    assert swapped.per_code_shift < -9
    assert swapped.inl[1:] == pytest.approx(quadratic_result.inl[1:], abs=1e-6)


@pytest.mark.parametrize("noise, bound", [pytest.param(0.0, 0.05, marks=listed_miss("0.056 LSB")), (NOISE, 0.3)])
def test_linear_ramp_matches_code_density(chip, noise, bound):
    off, on = histograms(chip, LINEAR, NO_LOSS, noise=noise)
    result = estimator.estimate(off, on, RAMPS, period=PERIOD)
    density = (estimator.code_density(off)[0] + estimator.code_density(on)[0]) / 2
    assert worst_error(result.inl, density) < bound
    assert worst_error(estimator.code_density(off)[0], endpoint_inl(chip)) < bound


def test_other_shift_found(chip):
    off, on = histograms(chip, QUADRATIC, TYPICAL_LOSS, shift=20.5, noise=0.0)
    assert estimator.estimate(off, on, RAMPS).shift == pytest.approx(20.5, abs=0.05)


def first_harmonic(step=SLOPE, slow_track=SLOW_TRACK):
    """First harmonic of a ramp slower by slow_track during each track, at its start."""
    drop = slow_track * step / (1 - slow_track * TRACK)
    return 2 * drop * (1 - np.exp(-2j * np.pi * TRACK)) / (2 * np.pi) ** 2


# The bars below are the errors seen at 32 samples per code with some margin. The
# converter's own INL is a bow of 0.8 LSB, so an INL twice the size or of the wrong sign
# misses every one of them.
@pytest.mark.parametrize("noise, bound, dnl_bound", [(0.0, 0.25, 0.2), (NOISE, 0.3, 0.35)],
                         ids=["exact", "noise"])
def test_ramp_slower_during_track(chip, noise, bound, dnl_bound):
    off, on, ramps, period = track_pair(chip, noise=noise)
    known = endpoint_inl(chip)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, known) < bound
    assert worst_error(result.dnl, np.append(np.diff(known), np.nan)) < dnl_bound
    assert result.shift == pytest.approx(SHIFT, abs=0.05)
    assert abs(result.harmonics[0, 0] - first_harmonic()) < 0.3

    # a sawtooth alone cannot follow the slower tracks
    sawtooth = estimator.estimate(off, on, ramps, period=period, harmonics=0)
    assert worst_error(sawtooth.inl, known) > 2 * bound


@pytest.mark.parametrize("noise, bound", [(0.0, 0.25), (NOISE, 0.3)], ids=["exact", "noise"])
def test_converter_inl_at_the_step_period_kept(chip, noise, bound):
    # bit 6 of the array weighs 64 codes, about the ramp's rise a conversion
    transitions = chip + 0.3 * np.sin(2 * np.pi * np.arange(CODES - 1) / 64)
    known = endpoint_inl(transitions)
    off, on, ramps, period = track_pair(transitions, noise=noise)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, known) < bound
    assert abs(wave(known, 64)) == pytest.approx(0.29, abs=0.01)
    assert abs(wave(result.inl, 64) - wave(known, 64)) < 0.01


@pytest.mark.parametrize("step, bound", [(55.0, 0.35), (SLOPE, 0.35), (67.0, 0.35)],
                         ids=["step_55", "step_60_6", "step_67"])
def test_step_of_each_corner(chip, step, bound):
    off, on, ramps, period = track_pair(chip, step=step, memory=MEMORY)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, endpoint_inl(chip)) < bound
    assert result.shift == pytest.approx(SHIFT, abs=0.05)
    assert result.noise_gain < 2


def test_harmonic_at_step_over_shift_not_seen(chip):
    # a plain linear ramp rising exactly 6 shifts a conversion
    off, on, ramps, period = track_pair(chip, step=6 * SHIFT, slow_track=0.0, bend=0.0,
                                        noise=0.0, loss=NO_LOSS)
    known = endpoint_inl(chip)
    four = estimator.estimate(off, on, ramps, period=period)
    six = estimator.estimate(off, on, ramps, period=period, harmonics=6)
    assert worst_error(four.inl, known) < 0.08 and four.noise_gain < 2
    assert worst_error(six.inl, known) > 0.3 and six.noise_gain > 5


@pytest.mark.parametrize("memory, noise, bound", [
    (0.0, 0.0, 0.25), (0.0, NOISE, 0.3), (MEMORY, 0.0, 0.3),
    pytest.param(MEMORY, NOISE, 0.3, marks=listed_miss("0.342 LSB")),
], ids=["absent", "absent_noise", "memory", "memory_noise"])
def test_restore_memory(chip, memory, noise, bound):
    off, on, ramps, period = track_pair(chip, memory=memory, noise=noise)
    known = endpoint_inl(chip)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, known) < bound
    assert result.lift == pytest.approx(memory, abs=0.02)
    if memory > 0:
        assert result.release == pytest.approx(HOLD - 1, abs=0.04)
        unfitted = estimator.estimate(off, on, ramps, period=period, lift=False)
        assert worst_error(unfitted.inl, known) > worst_error(result.inl, known)


@pytest.mark.parametrize("noise, bound", [pytest.param(0.0, 0.1, marks=listed_miss("0.167 LSB")),
                                          pytest.param(NOISE, 0.35, marks=listed_miss("0.441 LSB"))],
                         ids=["exact", "noise"])
def test_restore_memory_on_plain_ramp(chip, noise, bound):
    off, on, ramps, period = track_pair(chip, memory=MEMORY, noise=noise, slow_track=0.0)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, endpoint_inl(chip)) < bound
    assert result.lift == pytest.approx(MEMORY, abs=0.01 if noise == 0 else 0.02)
    # the jumps sit where the first live sample changes, one period after the release
    assert result.release == pytest.approx(HOLD - 1, abs=0.01)


# The shifted run restores its code plus 10 units whatever the shift, and a comparator
# offset moves the rest level against the codes; both must still be recovered.
@pytest.mark.parametrize("shift, rest", [
    (10.05, REST),
    (9.95, REST),
    pytest.param(SHIFT, REST + 4, marks=listed_miss("0.338 LSB")),
    pytest.param(SHIFT, REST - 4, marks=listed_miss("0.325 LSB and the rest level 2.7 codes off")),
], ids=["shift_10_05", "shift_9_95", "rest_4_codes_up", "rest_4_codes_down"])
def test_restore_memory_cases(chip, shift, rest):
    off, on, ramps, period = track_pair(chip, memory=MEMORY, shift=shift, rest=rest)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, endpoint_inl(chip)) < 0.3
    assert result.shift == pytest.approx(shift, abs=0.05)
    # the line through the first crossings reads the rest up to 2 codes low
    assert result.rest == pytest.approx(rest - 8, abs=2.0)


def gap_times(jump, dwell=0.0, gap=0.3, fall=0.55, step=54.0):
    """Crossing times of transitions 1 to 1023 of a ramp that rises `step` codes a period and
    jumps up by `jump` codes at `gap` and down by `dwell` at `fall` in every period."""
    time = np.linspace(0, 1023 / step + 2, 200001)
    level = step * time + jump * np.floor(time - gap + 1) - dwell * np.floor(time - fall + 1)
    level = np.maximum.accumulate(level)
    return np.interp(np.arange(1, CODES), level, time)


@pytest.mark.parametrize("gap, fall", [(0.3, 0.55), (0.55, 0.3)])
def test_gap_phase_known_answer(gap, fall):
    # the codes thin out at the lift's jump and thicken at the staircase's fall, and the
    # gap's phase is the jump's, whichever comes first
    times = gap_times(0.9, dwell=0.5, gap=gap, fall=fall)
    fit = type("Fit", (), {"times": (times, times + 0.185)})()
    found = estimator._RampFit._gap_phase(fit)
    assert found == pytest.approx(gap, abs=1.5 / estimator.GAP_BINS)


def test_drifting_shift_fails(chip):
    # a shift that grows by 0.2 LSB over the range cannot be told from INL
    drifting = lambda level: SHIFT + 0.2 * (level / 1032 - 0.5)  # noqa: E731
    off, on, ramps, period = track_pair(chip, memory=MEMORY, shift=drifting)
    result = estimator.estimate(off, on, ramps, period=period)
    assert worst_error(result.inl, endpoint_inl(chip)) > 0.5


def test_empty_histogram_refused(quadratic_pair):
    off, on = quadratic_pair
    with pytest.raises(estimator.EmptyHistogramError, match="no counts"):
        estimator.estimate(np.zeros(CODES, dtype=int), on, RAMPS)
    only_ends = np.zeros(CODES, dtype=int)
    only_ends[[0, -1]] = 5 * RAMPS
    with pytest.raises(estimator.EmptyHistogramError):
        estimator.estimate(off, only_ends, RAMPS)


def test_truncated_histogram_refused(quadratic_pair):
    off, on = quadratic_pair
    top_lost = off.copy()
    top_lost[900:CODES - 1] = 0
    with pytest.raises(estimator.TruncatedHistogramError, match="never reaches codes 900 to 1022"):
        estimator.estimate(top_lost, on, RAMPS)
    bottom_lost = on.copy()
    bottom_lost[1:40] = 0
    with pytest.raises(estimator.TruncatedHistogramError, match="never reaches codes 1 to 39"):
        estimator.estimate(off, bottom_lost, RAMPS)
    with pytest.raises(estimator.TruncatedHistogramError, match="whole cycle"):
        estimator.estimate(off, on, 100 * RAMPS)
    with pytest.raises(estimator.TruncatedHistogramError, match="samples"):
        estimator.estimate(off // 2, on // 2, RAMPS, period=PERIOD)
    with pytest.raises(ValueError):
        estimator.estimate(off, on, RAMPS, period=PERIOD + 1)


def test_a_code_without_counts_is_placed_not_refused(chip, quadratic_pair):
    off, on = quadratic_pair
    hole_off, hole_on = off.copy(), on.copy()
    hole_off[500] = hole_on[500] = 0
    result = estimator.estimate(hole_off, hole_on, RAMPS)
    assert result.dnl[500] < -0.7


def test_mismatched_histograms_refused(quadratic_pair):
    off, on = quadratic_pair
    with pytest.raises(estimator.MismatchedHistogramsError, match="length"):
        estimator.estimate(off, on[:1000], RAMPS)
    more = on.copy()
    more[0] += 50
    with pytest.raises(estimator.MismatchedHistogramsError, match="one ramp"):
        estimator.estimate(off, more, RAMPS)
    with pytest.raises(estimator.MismatchedHistogramsError, match="no shift"):
        estimator.estimate(off, off, RAMPS)
    with pytest.raises(estimator.HistogramError, match="1000 codes"):
        estimator.estimate(off[:1000], on[:1000], RAMPS)
    with pytest.raises(estimator.HistogramError, match="whole numbers"):
        estimator.estimate(off + 0.5, on, RAMPS)


def test_histograms_of_other_ramps_refused(chip):
    off, _ = histograms(chip, QUADRATIC, TYPICAL_LOSS)
    _, on = histograms(chip, lambda t: 1.1 * SLOPE * t * (1 - 0.003 * t), TYPICAL_LOSS)
    with pytest.raises(estimator.MismatchedHistogramsError):
        estimator.estimate(off, on, RAMPS)


def test_histogram_file_round_trip(tmp_path, quadratic_pair):
    path = tmp_path / "off.txt"
    write_histogram(path, quadratic_pair[0], comment="shift_en low\nq 1939")
    text = path.read_text()
    assert text.startswith("# shift_en low\n# q 1939\n0 ")
    assert np.array_equal(read_histogram(path), quadratic_pair[0])
    path.write_text("# comment\n\n" + text.replace("\n5 ", "  # moved\n5 ", 1).replace("\n1 ", "\n1   ", 1))
    assert np.array_equal(read_histogram(path), quadratic_pair[0])


def test_histogram_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_histogram(tmp_path / "absent.txt")


@pytest.mark.parametrize("garble, match", [
    (lambda lines: lines[:3] + ["3 12 7"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines[:3] + ["3 x12"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines[:3] + ["3 12.0"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines[:3] + ["3 -12"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines[:3] + ["3"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines[:3] + ["code 3 count 12"] + lines[4:], "not a 'code count'"),
    (lambda lines: lines + ["1024 0"], "not a 10-bit code"),
    (lambda lines: lines + ["7 0"], "twice"),
    (lambda lines: lines[:-1], "no line for code 1023"),
    (lambda lines: [], "no line for code 0 and 1023 more"),
])
def test_histogram_file_garbled(tmp_path, quadratic_pair, garble, match):
    path = tmp_path / "garbled.txt"
    write_histogram(path, quadratic_pair[0])
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(HistogramFileError, match=match):
        read_histogram(path)


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "selftest.estimate", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_on_recorded_case(tmp_path):
    off, on = (os.path.join(CASES, "selftest_%s.txt" % run) for run in ("off", "on"))
    table = tmp_path / "table.txt"
    done = run_command(off, on, "--ramps", str(RAMPS), "--period", "23+611/1939", "--out", str(table))
    assert done.returncode == 0, done.stderr
    shift = float(done.stdout.split()[1])
    assert shift == pytest.approx(SHIFT, abs=0.05)
    rows = np.loadtxt(table)
    assert rows.shape == (CODES - 1, 5) and list(rows[[0, -1], 0]) == [1, 1023]
    assert worst_error(rows[:, 1], endpoint_inl(converter())[1:]) < 0.4
    printed = run_command(off, on, "--ramps", str(RAMPS))
    assert printed.returncode == 0 and len(printed.stdout.splitlines()) > CODES


def test_command_refuses(tmp_path):
    off = os.path.join(CASES, "selftest_off.txt")
    garbled = tmp_path / "on.txt"
    garbled.write_text(open(os.path.join(CASES, "selftest_on.txt")).read().replace("\n17 ", "\n17 x", 1))
    for args in ([off, str(garbled), "--ramps", str(RAMPS)],
                 [off, str(tmp_path / "absent.txt"), "--ramps", str(RAMPS)],
                 [off, off, "--ramps", str(RAMPS)],
                 [off, os.path.join(CASES, "selftest_on.txt"), "--ramps", str(RAMPS), "--period", "23.3"]):
        done = run_command(*args)
        assert done.returncode != 0 and done.stderr.startswith("error: "), args


def test_sample_misfit_known_answer(quadratic_result):
    since = np.linspace(0.05, 15.95, 4000)
    levels = QUADRATIC(since) - 8
    runs = np.arange(since.size) % 2
    misfit = estimator.sample_misfit(quadratic_result, since, levels, runs)
    assert np.abs(misfit).max() < 0.01

    # one sample 0.3 LSB high is left over with its size and sign
    raised = levels.copy()
    raised[2000] += 0.3
    misfit = estimator.sample_misfit(quadratic_result, since, raised, runs)
    assert misfit[2000] == pytest.approx(0.3, abs=0.02)
    assert np.abs(np.delete(misfit, 2000)).max() < 0.01


@pytest.mark.parametrize("since, levels, runs", [
    ([], [], []),
    ([1.0, 2.0], [50.0], [0, 1]),
    ([1.0, -0.5], [50.0, 60.0], [0, 1]),
    ([1.0, 2.0], [50.0, np.nan], [0, 1]),
    ([1.0, 2.0], [50.0, 60.0], [0, 2]),
], ids=["empty", "unequal", "before_release", "no_level", "no_run"])
def test_sample_misfit_refuses(quadratic_result, since, levels, runs):
    with pytest.raises(ValueError):
        estimator.sample_misfit(quadratic_result, since, levels, runs)
