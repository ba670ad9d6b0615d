"""Waveform extractors for the benches."""

from collections import namedtuple

import numpy as np


class ExtractError(ValueError):
    """The record can't give the figure asked for."""


MIN_SAMPLES = 10         # per step, window or sweep

Wrdata = namedtuple("Wrdata", "scale_name scale vectors")   # vectors: {name: array}, in order
RawPlot = namedtuple("RawPlot", "title plotname scale_name scale vectors")  # vectors: [(name, array)]


# ngspice files

def _number(token, where):
    try:
        return float(token)
    except ValueError:
        raise ExtractError(f"{where}: not a number: {token!r}") from None


# wrdata writes a complex vector as two columns under one name, and without wr_singlescale it
# repeats the scale before each vector. Without the header a complex vector looks like two real ones.
def _columns_to_vectors(header, data, where):
    """Name the columns of one wrdata run."""
    scale_name = header[0]
    paired = scale_name in header[1:]
    vectors, k = {}, 1
    scale = data[0]
    while k < len(header):
        name = header[k]
        if name == scale_name:
            if not paired or not np.array_equal(data[k], scale):
                raise ExtractError(f"{where}: column {k + 1}, a scale, differs from the first")
            k += 1
            continue
        if k + 1 < len(header) and header[k + 1] == name:          # complex
            col = data[k] + 1j * data[k + 1]
            k += 2
        else:
            col = data[k]
            k += 1
        if name in vectors:
            raise ExtractError(f"{where}: vector {name} written twice")
        vectors[name] = col
    if not vectors:
        raise ExtractError(f"{where}: a scale and no vector")
    return scale_name, scale, vectors


def read_wrdata_runs(path):
    """Every run of a wrdata file written with wr_vecnames, one per header line."""
    try:
        f = open(path)
    except OSError as e:
        raise ExtractError(f"{path}: {e.strerror}") from None
    runs, header, rows = [], None, []

    def close_run():
        if header is None:
            return
        if len(rows) < 2:
            raise ExtractError(f"{path}: a run with {len(rows)} rows")
        data = np.array(rows).T
        runs.append(_columns_to_vectors(header, data, path))

    with f:
        for lineno, line in enumerate(f, 1):
            tokens = line.split()
            if not tokens:
                continue
            where = f"{path}:{lineno}"
            try:
                values = [float(x) for x in tokens]
            except ValueError:
                values = None
            if values is None:
                if any(_is_float(x) for x in tokens) or header is not None and not rows:
                    raise ExtractError(f"{where}: unparsable line: {line.strip()!r}")
                close_run()
                header, rows = tokens, []
                continue
            if header is None:
                raise ExtractError(f"{where}: data before a header; the deck needs "
                                   "`set wr_vecnames`")
            if len(values) != len(header):
                raise ExtractError(f"{where}: {len(values)} columns under a header of "
                                   f"{len(header)}")
            if not all(np.isfinite(values)):
                raise ExtractError(f"{where}: a value is not finite: {line.strip()!r}")
            if rows and values[0] <= rows[-1][0]:
                raise ExtractError(f"{where}: the scale does not increase")
            rows.append(values)
    close_run()
    if not runs:
        raise ExtractError(f"{path}: no data")
    return [Wrdata(*r) for r in runs]


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """The one run of a wrdata file, with the vectors in names required."""
    runs = read_wrdata_runs(path)
    if len(runs) != 1:
        raise ExtractError(f"{path}: {len(runs)} runs where one was expected")
    rec = runs[0]
    missing = [n for n in (names or ()) if n not in rec.vectors]
    if missing:
        raise ExtractError(f"{path}: no vector {', '.join(missing)} (has "
                           f"{', '.join(rec.vectors)})")
    return rec


def two_vectors(path, kind, what):
    """The scale and the two vectors of a wrdata file, both complex (kind 'c') or both real."""
    rec = read_wrdata(path)
    vecs = list(rec.vectors.values())
    if len(vecs) != 2 or any((v.dtype.kind == "c") != (kind == "c") for v in vecs):
        raise ExtractError(f"{path}: two {'complex' if kind == 'c' else 'real'} vectors "
                           f"({what}) expected, found {', '.join(rec.vectors)}")
    return rec.scale, vecs[0], vecs[1]


