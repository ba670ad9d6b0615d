"""Waveform extractors for PELAD's benches.

    read_wrdata     ngspice `wrdata` text -> time and vectors
    split_runs      cut a record where time starts again (runs appended with `appendwrite`)
    settle_time     0.1 % settling time of a step response
    thd_dbc         THD of a sine at f0 over whole periods, coherent FFT
    ringing_decays  does a small-step response's ringing die out, and how fast

numpy only: the benches' post scripts import it. Every function raises ExtractError when its
answer can't be trusted; none returns a stand-in value.
"""

import numpy as np


class ExtractError(ValueError):
    """The record can't give the figure asked for."""


MIN_SAMPLES = 10         # fewest samples a step or a window may hold


# ---------------------------------------------------------------------------------------------
# ngspice wrdata
# ---------------------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read ngspice `wrdata` output.

    Without `wr_singlescale` each vector comes with its own scale column:
        t v1 t v2 ... (2n columns, the time columns equal);
    with it one scale column leads:
        t v1 v2 ... (n+1 columns).
    `wr_vecnames` adds a header line; `appendwrite` appends runs whose time starts again (and
    repeats the header). The layout is detected: an even column count whose even columns all
    equal the first is the paired layout, anything else single-scale.

    Returns (t, v, names): t of shape (N,), v of shape (n, N), names the n vector names from the
    header, or None without one.
    """
    rows, header, header_lines = [], None, []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            tokens = line.split()
            if not tokens:
                continue
            if all(_is_number(x) for x in tokens):
                rows.append((lineno, [float(x) for x in tokens]))
                continue
            if any(_is_number(x) for x in tokens):
                raise ExtractError(f"{path}:{lineno}: unparsable line: {line.strip()!r}")
            if header is not None and tokens != header:
                raise ExtractError(f"{path}:{lineno}: header {tokens} differs from {header}")
            header = tokens
            header_lines.append((lineno, len(rows)))
    if not rows:
        raise ExtractError(f"{path}: no data")
    width = len(rows[0][1])
    for lineno, r in rows:
        if len(r) != width:
            raise ExtractError(f"{path}:{lineno}: {len(r)} columns where {width} were")
    data = np.array([r for _, r in rows]).T                  # (columns, N)
    if not np.all(np.isfinite(data)):
        bad = rows[int(np.argmax(~np.all(np.isfinite(data), axis=0)))][0]
        raise ExtractError(f"{path}:{bad}: a value is not finite")
    if width < 2:
        raise ExtractError(f"{path}: one column; wrdata writes a scale and a vector")
    if header is not None and len(header) != width:
        raise ExtractError(f"{path}: header has {len(header)} names for {width} columns")
    for lineno, at in header_lines:                          # a header heads the file or a run
        if 0 < at < data.shape[1] and data[0, at] > data[0, at - 1]:
            raise ExtractError(f"{path}:{lineno}: header in the middle of a run")

    paired = width % 2 == 0 and all(np.array_equal(data[k], data[0]) for k in range(0, width, 2))
    if paired:
        t, v = data[0], data[1::2]
        names = header[1::2] if header else None
    else:
        t, v = data[0], data[1:]
        names = header[1:] if header else None
    return t, v, names


def split_runs(t, v):
    """Cut a record where its time starts again, one piece for each appended run.

    Returns a list of (t_k, v_k)."""
    t, v = np.asarray(t, float), np.atleast_2d(np.asarray(v, float))
    cuts = np.flatnonzero(np.diff(t) <= 0) + 1
    edges = np.concatenate(([0], cuts, [t.size]))
    return [(t[a:b], v[:, a:b]) for a, b in zip(edges[:-1], edges[1:])]


def _check_record(t, v, what):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ExtractError(f"{what}: time and value must be 1-D and of one length")
    if t.size < MIN_SAMPLES:
        raise ExtractError(f"{what}: {t.size} samples, fewer than {MIN_SAMPLES}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ExtractError(f"{what}: a value is not finite")
    if np.any(np.diff(t) <= 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise ExtractError(f"{what}: time does not increase at sample {i + 1} (t = {t[i + 1]:g})")
    return t, v


# ---------------------------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------------------------

def _step_record(t, v, t_step, final, step, tail, what):
    """Error e = v - v_final after the edge, and the band's reference step height."""
    t, v = _check_record(t, v, what)
    if not t[0] <= t_step < t[-1]:
        raise ExtractError(f"{what}: edge at {t_step:g} s lies outside {t[0]:g}..{t[-1]:g} s")
    after = t >= t_step
    if np.count_nonzero(after) < MIN_SAMPLES:
        raise ExtractError(f"{what}: {np.count_nonzero(after)} samples after the edge")
    if not 0 < tail < 1:
        raise ExtractError(f"{what}: tail must be a fraction of the record, not {tail}")
    t_tail = t[-1] - tail * (t[-1] - t_step)        # the last part, where v_final is taken
    if final is None:
        in_tail = t >= t_tail
        if np.count_nonzero(in_tail) < 2:
            raise ExtractError(f"{what}: too few samples in the last {tail:.0%} for a final value")
        final = float(np.mean(v[in_tail]))
    v_initial = float(np.interp(t_step, t, v))
    if step is None:
        step = final - v_initial
    step = abs(float(step))
    if step == 0:
        raise ExtractError(f"{what}: step height is zero")
    return t[after], v[after] - final, step, t_tail


