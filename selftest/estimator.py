"""Shift, INL and DNL of the converter from the two code histograms of the dual-ramp self-test.

The method is that of *BIST and Production Testing of ADCs Using Imprecise Stimulus*
(section 4), with the stimulus modelled as the on-chip ramp that the self-test samples.
Time is counted in conversion periods from the start of a ramp period, and levels are in
LSB of the converter (the mean code width between transitions 1 and 1023).
"""

import dataclasses

import numpy as np
from numpy.polynomial import Legendre, Polynomial, legendre

CODES = 1024
TRANSITIONS = np.arange(1, CODES)
WIDTHS = np.arange(1, CODES - 1)

ORDER = 6

# Four harmonics at most: the one near step/shift (about 6) cancels in the shift
# equations and leaves the fit singular. The staircase's tooth is kept beside them,
# because a fall of 0.65 LSB at the first track leaves 0.10 LSB of INL error to the
# harmonics alone and 0.03 LSB with the tooth.
HARMONICS = 4
STEP_ORDER = 1
PHASE_STEPS = 512
BAND_PASSES = 4
# a comparator offset of 3 mV moves the rest level about 4 codes, 0.07 of a period
RELEASE_SPAN = 0.15
RELEASE_STEPS = 61
RELEASE_FLOOR = 0.1
# the gap's phase: bins over the period, and codes in the local mean of a code's count
GAP_BINS = 64
GAP_SPAN = 41
SLOPE_DELTA = 1e-3
LIFT_FLOOR = 10
LIFT_GUARD = 0.01
JUMP_MIN_LSB = 0.1
# the ramp at rest (0 V) reads 8 offset units below code 0 of the unshifted run, the
# first guess of the release; the fit then takes the rest level from the release
REST_LEVEL = -8.0
# the shifted run restores its code plus this many units
DESIGNED_SHIFT = 10
SHIFT_STEPS = 8
SHIFT_TOLERANCE = 1e-6
MAX_RESIDUAL_LSB = 1.0
SHIFT_RANGE_LSB = (2.0, 100.0)


class HistogramError(ValueError):
    pass


class EmptyHistogramError(HistogramError):
    pass


class TruncatedHistogramError(HistogramError):
    pass


class MismatchedHistogramsError(HistogramError):
    pass


@dataclasses.dataclass(frozen=True)
class Estimate:
    """Result of `estimate`.

    shift is in LSB and positive when the second histogram is the shifted run. inl holds the
    INL of transition k (the start of code k) at index k, fitted through transitions 1 and
    1023, with NaN at 0. dnl holds the width of code k less one LSB at index k, with NaN at 0
    and 1023. The per_code fields are those of the per-code method.

    The sampled ramp is, with t in conversion periods and levels v in LSB,

        ramp(t) + sum over n of Re(c_n(v) exp(2j pi n (t - release)))
                + step(v) tooth(t - phase) + lift g(t)

    so that transition k lies at level k + inl[k]. c_n(v) is harmonics[0, n - 1] +
    harmonics[1, n - 1] v / 1023 in LSB, and release is the time at which the ramp leaves
    its rest level. Every track after the release takes a little charge from the ramp, and
    a sample one period later after the release has had one more track, the first one, near
    the ramp's start. The staircase therefore falls by the loss of that first track at each
    whole period after phase. g(t) is zero up to the second sample after the release and
    from there on the number of codes by which the first live sample lies below code 10 of
    the unshifted run, because the restore's floor holds the array there. lift is its
    weight in LSB per code, and 0 when the fit finds no jump of at least JUMP_MIN_LSB.
    residual is the rms misfit of the shift equations in LSB, and noise_gain the largest
    standard deviation of the INL for noise of unit rms on every shift equation.
    """

    shift: float
    inl: np.ndarray
    dnl: np.ndarray
    per_code_shift: float
    per_code_inl: np.ndarray
    per_code_dnl: np.ndarray
    ramp: Legendre
    harmonics: np.ndarray
    phase: float
    step: Polynomial
    lift: float
    release: float
    rest: float
    residual: float
    noise_gain: float
    ramps: int
    samples_per_code: float
    fit: "_RampFit" = dataclasses.field(repr=False, compare=False, default=None)