def read_ascii_raw(path):
    """The plots of an ascii rawfile, names kept whole because OSDI noise names hold spaces."""
    try:
        with open(path, errors="strict") as f:
            lines = f.read().splitlines()
    except UnicodeDecodeError:
        raise ExtractError(f"{path}: not an ascii rawfile (binary? set filetype=ascii)") from None
    except OSError as e:
        raise ExtractError(f"{path}: {e.strerror}") from None
    plots, i, n = [], 0, len(lines)
    while i < n:
        if not lines[i].strip():
            i += 1
            continue
        head = {}
        while i < n and not lines[i].startswith("Variables:"):
            key, sep, val = lines[i].partition(":")
            if not sep:
                raise ExtractError(f"{path}:{i + 1}: unparsable header line {lines[i]!r}")
            head[key.strip()] = val.strip()
            i += 1
        try:
            nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
        except (KeyError, ValueError):
            raise ExtractError(f"{path}:{i}: header without variable and point counts") from None
        if i >= n:
            raise ExtractError(f"{path}: no Variables section")
        i += 1
        names = []
        for k in range(nvar):
            parts = lines[i + k].strip("\n").split("\t") if i + k < n else []
            parts = [p for p in parts if p != ""]
            if len(parts) < 3 or parts[0].strip() != str(k):
                raise ExtractError(f"{path}:{i + k + 1}: variable {k} expected")
            names.append(parts[1])
        i += nvar
        if i >= n or lines[i].strip() != "Values:":
            raise ExtractError(f"{path}:{i + 1}: 'Values:' expected")
        i += 1
        tokens = []
        need = npts * (nvar + 1)                     # index, then values
        while len(tokens) < need and i < n:
            tokens.extend(lines[i].split())
            i += 1
        if len(tokens) < need:
            raise ExtractError(f"{path}: {len(tokens)} value tokens, {need} expected")
        table = np.array(tokens[:need], dtype=object).reshape(npts, nvar + 1)
        if any(table[p, 0] != str(p) for p in range(npts)):
            raise ExtractError(f"{path}: point indices out of order")
        cols = []
        for k in range(nvar):
            col = table[:, k + 1]
            if any("," in x for x in col):
                pairs = [x.split(",") for x in col]
                if any(len(p) != 2 for p in pairs):
                    raise ExtractError(f"{path}: {names[k]}: unparsable complex value")
                arr = np.array([_number(a, path) + 1j * _number(b, path) for a, b in pairs])
            else:
                arr = np.array([_number(x, path) for x in col])
            if not np.all(np.isfinite(arr)):
                raise ExtractError(f"{path}: {names[k]}: a value is not finite")
            cols.append(arr)
        scale = cols[0].real
        plots.append(RawPlot(head.get("Title", ""), head.get("Plotname", ""), names[0], scale,
                             list(zip(names[1:], cols[1:]))))
    if not plots:
        raise ExtractError(f"{path}: no plot")
    return plots


def level_tag(v):
    """A level for a name (0.65 to '0p65', -0.5 to 'm0p5'), rounded to 1 mV."""
    s = f"{abs(v):.3f}".rstrip("0").rstrip(".")
    return ("m" if v < 0 and s != "0" else "") + s.replace(".", "p")


def tag_level(tag):
    """The inverse of level_tag, which also takes a plain decimal."""
    t = tag.strip()
    sign = -1.0 if t.startswith("m") else 1.0
    try:
        return sign * float(t.lstrip("m").replace("p", "."))
    except ValueError:
        raise ExtractError(f"not a level: {tag!r}") from None


# records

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