def settle_time(t, v, t_step, final=None, tol=1e-3, step=None, tail=0.1):
    """Settling time of a step response, from the input edge's 50 % point t_step.

        e(t)     = v(t) - v_final
        band     = tol * |step|                        (0.1 % of the step by default)
        t_settle = max{ t >= t_step : |e(t)| > band } - t_step

    The crossing of the band is interpolated linearly between the last sample outside and the
    first inside. v_final is the mean of the record's last `tail` (a fraction of the time after
    the edge) unless given; step is v_final - v(t_step) unless given (a bench passes the input's
    step). Raises when the response never leaves the band, or leaves it again in that last part
    (the record ends before it settles). Returns seconds.
    """
    ta, e, step, t_tail = _step_record(t, v, t_step, final, step, tail, "settle_time")
    band = tol * step
    out = np.flatnonzero(np.abs(e) > band)
    if out.size == 0:
        raise ExtractError(f"settle_time: the response never leaves the {band:g} V band")
    i = out[-1]
    if i == ta.size - 1:
        raise ExtractError("settle_time: the record ends outside the band: not settled")
    target = np.sign(e[i]) * band
    t_x = ta[i] + (target - e[i]) / (e[i + 1] - e[i]) * (ta[i + 1] - ta[i])
    if t_x >= t_tail:
        raise ExtractError(f"settle_time: still outside the band at {t_x:g} s, in the last "
                           f"{tail:.0%} of the record: it ends before it settles")
    return float(t_x - t_step)


# ---------------------------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------------------------

def resample_cubic(t, v, tu):
    """v at the instants tu, by 4-point Lagrange interpolation through the nearest samples.

    v(x) = sum_j v_j prod_{m != j} (x - t_m) / (t_j - t_m),  j, m over t_{i-1} .. t_{i+2}
    with t_i <= x < t_{i+1}; error ~ h^4 v''''/24, so a sine resampled from 50 samples a period
    keeps its spurs near -130 dBc, where linear interpolation would leave them near -80.
    """
    i = np.clip(np.searchsorted(t, tu, side="right") - 1, 1, t.size - 3)
    idx = i[:, None] + np.arange(-1, 3)                      # (len(tu), 4)
    tn, vn = t[idx], v[idx]
    out = np.zeros(len(tu))
    for j in range(4):
        w = np.ones(len(tu))
        for m in range(4):
            if m != j:
                w *= (tu - tn[:, m]) / (tn[:, j] - tn[:, m])
        out += w * vn[:, j]
    return out