def estimate(hist_off, hist_on, ramps, period=None, order=ORDER, step_order=STEP_ORDER,
             harmonics=HARMONICS, staircase=True, lift=True):
    """Estimate the shift, INL and DNL from the histograms of both runs of the self-test.

    hist_off and hist_on hold the counts of codes 0 to 1023 with shift_en low and high,
    each over one whole cycle of `ramps` ramps. period is the ramp period in conversion
    periods (23 + p/q); when given, each total must be the number of conversions in
    `ramps` periods. order is the degree of the ramp's smooth part, harmonics the number of
    harmonics of its periodic part and step_order the degree of the staircase's step in
    the ramp's level. staircase and lift leave out the tooth or the floor's lift when
    false. The fit places every transition in units of the shift, and transitions 1 and
    1023 then fix the LSB. Input that cannot be estimated raises a HistogramError.
    """
    off, on = checked_pair(hist_off, hist_on, ramps, period)
    times_off = crossing_times(off, ramps)
    times_on = crossing_times(on, ramps)

    per_code_shift, per_code_inl, per_code_dnl = per_code(off, on)
    fit = _RampFit(times_off, times_on, per_code_shift, order, step_order, harmonics,
                   staircase, lift)

    levels = fit.transitions()
    width = (levels[-1] - levels[0]) / (CODES - 2)
    shift = 1 / width
    residual = fit.rms / width
    if residual > MAX_RESIDUAL_LSB:
        raise MismatchedHistogramsError(
            "the histograms do not fit one ramp shifted by a constant: %.2f LSB rms left over "
            "(at most %.2f)" % (residual, MAX_RESIDUAL_LSB))
    _check_shift(shift, "fitted")

    transitions = (levels - levels[0]) / width + 1
    inl = np.full(CODES, np.nan)
    inl[1:] = transitions - TRANSITIONS
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = np.diff(transitions) - 1

    ramp = fit.smooth.copy()
    ramp.coef = ramp.coef / width
    ramp.coef[0] += 1 - levels[0] / width
    step = Polynomial(fit.steps / width / (CODES - 1) ** np.arange(step_order + 1))
    turns = np.exp(2j * np.pi * np.arange(1, harmonics + 1) * fit.release)
    return Estimate(shift=shift, inl=inl, dnl=dnl, per_code_shift=per_code_shift,
                    per_code_inl=per_code_inl, per_code_dnl=per_code_dnl, ramp=ramp,
                    harmonics=fit.waves * turns / width,
                    phase=float(fit.phase) if staircase else np.nan, step=step,
                    lift=float(fit.lift_size / width), release=float(fit.release),
                    rest=float(fit.rest_level()),
                    residual=float(residual), noise_gain=fit.noise_gain(), ramps=ramps,
                    samples_per_code=(off[WIDTHS].mean() + on[WIDTHS].mean()) / 2, fit=fit)


def crossing_times(counts, ramps):
    """Time at which the sampled ramp crosses each transition 1 to 1023, in conversion periods.

    With the ramps released at evenly spread phases, the samples below transition k per ramp
    are the time from the start of the ramp period to the crossing.
    """
    return np.cumsum(counts)[:-1] / ramps


def per_code(off, on):
    """Shift, INL and DNL by the per-code slope average (equations 31 to 34 of the paper).

    The on run crosses transition k + 1 of the off run and transition k of its own run,
    alpha apart, and the ramp's slope over that gap is the mean of its slopes over code k in
    the two runs, so every width is alpha / (1 - gamma_k).
    """
    below_off = np.cumsum(off)
    below_on = np.cumsum(on)
    gap = below_off[WIDTHS] - (below_on[WIDTHS] - on[WIDTHS])
    # a code without counts in one run takes the other run's slope, and a code
    # without counts in both is missing (no width)
    with np.errstate(divide="ignore"):
        inverse = np.where(np.stack((off[WIDTHS], on[WIDTHS])) > 0,
                           1 / np.stack((off[WIDTHS], on[WIDTHS])), np.nan)
    seen = ~np.all(np.isnan(inverse), axis=0)
    gamma = np.zeros(len(WIDTHS))
    gamma[seen] = np.nanmean(inverse[:, seen], axis=0) * gap[seen]
    with np.errstate(divide="ignore"):
        share = np.where(seen, 1 / (1 - gamma), 0.0)
    signs = np.sign(share[seen])
    if not (np.all(signs > 0) or np.all(signs < 0)):
        raise MismatchedHistogramsError(
            "no shift between the histograms: the per-code slopes change sign at code %d"
            % WIDTHS[seen][np.argmax(signs != signs[0])])
    shift = (CODES - 2) / share.sum()
    _check_shift(shift, "per-code")

    widths = shift * share
    inl = np.full(CODES, np.nan)
    inl[1:] = np.concatenate(([0.0], np.cumsum(widths))) - (TRANSITIONS - 1)
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = widths - 1
    return shift, inl, dnl