def _mean_over(t, v, t0, t1):
    """Time average of a piecewise-linear v over [t0, t1]."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


Edge = namedtuple("Edge", "t_start t_end v_from v_to")


def find_edges(t, vsrc, rel_tol=1e-7, min_step=1e-3):
    """The edges of a piecewise-linear source, read from the ideal source's own node."""
    t, vsrc = _check_record(t, vsrc, "find_edges")
    span = float(np.max(vsrc) - np.min(vsrc))
    if span == 0:
        raise ExtractError("find_edges: the source never moves")
    dv = np.diff(vsrc)
    moving = np.abs(dv) > rel_tol * span
    idx = np.flatnonzero(moving)
    starts = [idx[0]] + [b for a, b in zip(idx[:-1], idx[1:]) if b != a + 1]
    ends = [a for a, b in zip(idx[:-1], idx[1:]) if b != a + 1] + [idx[-1]]
    runs = [[a, b] for a, b in zip(starts, ends)]               # interval indices a..b

    # A ramp sampled with a tiny step breaks into runs, so runs closer than the longest are merged.
    longest = max(t[b + 1] - t[a] for a, b in runs)
    merged = [runs[0]]
    for a, b in runs[1:]:
        if t[a] - t[merged[-1][1] + 1] < longest:
            merged[-1][1] = b
        else:
            merged.append([a, b])

    # reject wiggles and reversals
    edges = []
    for a, b in merged:
        seg = dv[a:b + 1]
        step = vsrc[b + 1] - vsrc[a]
        if abs(step) < min_step * span:
            raise ExtractError(f"find_edges: a {step:g} V wiggle at {t[a]:g} s, not a step")
        if np.any(np.sign(seg[np.abs(seg) > rel_tol * span]) != np.sign(step)):
            raise ExtractError(f"find_edges: the edge at {t[a]:g} s changes direction")
        edges.append(Edge(float(t[a]), float(t[b + 1]), float(vsrc[a]), float(vsrc[b + 1])))
    return edges


# settling

def settle_edge(t, v, t_edge, t_end, step, tol=1e-3, tail=0.1):
    """Settling time, overshoot and final value of one edge over [t_edge, t_end].

    A drift much slower than the segment looks like a settled offset, so the holds must be several
    settling times long.
    """
    t, v = _check_record(t, v, "settle_edge")
    if not t[0] <= t_edge < t_end <= t[-1]:
        raise ExtractError(f"settle_edge: segment {t_edge:g}..{t_end:g} s outside the record")
    step = float(step)
    if step == 0:
        raise ExtractError("settle_edge: step height is zero")
    inside = (t >= t_edge) & (t <= t_end)
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise ExtractError(f"settle_edge: {np.count_nonzero(inside)} samples after the edge "
                           f"at {t_edge:g} s")

    # final value and band
    t_tail = t_end - tail * (t_end - t_edge)
    final = _mean_over(t, v, t_tail, t_end)
    band = tol * abs(step)
    ta, e = t[inside], v[inside] - final
    in_tail = ta >= t_tail
    worst_tail = float(np.max(np.abs(e[in_tail])))
    if worst_tail > band:
        raise ExtractError(f"settle_edge: edge at {t_edge * 1e9:g} ns: |e| reaches "
                           f"{worst_tail:.3g} V > {band:.3g} V within the segment's last "
                           f"{tail:.0%}: not settled before the next edge or the record's end")

    # last exit from the band
    out = np.flatnonzero(np.abs(e) > band)
    if out.size == 0:
        raise ExtractError(f"settle_edge: edge at {t_edge:g} s: the response never leaves "
                           f"the {band:g} V band")
    i = out[-1]
    target = np.sign(e[i]) * band
    t_x = ta[i] + (target - e[i]) / (e[i + 1] - e[i]) * (ta[i + 1] - ta[i])
    overshoot = max(0.0, float(np.max(np.sign(step) * e))) / abs(step)
    return float(t_x - t_edge), overshoot, final


# ringing of a small step

def _reversals(v, h):
    """Direction reversals of v, with a hysteresis of h."""
    n, direction, lo, hi = 0, 0, v[0], v[0]
    for x in v[1:]:
        if direction == 0:                         # no move of h yet
            lo, hi = min(lo, x), max(hi, x)
            if x - lo > h:
                direction, hi = 1, x
            elif hi - x > h:
                direction, lo = -1, x
        elif direction == 1:
            if x > hi:
                hi = x
            elif hi - x > h:
                direction, lo, n = -1, x, n + 1
        else:
            if x < lo:
                lo = x
            elif x - lo > h:
                direction, hi, n = 1, x, n + 1
    return n