def thd_dbc(t, v, f0, n_harm=9, skip=1.0, n_periods=None, points_per_period=None):
    """Total harmonic distortion of a sine at f0, in dBc.

        THD  = 10 log10( sum_{k=2..n_harm} |V_k|^2 / |V_1|^2 )
        HD_k = 20 log10( |V_k| / |V_1| )

    The last P whole periods of the record after `skip` periods of start-up (all that fit, or
    n_periods) are resampled onto a uniform grid of M points a period. Over whole periods the DFT
    is coherent: harmonic k falls on bin k*P exactly, with no leakage and no window.
    Raises when fewer whole periods fit than needed, when the record has too few samples a period
    to interpolate, or when the fundamental carries less than half the signal's AC power (no sine
    at f0: a dead output or a wrong f0).

    Returns (thd_dbc, hd) with hd = {k: HD_k} for k = 2..n_harm.
    """
    t, v = _check_record(t, v, "thd_dbc")
    if f0 <= 0 or n_harm < 2:
        raise ExtractError("thd_dbc: f0 must be positive and n_harm at least 2")
    T = 1.0 / f0
    t_start = t[0] + skip * T
    fit = int(np.floor((t[-1] - t_start) / T * (1 + 1e-9)))  # whole periods after start-up
    need = n_periods or 1
    if fit < need:
        raise ExtractError(f"thd_dbc: {fit} whole periods after {skip:g} of start-up, "
                           f"{need} needed")
    P = n_periods or fit
    M = points_per_period or max(256, 8 * n_harm)
    t0 = t[-1] - P * T                                       # window: the record's last P periods
    in_window = (t >= t0) & (t <= t[-1])
    if np.count_nonzero(in_window) < 16 * P:
        raise ExtractError(f"thd_dbc: {np.count_nonzero(in_window) / P:.1f} samples a period, "
                           "fewer than 16")
    N = P * M
    tu = t0 + np.arange(N) * (T / M)
    vu = resample_cubic(t, v, tu)

    X = np.fft.rfft(vu) / N
    A = 2 * np.abs(X)                                        # one-sided amplitude of each bin
    A1 = A[P]
    ac_power = np.sum(A[1:] ** 2) / 2
    if A1 == 0 or (A1 ** 2 / 2) < 0.5 * ac_power:
        raise ExtractError(f"thd_dbc: the fundamental holds {A1 ** 2 / 2 / ac_power:.0%} "
                           f"of the AC power: no sine at {f0:g} Hz")
    hd = {k: 20 * np.log10(A[k * P] / A1) for k in range(2, n_harm + 1)}
    thd = 10 * np.log10(sum(A[k * P] ** 2 for k in range(2, n_harm + 1)) / A1 ** 2)
    return float(thd), {k: float(x) for k, x in hd.items()}


# ---------------------------------------------------------------------------------------------
# Ringing
# ---------------------------------------------------------------------------------------------

def ringing_decays(t, v, t_step, final=None, band=1e-3, step=None, tail=0.1):
    """Whether a closed-loop small-step response's ringing dies out, and its decay ratio.

        e   = v - v_final
        p_k = max |e| over the k-th half-cycle of e after t_step (between its sign changes),
              p_0 the step itself; only peaks above band * |step| count
        r   = (p_n / p_1)^(1 / (n - 1))      the mean ratio of successive peaks from the
                                             first overshoot on; p_1 / p_0 with one overshoot;
                                             0 when nothing overshoots the band
        decays = r < 1  and  |e| <= band * |step| over the record's last `tail`

    A second-order response has r = exp(-pi zeta / sqrt(1 - zeta^2)); a buffer that rings on
    has r near 1 and fails the tail. Returns (decays, r).
    """
    ta, e, step, t_tail = _step_record(t, v, t_step, final, step, tail, "ringing_decays")
    floor = band * step
    s = np.sign(e)
    last = np.maximum.accumulate(np.where(s != 0, np.arange(s.size), 0))
    s = s[last]                                              # a zero keeps the sign before it
    starts = np.concatenate(([0], np.flatnonzero(np.diff(s) != 0) + 1))
    peaks = np.maximum.reduceat(np.abs(e), starts)
    p = peaks[peaks > floor]
    if p.size < 2:
        r = 0.0
    elif p.size == 2:
        r = float(p[1] / p[0])
    else:
        r = float((p[-1] / p[1]) ** (1.0 / (p.size - 2)))
    quiet = bool(np.all(np.abs(e[ta >= t_tail]) <= floor))
    return bool(r < 1 and quiet), r