def code_density(counts):
    """INL and DNL of the plain code-density histogram, for a ramp that is taken as linear."""
    widths = counts[WIDTHS] / counts[WIDTHS].mean()
    inl = np.full(CODES, np.nan)
    inl[1:] = np.concatenate(([0.0], np.cumsum(widths))) - (TRANSITIONS - 1)
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = widths - 1
    return inl, dnl


def checked_pair(hist_off, hist_on, ramps, period=None):
    """Both histograms as integer arrays, or a HistogramError that says what is wrong."""
    if int(ramps) != ramps or ramps < 1:
        raise HistogramError("the ramp count must be a positive whole number, not %r" % (ramps,))
    ramps = int(ramps)
    off = _counts(hist_off, "shift-off")
    on = _counts(hist_on, "shift-on")
    if len(off) != len(on):
        raise MismatchedHistogramsError(
            "the histograms differ in length: %d and %d codes" % (len(off), len(on)))
    for counts, name in ((off, "shift-off"), (on, "shift-on")):
        _check_histogram(counts, name, ramps, period)

    per_ramp = max(off.sum(), on.sum()) / ramps
    if abs(int(off.sum()) - int(on.sum())) > per_ramp:
        raise MismatchedHistogramsError(
            "the totals %d and %d differ by more than one ramp (%.1f samples)"
            % (off.sum(), on.sum(), per_ramp))
    return off, on


def _counts(histogram, name):
    counts = np.asarray(histogram)
    if counts.ndim != 1:
        raise HistogramError("the %s histogram is not a list of counts" % name)
    if counts.size and not np.issubdtype(counts.dtype, np.integer):
        if not np.issubdtype(counts.dtype, np.number) or np.any(counts != np.round(counts)):
            raise HistogramError("the %s histogram holds counts that are not whole numbers" % name)
    counts = counts.astype(np.int64)
    if np.any(counts < 0):
        raise HistogramError("the %s histogram holds a negative count at code %d"
                             % (name, np.argmax(counts < 0)))
    return counts


def _check_histogram(counts, name, ramps, period):
    if len(counts) != CODES:
        raise HistogramError("the %s histogram has %d codes, not %d" % (name, len(counts), CODES))
    inner = counts[WIDTHS]
    if counts.sum() == 0 or not inner.any():
        raise EmptyHistogramError("the %s histogram has no counts in codes 1 to 1022" % name)

    # A code with no count between codes that have counts is a missing code of the
    # converter or a gap that the stimulus jumps, and both runs place it; only codes
    # never reached at either end make a histogram truncated.
    reached = WIDTHS[inner > 0]
    for span in ((WIDTHS[0], reached[0] - 1), (reached[-1] + 1, WIDTHS[-1])):
        if span[1] >= span[0]:
            raise TruncatedHistogramError(
                "the %s histogram never reaches codes %d to %d" % (name, span[0], span[1]))

    # a whole cycle leaves every ramp's reset sample at code 0 and its peak at code 1023
    for code in (0, CODES - 1):
        if counts[code] < ramps:
            raise TruncatedHistogramError(
                "the %s histogram has %d counts at code %d, fewer than its %d ramps: "
                "not one whole cycle" % (name, counts[code], code, ramps))
    if period is not None:
        expected = ramps * period
        if abs(counts.sum() - expected) > 1:
            raise TruncatedHistogramError(
                "the %s histogram holds %d samples, but %d ramps of %.6g conversions hold %.1f"
                % (name, counts.sum(), ramps, period, expected))