def ringing(t, v, t_edge, step, band=1e-3, windows=3, growth=1.5, floor=0.25):
    """Whether a small-step response still rings over the record's last third.

    Returns the flag and the envelope of each window. A tail that stays outside the band without
    reversing is a slow creep that the record is too short to judge, so it raises.
    """
    t, v = _check_record(t, v, "ringing")
    if not t[0] <= t_edge < t[-1]:
        raise ExtractError(f"ringing: edge at {t_edge:g} s outside the record")
    h = band * abs(float(step))
    if h == 0:
        raise ExtractError("ringing: step height is zero")

    # envelope of each window
    t0 = t[-1] - (t[-1] - t_edge) / 3
    bounds = np.linspace(t0, t[-1], windows + 1)
    env = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        w = (t >= a) & (t <= b)
        if np.count_nonzero(w) < MIN_SAMPLES:
            raise ExtractError(f"ringing: {np.count_nonzero(w)} samples in a window of the "
                               "record's last third")
        env.append(float(np.ptp(v[w]) / 2))

    # judge decay, growth or creep
    grows = env[-1] > growth * env[0] and env[-1] > floor * h
    n = _reversals(v[t >= t0], min(h, env[-1]))
    if env[-1] <= h and not grows:
        return False, env
    if n >= 2:
        return True, env
    raise ExtractError(f"ringing: the tail moves {env[-1]:.3g} V (> {h:.3g} V) without "
                       "oscillating: the record ends before the step settles")


# loop gain

def _cross(x, y, level):
    """Crossings of level as (x, left index), linear between samples."""
    s = y - level
    out = []
    for i in np.flatnonzero((s[:-1] >= 0) != (s[1:] >= 0)):
        out.append((x[i] + (0 - s[i]) / (s[i + 1] - s[i]) * (x[i + 1] - x[i]), i))
    return out