def _check_shift(shift, method):
    low, high = SHIFT_RANGE_LSB
    if not np.isfinite(shift) or not low <= abs(shift) <= high:
        raise MismatchedHistogramsError(
            "no shift between the histograms: the %s estimate is %.3g LSB, outside %g to %g"
            % (method, shift, low, high))


def tooth(time, band=0.0):
    """Sawtooth of the per-track staircase, falling by one at every whole period of time.

    The histogram sees the sampled levels in order of size, so within `band` either side of a
    fall, where the same levels occur before and after it, the tooth is a straight line
    through its mid point.
    """
    offset = time - np.floor(time + 0.5)
    value = offset - np.where(offset < 0, -0.5, 0.5)
    band = np.broadcast_to(band, np.shape(offset))
    inside = np.abs(offset) < band
    slope = -(1 - 2 * band[inside]) / (2 * band[inside])
    value[inside] = offset[inside] * slope
    return value


class _RampFit:
    """Least-squares fit of h(S_on,k) - h(S_off,k) = 1 for all transitions, in units of the shift.

    h is a Legendre series in time, a Fourier series in time with the conversion period whose
    amplitudes change linearly with the level, the staircase's tooth scaled by a polynomial in
    the level, and the floor's lift of the later samples after a low first sample. The fit is
    linear once the staircase's phase, the release and the width of the ordered bands are
    known, so phase and release are searched on grids and the bands follow from the fit.
    """

    def __init__(self, times_off, times_on, shift_guess, order, step_order, harmonics,
                 staircase, lift):
        self.times = (times_off, times_on)
        self.order = order
        self.step_order = step_order
        self.harmonics = harmonics
        self.staircase = staircase
        self.lift = lift
        span = np.concatenate(self.times)
        self.window = (span.min(), span.max())
        self.shift_lsb = shift_guess
        self.bands = (np.zeros_like(times_off), np.zeros_like(times_on))
        self.lower = 0 if shift_guess > 0 else 1
        first = self.times[self.lower][:4]
        self.first_line = np.polyfit(first, TRANSITIONS[:4], 1)
        self.release = self._release_guess()
        self.phase = 0.0
        self._fixed = self._fixed_columns()

        # The staircase falls a fixed time after the release. The release is searched first,
        # from a start that the phase search cannot pull to the fall, and the phase over the
        # whole period in every pass, so that the tooth never stands in for the lift's jump.
        if self.lift:
            self.start = self._release_start()
            self.release = self.start
        elif staircase:
            self._search_phase()

        for _ in range(BAND_PASSES):
            if self.lift:
                self._search_release(self.start)
            if staircase:
                self._search_phase()
            self._adopt(*self._solve())

            # The floor can only lift the ramp. A lift fitted below JUMP_MIN_LSB at its
            # jump is taken out, because its masked crossings cost more than it explains.
            jump = self.lift_size * self.shift_lsb * (LIFT_FLOOR - self.rest_level())
            if self.lift and jump < JUMP_MIN_LSB:
                self.lift = False
                self._adopt(*self._solve())
            if staircase:
                self._update_bands()
            self._update_shift()
        self._adopt(*self._solve())

    def _levels(self):
        return TRANSITIONS, TRANSITIONS + self.shift_lsb

    def _base(self, times, levels):
        low, high = self.window
        scaled = (2 * times - low - high) / (high - low)
        smooth = legendre.legvander(scaled, self.order)[:, 1:]
        angle = 2 * np.pi * np.outer(times, np.arange(1, self.harmonics + 1))
        waves = np.hstack([np.cos(angle), np.sin(angle)])
        return np.hstack([smooth, waves, waves * (levels[:, None] / (CODES - 1))])

    def _fixed_columns(self):
        return [self._base(times, levels) for times, levels in zip(self.times, self._levels())]

    def _smooth_part(self, times, levels):
        """Smooth and periodic parts of the fitted level, without the tooth and the lift."""
        width = self.order + 4 * self.harmonics
        return self._base(times, levels) @ self.coefficients[:width]

    def _columns(self, run, phase, release, band):
        return self.shape_columns(run, self.times[run], self._levels()[run], phase, release, band,
                                  self._fixed[run])

    def shape_columns(self, run, times, levels, phase, release, band=0.0, fixed=None):
        """Every fitted shape of one run at the given times and levels, one column each."""
        parts = [self._base(times, levels) if fixed is None else fixed]
        if self.staircase:
            powers = (levels[:, None] / (CODES - 1)) ** np.arange(self.step_order + 1)
            parts.append(tooth(times - phase, band)[:, None] * powers)
        if self.lift:
            parts.append(self.memory(run, times, release)[:, None])
        return np.hstack(parts)

    def _rows(self, phase=None, release=None):
        phase = self.phase if phase is None else phase
        release = self.release if release is None else release
        rows = (self._columns(1, phase, release, self.bands[1])
                - self._columns(0, phase, release, self.bands[0]))
        return rows[np.all(self._seen(release), axis=0)]

    def _seen(self, release):
        """Crossings clear of the lift's jumps, one row of flags for each run.

        A transition that falls in the gap that a jump leaves has its crossing at the jump,
        whatever its level, so it is placed from the other run alone.
        """
        if not self.lift:
            return np.ones((2, len(TRANSITIONS)), dtype=bool)
        since = np.stack(self.times) - release
        return (since < 1 - LIFT_GUARD) | (np.abs(since - np.round(since)) >= LIFT_GUARD)

    def _solve(self, phase=None, release=None):
        rows = self._rows(phase, release)
        target = np.ones(len(rows))
        coefficients, _, rank, _ = np.linalg.lstsq(rows, target, rcond=None)
        if rank < rows.shape[1]:
            raise MismatchedHistogramsError("no shift between the histograms: the ramp fit is singular")
        left = rows @ coefficients - target
        return coefficients, float(left @ left) / len(rows)

    def _adopt(self, coefficients, sum_of_squares):
        self.coefficients = coefficients
        self.smooth = Legendre(np.concatenate(([0.0], coefficients[:self.order])), domain=self.window)
        waves = coefficients[self.order:self.order + 4 * self.harmonics].reshape(2, 2, self.harmonics)
        self.waves = waves[:, 0] - 1j * waves[:, 1]
        used = self.order + 4 * self.harmonics
        self.steps = np.zeros(self.step_order + 1)
        if self.staircase:
            self.steps = coefficients[used:used + self.step_order + 1]
            used += self.step_order + 1
        self.lift_size = coefficients[used] if self.lift else 0.0
        self.rms = np.sqrt(sum_of_squares)

    def step(self, levels):
        return np.polynomial.polynomial.polyval(levels / (CODES - 1), self.steps)

    def sampled(self, run):
        """The fitted sampled level at each crossing of one run, in units of the shift."""
        columns = self._columns(run, self.phase, self.release, self.bands[run])
        return columns @ self.coefficients

    def _shares(self):
        """Share of each run in placing each transition: both, or the one clear of a jump."""
        shares = self._seen(self.release).astype(float)
        shares[:, shares.sum(axis=0) == 0] = 1
        return shares / shares.sum(axis=0)

    def transitions(self):
        """Each transition placed from both runs, in units of the shift."""
        shares = self._shares()
        return shares[0] * self.sampled(0) + shares[1] * (self.sampled(1) - 1)

    def noise_gain(self):
        """Largest standard deviation of an endpoint INL for unit noise on every shift equation."""
        columns = [self._columns(run, self.phase, self.release, self.bands[run]) for run in (0, 1)]
        shares = self._shares()
        placing = shares[0][:, None] * columns[0] + shares[1][:, None] * columns[1]
        placing -= placing[0]
        placing -= np.outer(np.linspace(0, 1, len(placing)), placing[-1])
        fitted = np.linalg.pinv(self._rows())
        return float(np.sqrt(((placing @ fitted) ** 2).sum(axis=1)).max())

    def _release_guess(self):
        """Release time from the lower run's first transitions, taken back to the rest level."""
        slope, start = self.first_line
        return (REST_LEVEL - start) / slope

    def rest_level(self, release=None):
        """Level of the ramp at the release, on the line through the lower run's first transitions."""
        slope, start = self.first_line
        return start + slope * (self.release if release is None else release)

    def level_at(self, times):
        """Level of a sample taken at each time, in codes of the lower run, from its crossings.

        Before the first crossing the level follows the line through the first four.
        """
        first = self.times[self.lower]
        slope, start = self.first_line
        return np.where(times < first[0], start + slope * times,
                        np.interp(times, first, TRANSITIONS.astype(float)))

    def departure(self, run, times):
        """Units restored to vref less the sample, for a sample of one run taken at each time.

        The lower run restores its code and the upper run its code plus the designed shift,
        both at least the floor, so the upper run's excess shift and every code's
        quantisation residue are in it.
        """
        level = self.level_at(times)
        if run == self.lower:
            code = np.floor(level)
        else:
            code = np.floor(np.interp(times, self.times[run], TRANSITIONS.astype(float),
                                      left=0.0)) + DESIGNED_SHIFT
        return np.maximum(code, LIFT_FLOOR) - level

    def memory(self, run, times, release):
        """Departures of the earlier restores of each sample's ramp, summed.

        The restore after a sample in the ramp's reset grounds the array at the rest level and
        leaves nothing. Every later restore leaves its departure in all the ramp's later
        samples, with the weight `lift`. The first live sample's departure is taken exactly,
        and holds the floor's lift. Each later one enters with its mean over the release
        phase, the quantisation residue's half unit plus the upper run's excess shift, because
        a sample's crossing averages over residues that change within a code.
        """
        since = times - release
        first = times - np.floor(np.maximum(since, 0.0))
        later = np.maximum(np.floor(since) - 1, 0.0)
        mean = -0.5 - (self.excess() if run != self.lower else 0.0)
        return np.where(since >= 1, self.departure(run, first) + mean * later, 0.0)

    def excess(self):
        """Units by which the shift exceeds the units that the upper run restores."""
        return abs(self.shift_lsb) - DESIGNED_SHIFT

    def _search_phase(self):
        """Phase of the staircase's falls: the best of a grid over the whole period, then finer."""
        grid = np.arange(PHASE_STEPS) / PHASE_STEPS
        sums = [self._solve(phase=phase)[1] for phase in grid]
        self.phase = grid[int(np.argmin(sums))]
        fine = self.phase + np.linspace(-2, 2, 33) / PHASE_STEPS
        sums = [self._solve(phase=phase)[1] for phase in fine]
        self.phase = fine[int(np.argmin(sums))] % 1

    def _gap_phase(self):
        """Phase within the period at which both runs' codes are thinnest.

        The lift's jump at every whole period after the release leaves a gap of codes that the
        samples skip, while the staircase's falls hold the samples in the codes they leave, so
        the codes' counts against their neighbours' dip at the release and rise at the falls.
        """
        bins = np.zeros(GAP_BINS)
        seen = np.zeros(GAP_BINS)
        for times in self.times:
            counts = np.diff(times)
            local = np.convolve(counts, np.ones(GAP_SPAN) / GAP_SPAN, mode="same")
            middle = (times[1:] + times[:-1]) / 2
            inner = slice(GAP_SPAN, len(counts) - GAP_SPAN)
            where = (np.floor((middle[inner] % 1) * GAP_BINS).astype(int)) % GAP_BINS
            np.add.at(bins, where, counts[inner] / local[inner] - 1)
            np.add.at(seen, where, 1)
        profile = np.where(seen > 0, bins / np.maximum(seen, 1), 0.0)
        return (np.argmin(profile) + 0.5) / GAP_BINS

    def _release_start(self):
        """Where the release search starts: the guess from the first crossings, or the gap's
        phase nearest to it, whichever leaves the smaller misfit once the release and the
        staircase's phase have been searched from it.

        The staircase falls a fixed time after the release, and a search from a start near
        the fall can take the fall for the lift's jump and the jump for the fall.
        """
        guess = self._release_guess()
        gap = guess + ((self._gap_phase() - guess + 0.5) % 1 - 0.5)
        best = None
        for start in (guess, gap):
            self.release = start
            if self.staircase:
                self._search_phase()
            self._search_release(start)
            if self.staircase:
                self._search_phase()
            misfit = self._solve()[1]
            if best is None or misfit < best[0]:
                best = (misfit, start, self.phase)
        self.phase = best[2]
        return best[1]

    def _search_release(self, centre):
        """Release at the middle of the misfit's floor, within RELEASE_SPAN of centre.

        The release only places the lift's jumps, so the misfit stays flat while a jump moves
        between two crossings, and the masked gap's crossings lie in the middle of that floor.
        Every pass searches around the same start, because a search around the last pass's
        release can walk away from it while the fit settles.
        """
        for span in (RELEASE_SPAN, 2 * RELEASE_SPAN / (RELEASE_STEPS - 1)):
            grid = centre + np.linspace(-span, span, RELEASE_STEPS)
            sums = np.array([self._solve(release=release)[1] for release in grid])
            best = int(np.argmin(sums))
            floor = sums <= sums[best] + RELEASE_FLOOR * (sums.max() - sums[best])
            low = high = best
            while low > 0 and floor[low - 1]:
                low -= 1
            while high < len(grid) - 1 and floor[high + 1]:
                high += 1
            self.release = centre = (grid[low] + grid[high]) / 2

    def _update_bands(self):
        """Half width of each ordered band: the step over the slope of the ramp between falls."""
        # with the histograms swapped the shift, and so every level in its units, is negative
        sign = np.sign(self.shift_lsb)
        bands = []
        for times, levels in zip(self.times, self._levels()):
            step = sign * self.step(levels)
            slope = (self._smooth_part(times + SLOPE_DELTA, levels)
                     - self._smooth_part(times - SLOPE_DELTA, levels)) / (2 * SLOPE_DELTA)
            rise = sign * slope + step
            if np.any(rise <= 0):
                raise MismatchedHistogramsError("no shift between the histograms: the fitted ramp does not rise")
            bands.append(np.clip(step / rise, 0, 0.4))
        self.bands = tuple(bands)

    def _update_shift(self):
        """The shift at which the fit reads the same shift back, found by the secant method.

        The shifted run's drift and the harmonics' levels depend on the shift itself, and a
        plain repeat converges slowly where the lift is large.
        """
        def read_back(shift):
            self.shift_lsb = shift
            self._fixed = self._fixed_columns()
            self._adopt(*self._solve())
            levels = self.transitions()
            return (CODES - 2) / (levels[-1] - levels[0]) - shift

        before = self.shift_lsb
        miss_before = read_back(before)
        after = before + miss_before
        for _ in range(SHIFT_STEPS):
            miss = read_back(after)
            if abs(miss) < SHIFT_TOLERANCE or miss == miss_before:
                break
            before, after, miss_before = after, after - miss * (after - before) / (miss - miss_before), miss