def loop_margins(f, T, flat_db=0.1, max_jump_db=20.0, jump_floor_db=-40.0):
    """A0, UGB, worst phase margin and gain margin of a loop gain T(f), positive at DC.

    A jump of more than max_jump_db between points raises, because the broken-loop .ac gave such
    jumps with ngspice's default pivot tolerance. A jump whose two points both lie below
    jump_floor_db is let through: a zero close to the jw axis gives the buffer a notch there
    (-69 dB at 172 MHz at slow, 1.9 V) that no sweep resolves, and it is far from any 0 dB crossing.
    """
    f, T = np.asarray(f, float), np.asarray(T, complex)
    if f.ndim != 1 or f.shape != T.shape or f.size < MIN_SAMPLES:
        raise ExtractError(f"loop_margins: {f.size} points, fewer than {MIN_SAMPLES}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ExtractError("loop_margins: frequency must be positive and increase")
    if not np.all(np.isfinite(T)) or np.any(T == 0):
        raise ExtractError("loop_margins: T is zero or not finite somewhere")

    # check the magnitude
    mag = 20 * np.log10(np.abs(T))
    if mag[0] <= 0:
        raise ExtractError(f"loop_margins: |T| = {mag[0]:.2f} dB at {f[0]:g} Hz, no loop gain")
    if mag[0] - mag[1] > flat_db:
        raise ExtractError(f"loop_margins: |T| falls {mag[0] - mag[1]:.2f} dB between the "
                           f"first two points ({f[0]:g}, {f[1]:g} Hz): the sweep starts above "
                           "the dominant pole and A0 can't be read")
    jump = np.abs(np.diff(mag))
    jump[np.maximum(mag[:-1], mag[1:]) < jump_floor_db] = 0.0
    if jump.max() > max_jump_db:
        i = int(np.argmax(jump))
        raise ExtractError(f"loop_margins: |T| jumps {jump[i]:.1f} dB between {f[i]:g} and "
                           f"{f[i + 1]:g} Hz: too coarse a sweep, or a solver in trouble")

    # unwrap the phase from DC
    ph = np.degrees(np.unwrap(np.angle(T)))
    ph -= 360 * np.round(ph[0] / 360)
    if abs(ph[0]) >= 90:
        raise ExtractError(f"loop_margins: phase {ph[0]:.1f} deg at {f[0]:g} Hz: positive "
                           "feedback at DC (sign of T?)")

    # find 0 dB and -180 degree crossings
    lf = np.log10(f)
    cross = _cross(lf, mag, 0.0)
    if not cross:
        raise ExtractError(f"loop_margins: |T| never crosses 0 dB below {f[-1]:g} Hz")
    fc = [10 ** x for x, _ in cross]
    pms = [180 + float(np.interp(x, lf, ph)) for x, _ in cross]
    f180, gms = [], []
    kmax = int(np.ceil((-ph.min() - 180) / 360)) if ph.min() <= -180 else -1
    for k in range(kmax + 1):
        for x, _ in _cross(lf, ph, -180 - 360 * k):
            f180.append(10 ** x)
            gms.append(-float(np.interp(x, lf, mag)))
    return {"a0_db": float(mag[0]), "ugb_hz": float(min(fc)), "pm_deg": float(min(pms)),
            "gm_db": float(min(gms)) if gms else None, "crossings_hz": fc, "pms_deg": pms,
            "f180_hz": f180}


# harmonic distortion

def resample_cubic(t, v, tu):
    """v at the instants tu by 4-point Lagrange interpolation.

    Linear interpolation would leave spurs near -80 dBc on a sine of 50 samples a period, which
    this keeps far below -100 dBc.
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
    """THD in dBc and each HD_k of a sine at f0, by one DFT over whole periods."""
    t, v = _check_record(t, v, "thd_dbc")
    if f0 <= 0 or n_harm < 2:
        raise ExtractError("thd_dbc: f0 must be positive and n_harm at least 2")
    T = 1.0 / f0
    t_start = t[0] + skip * T

    # count whole periods after start-up
    fit = int(np.floor((t[-1] - t_start) / T * (1 + 1e-9)))
    need = n_periods or 1
    if fit < need:
        raise ExtractError(f"thd_dbc: {fit} whole periods after {skip:g} of start-up, "
                           f"{need} needed")
    P = n_periods or fit
    M = points_per_period or max(256, 8 * n_harm)
    t0 = t[-1] - P * T                                       # last P periods
    in_window = (t >= t0) & (t <= t[-1])
    if np.count_nonzero(in_window) < 16 * P:
        raise ExtractError(f"thd_dbc: {np.count_nonzero(in_window) / P:.1f} samples a period, "
                           "fewer than 16")

    # resample onto a uniform grid
    N = P * M
    tu = t0 + np.arange(N) * (T / M)
    vu = resample_cubic(t, v, tu)


    # Harmonic k falls on bin k P, so no window is needed.
    X = np.fft.rfft(vu) / N
    A = 2 * np.abs(X)                                        # one-sided amplitude
    A1 = A[P]
    ac_power = np.sum(A[1:] ** 2) / 2
    if A1 == 0 or (A1 ** 2 / 2) < 0.5 * ac_power:
        raise ExtractError(f"thd_dbc: the fundamental holds {A1 ** 2 / 2 / ac_power:.0%} "
                           f"of the AC power: no sine at {f0:g} Hz")
    hd = {k: 20 * np.log10(A[k * P] / A1) for k in range(2, n_harm + 1)}
    thd = 10 * np.log10(sum(A[k * P] ** 2 for k in range(2, n_harm + 1)) / A1 ** 2)
    return float(thd), {k: float(x) for k, x in hd.items()}


# post scripts

def run_post(name, body):
    """Print a post script's figures, or its error and exit 1.

    Figures are printed only when all were made, so that a failing script prints none.
    """
    import sys
    try:
        figures = body()
    except ExtractError as e:
        msg = f"{name}: error: {e}"
        print(msg)
        print(msg, file=sys.stderr)
        sys.exit(1)
    bad = [item[0] for item in figures if not isinstance(item, str) and not np.isfinite(item[1])]
    if bad:
        msg = f"{name}: error: {', '.join(bad)} not finite"
        print(msg)
        print(msg, file=sys.stderr)
        sys.exit(1)
    for item in figures:
        if isinstance(item, str):
            print(f"# {item}")                                  # note
        else:
            print(f"{item[0]} = {item[1]:.6g}")


def run_dir(arg):
    """The run's folder from the argument or $SIGNOFF_DIR."""
    import os
    d = arg or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise ExtractError("no run folder: give it as an argument or set SIGNOFF_DIR")
    if not os.path.isdir(d):
        raise ExtractError(f"run folder {d} does not exist")
    return d