def sample_misfit(result, since, levels, runs):
    """Sampled levels less the estimator's own shapes, fitted to the samples themselves.

    since is each sample's time after its ramp's release in conversion periods, levels its
    level in LSB on the scale of the first histogram's codes, and runs 0 or 1 for the
    histogram that it went to. The shapes are those of `result`, with its staircase phase,
    release and first crossings, and their sizes are fitted afresh by least squares in the
    time domain. The estimate's own misfit needs no histogram order, so the tooth has no band.
    """
    fit = result.fit
    since, levels, runs = (np.asarray(values) for values in (since, levels, runs))
    if not (since.shape == levels.shape == runs.shape) or since.ndim != 1 or since.size == 0:
        raise ValueError("sample times, levels and runs must be equal lists of samples")
    if not np.all(np.isfinite(since) & np.isfinite(levels)) or np.any(since < 0):
        raise ValueError("every sample needs a finite level and a time after its release")
    if not np.all((runs == 0) | (runs == 1)):
        raise ValueError("a sample's run is 0 or 1")
    columns = np.zeros((since.size, 0))
    for run in (0, 1):
        taken = runs == run
        shapes = fit.shape_columns(run, fit.release + since[taken], levels[taken], fit.phase,
                                   fit.release)
        if columns.shape[1] == 0:
            columns = np.zeros((since.size, shapes.shape[1]))
        columns[taken] = shapes
    columns = np.hstack([np.ones((since.size, 1)), columns])
    coefficients = np.linalg.lstsq(columns, levels, rcond=None)[0]
    return levels - columns @ coefficients
