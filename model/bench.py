"""PELAD model bench"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import control
import numpy as np

from model import fit, largesignal, netlist, ngspice, transient
from model import smallsignal as ss
from model.extract import ExtractError, loop_margins, read_ascii_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post_ac  # noqa: E402
import post_settle  # noqa: E402
import run_deck  # noqa: E402

LEVEL = 1.65
CL = 10e-12
LOADS = (("2p", 2e-12), ("10p", 10e-12), ("20p", 20e-12))
SETTLE_DECK = ROOT / "benches" / "model_settle.sp"
AC_DECK = ROOT / "benches" / "model_ac.sp"
DT = 0.05e-9            # the model's record, finer than the transistors' 0.1 ns print step

# THD+N records at 5 MS/s, 2 Vpp about 1.65 V
FS = 5e6
AMPLITUDE = 1.0
SHORT_RECORD = 256
LONG_RECORD = 4096


class BenchError(RuntimeError):
    """A step of the bench failed."""


# ---------------------------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------------------------

def deck_pwl(path):
    """The (times, volts) of the deck's VSRC pwl, the one source of the edges."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"(?im)^VSRC\s+\S+\s+\S+\s+pwl\(([^)]*)\)", joined)
    if not m:
        raise BenchError(f"{path}: no VSRC pwl(...) line")
    words = m.group(1).split()
    if len(words) < 4 or len(words) % 2:
        raise BenchError(f"{path}: the pwl has an odd number of values")
    try:
        values = [fit.spice_number(w) for w in words]
    except fit.FitError as err:
        raise BenchError(f"{path}: {err}") from None
    return values[0::2], values[1::2]


def write_record(path, t, src, out):
    """A record in the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    lines = ["time v(src) v(out)"]
    lines += [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, src, out)]
    Path(path).write_text("\n".join(lines) + "\n")


def edge_times(figures):
    """{'r' or 'f': settling time in ns} from post_settle's figures, one edge each way."""
    found = {}
    for name, value in figures:
        m = re.fullmatch(r"t_settle_([rf])_\w+_ns", name)
        if m:
            if m.group(1) in found:
                raise BenchError(f"two {'rising' if m.group(1) == 'r' else 'falling'} edges")
            found[m.group(1)] = value
    missing = {"r", "f"} - set(found)
    if missing:
        raise BenchError(f"no {' or '.join('rising' if e == 'r' else 'falling' for e in missing)}"
                         " edge in the record")
    return found


def settle_error(model, tran):
    """(worst, {edge: error}) of |t_model - t_tran| / t_tran in percent, over the edges."""
    if set(model) != set(tran):
        raise BenchError(f"edges differ: model {sorted(model)}, transistors {sorted(tran)}")
    errors = {}
    for edge, t_ref in tran.items():
        if not (t_ref > 0 and math.isfinite(t_ref) and math.isfinite(model[edge])):
            raise BenchError(f"settling time of edge {edge}: {t_ref} ns against {model[edge]} ns")
        errors[edge] = abs(model[edge] - t_ref) / t_ref * 100.0
    return max(errors.values()), errors


def simulate(folder, name, template, header, netlist_path, devices, minutes):
    """Run a deck template through signoff's header and netlist in its own subfolder."""
    sub = Path(folder) / name
    sub.mkdir(exist_ok=True)
    deck = sub / template.name
    deck.write_text(run_deck.write_deck(template.read_text(), header, netlist_path, devices))
    ngspice.run(deck, sub, minutes)
    return sub


def transistor_settle(folder, header, netlist_path, devices):
    sub = simulate(folder, "tran", SETTLE_DECK, header, netlist_path, devices, 10)
    return post_settle.settle_figures(str(sub))


def deck_edges(times, volts):
    """(t_start, t_end, v_from, v_to) of every move of a pwl."""
    return [(times[i], times[i + 1], volts[i], volts[i + 1]) for i in range(len(times) - 1)
            if volts[i + 1] != volts[i]]


def model_settle(folder, networks, large):
    """The model on the deck's edges. Each edge runs on the network fitted at the level where
    it settles, from rest before it, up to the next edge."""
    sub = Path(folder) / "model"
    sub.mkdir(exist_ok=True)
    times, volts = deck_pwl(SETTLE_DECK)
    edges = deck_edges(times, volts)
    if not edges:
        raise BenchError(f"{SETTLE_DECK}: the source never moves")
    cuts = [times[0]] + [e[0] for e in edges[1:]] + [times[-1]]
    t_all, out_all = [], []
    for edge, a, b in zip(edges, cuts[:-1], cuts[1:]):
        level = edge[3]
        if level not in networks:
            raise BenchError(f"no network fitted at {level} V")
        knots = [a] + [t for t in times if a < t < b] + [b]
        source = transient.pwl(np.array(knots) - a, np.interp(knots, times, volts), level)
        tm = transient.TimeModel(networks[level], large, CL, level)
        t, states = tm.run(source, b - a, DT)
        keep = slice(1, None) if t_all else slice(None)
        t_all.append(t[keep] + a)
        out_all.append(tm.out(states)[keep])
    t, out = np.concatenate(t_all), np.concatenate(out_all)
    write_record(sub / "settle.txt", t, np.interp(t, times, volts), out)
    return post_settle.settle_figures(str(sub))


def settle_levels():
    """The levels where the settle deck's edges settle."""
    times, volts = deck_pwl(SETTLE_DECK)
    return sorted({round(e[3], 6) for e in deck_edges(times, volts)})


# ---------------------------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------------------------

def transistor_loops(folder, header, netlist_path, devices):
    """{load: post_ac's margins} of the open loop at 1.65 V, with its step's ringing flag."""
    sub = simulate(folder, "ac", AC_DECK, header, netlist_path, devices, 15)
    loops = {}
    for name, _ in LOADS:
        m, rings = post_ac.level_figures(str(sub / f"ac_{name}.txt"), str(sub / f"step_{name}.txt"))
        m["pm_deg"] = 0.0 if rings else m["pm_deg"]
        loops[name] = (m, rings)
    return loops


def open_model(lev, large, CL):
    """The model in time as the open loop at the 1.65 V level, for its linearisation."""
    return transient.TimeModel(lev, large, CL, LEVEL, mode="open")


def model_loop(model, f):
    """The linearised model's open loop -V(OUT)/V(INN) on the grid f, through python-control."""
    resp = control.frequency_response(model.ss(), 2 * np.pi * np.asarray(f))
    return np.asarray(resp.complex).reshape(-1)


def roots_table(model, ugb_hz):
    """The poles, zeros and UGB in the layout of model.smallsignal's open-loop analysis."""
    order = lambda r: r[np.lexsort((-r.imag, np.abs(r)))]
    poles, zeros = order(model.poles()), order(model.zeros())
    return {"poles": poles, "zeros": zeros, "ugb": ugb_hz,
            "rhp_poles": int(np.count_nonzero(ss.is_rhp(poles)))}


# ---------------------------------------------------------------------------------------------
# distortion
# ---------------------------------------------------------------------------------------------

def coherent_tone(f_near, fs, n):
    """The tone nearest f_near with a whole, odd number of periods in n samples."""
    k = max(1, int(round(f_near * n / fs)))
    if k % 2 == 0:
        k += 1
    return k * fs / n, k


def thdn_db(samples, k, n_skip=0):
    """THD+N of a coherent record: everything but DC and bin k, against bin k, over 0..fs/2."""
    x = np.asarray(samples, float)
    if x.size < 16 or not np.all(np.isfinite(x)):
        raise BenchError("thdn_db: fewer than 16 samples or a value that is not finite")
    spec = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    if not 0 < k < spec.size - 1:
        raise BenchError(f"thdn_db: tone bin {k} outside the spectrum")
    signal = spec[k]
    rest = float(np.sum(spec[1:])) - signal
    if signal <= 0 or signal < 0.5 * float(np.sum(spec[1:])):
        raise BenchError("thdn_db: the tone holds less than half the record's power")
    return 10 * math.log10(rest / signal)


def noise_density(folder, header, netlist_path, devices):
    """(f, input-referred density in V/rtHz) from .noise of the noise bench at this corner."""
    sub = simulate(folder, "noise", ROOT / "benches" / "noise.sp", header, netlist_path, devices, 15)
    for plot in read_ascii_raw(str(sub / "noise.raw")):
        names = [n for n, _ in plot.vectors]
        if "inoise_spectrum" in names:
            vec = dict(plot.vectors)["inoise_spectrum"]
            f = np.asarray(plot.scale, float).real
            vn = np.abs(np.asarray(vec))
            if f.size < 10 or not np.all(np.isfinite(vn)) or np.any(vn <= 0):
                raise BenchError("inoise_spectrum is short, empty or not finite")
            return f, vn
    raise BenchError(f"{sub}/noise.raw holds no inoise_spectrum")


def noise_record(f, vn, fs, n, seed):
    """n samples at fs of a Gaussian noise with the density vn(f), seeded.

    The density is held flat below the sweep's first point and above its last.
    """
    rng = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(n, 1.0 / fs)
    density = np.interp(np.log(np.maximum(bins, f[0])), np.log(f), vn)
    # one-sided density S (V^2/Hz): each bin of width fs/n holds S fs/n of power
    amp = density * math.sqrt(fs * n) / 2
    spec = amp * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    spec[0] = 0.0
    if n % 2 == 0:
        spec[-1] = 2 * spec[-1].real
    return np.fft.irfft(spec, n)


def model_thdn(lev, large, n, density, seed=1):
    """(f0, THD+N dB, THD alone dB) of the model's OUT sampled at FS, n samples after one
    period of start-up, with the input-referred noise of density (f, V/rtHz) added at the
    output. The buffer's gain is one well beyond FS/2, so the noise is added unshaped."""
    f0, k = coherent_tone(100e3, FS, n)
    skip = int(math.ceil(FS / f0))
    tm = transient.TimeModel(lev, large, CL, LEVEL)
    t, states = tm.run(transient.sine(AMPLITUDE, f0, LEVEL), (skip + n - 1) / FS, 1.0 / FS)
    out = tm.out(states)[skip:]
    noise = noise_record(density[0], density[1], FS, n, seed)
    return f0, thdn_db(out + noise, k), thdn_db(out, k)


# ---------------------------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------------------------

def report_figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def long_thdn(folder, header, netlist_path, corner, devices, ops, lev, large):
    """The long THD+N record, written as a markdown page in the run's folder."""
    print("model: .noise of the transistors", flush=True)
    density = noise_density(folder, header, netlist_path, devices)
    t0 = time.monotonic()
    f0, thdn, thd = model_thdn(lev, large, LONG_RECORD, density)
    took = time.monotonic() - t0
    f, vn = density
    band = f <= FS / 2
    vn_rms = math.sqrt(np.trapezoid(vn[band] ** 2, f[band]))
    snr = 20 * math.log10(AMPLITUDE / math.sqrt(2) / vn_rms)
    at_1mhz = float(np.sqrt(np.interp(math.log(1e6), np.log(f), vn ** 2)))
    report_figure("thdn_long_db", thdn)
    report_figure("thd_long_dbc", thd)
    report_figure("noise_rms_uv", vn_rms * 1e6)
    periods = int(round(f0 * LONG_RECORD / FS))
    page = f"""# THD+N of the model, long record

Generated by `make model-thdn`, which runs the command bench `model_thdn` (`model/bench.py
--long`) through `signoff sim` at corner {corner}. Do not edit by hand.

The behavioural model in time drives a 2 Vpp sine about {LEVEL} V into {CL * 1e12:g} pF, and its
output is sampled at {FS / 1e6:g} MS/s. Its parameters come from simulations of the transistors
made in the same run at the same corner: the nodal network from the operating point at {LEVEL} V,
and the tails, the output devices' law and VMID's follower from dc sweeps. The record holds
{LONG_RECORD} samples after one period of start-up, {periods} whole periods of {f0 / 1e3:.3f} kHz,
so no window is used.

The noise part is an estimate. ngspice has no periodic noise analysis and its devices are silent
in a transient, so the input-referred density from the noise bench's `.noise` at the same corner
({at_1mhz * 1e9:.1f} nV/rtHz at 1 MHz) is turned into a seeded Gaussian record and added to the
model's output. The buffer's gain is one far beyond {FS / 2e6:g} MHz, so the density is added
unshaped.

| figure | value |
|---|---|
| THD+N, 0 to {FS / 2e6:g} MHz | {thdn:.1f} dB |
| THD, harmonics and spurs of the model alone | {thd:.1f} dBc |
| input noise integrated to {FS / 2e6:g} MHz | {vn_rms * 1e6:.1f} uV rms |
| SNR of the noise alone | {snr:.1f} dB |
| model record | {took:.0f} s |

The thd row is judged on the transistors by the thd bench, which this page does not run.
"""
    Path(folder, "model_thdn.md").write_text(page)
    print(f"model: wrote {Path(folder, 'model_thdn.md')}", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description="PELAD model against the transistors at one corner")
    ap.add_argument("--long", action="store_true",
                    help="only the long THD+N record, written to model_thdn.md in the run folder")
    args = ap.parse_args(argv)
    start = time.monotonic()
    header, netlist_path = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if not header or not netlist_path:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff sim")

    # fit the network and the large-signal elements
    levels = sorted(set(fit.LEVELS) | set(settle_levels()))
    devices, ops, _, fit_path = fit.fit_corner(folder, header, netlist_path, corner,
                                               levels=levels)
    p = ss.load_params(fit_path)
    networks = {level: ss.level_at(p, level) for level in levels}
    lev = networks[LEVEL]
    print("model: large-signal sweeps", flush=True)
    large = largesignal.measure(folder, header, netlist_path, devices, ops)
    i_mid = float(np.interp(LEVEL, large.vin_V, large.i_tail_n_A + large.i_tail_p_A))
    print(f"# tails at {LEVEL} V: input pairs {i_mid * 1e6:.1f} uA together, gma1 "
          f"{large.i_tail_gma1_A * 1e6:.1f} uA, gma2 {large.i_tail_gma2_A * 1e6:.1f} uA")
    if args.long:
        long_thdn(folder, header, netlist_path, corner, devices, ops, lev, large)
        return 0

    # settle the transistors and the model on the same edges
    print("model: transistors' settle deck", flush=True)
    tran = transistor_settle(folder, header, netlist_path, devices)
    print("model: the model in time", flush=True)
    t0 = time.monotonic()
    mod = model_settle(folder, networks, large)
    print(f"# the model's record took {time.monotonic() - t0:.1f} s")
    worst, errors = settle_error(edge_times(mod), edge_times(tran))
    t_tran, t_mod = edge_times(tran), edge_times(mod)
    report_figure("settle_error_pct", worst)
    for edge, word in (("r", "rise"), ("f", "fall")):
        report_figure(f"settle_error_{word}_pct", errors[edge])
        report_figure(f"t_settle_model_{word}_ns", t_mod[edge])
        report_figure(f"t_settle_ngspice_{word}_ns", t_tran[edge])

    # open loop of the linearised model against ngspice ac
    print("model: transistors' ac deck", flush=True)
    loops = transistor_loops(folder, header, netlist_path, devices)
    f = np.logspace(-2, 10, 1201)
    for name, C in LOADS:
        m_ng, rings = loops[name]
        model = open_model(lev, large, C)
        m_mo = loop_margins(f, model_loop(model, f))
        ol = roots_table(model, m_mo["ugb_hz"])
        print(f"# {name} at {LEVEL} V: pole-zero table of the model's open loop, "
              f"RHP poles {ol['rhp_poles']}")
        for line in ss.pz_table(ol):
            print(f"#{line}")
        pm_eq, terms = ss.pm_equation(ol)
        print(f"#     PM equation {pm_eq:.1f} deg; terms: "
              + ", ".join(f"{k} {fz / 1e6:.0f}M {d:+.1f}" for k, fz, _, d in terms))
        if rings:
            print(f"# {name}: the transistors' closed-loop step rings on: PM counts 0")
        pm_model = 0.0 if ol["rhp_poles"] else m_mo["pm_deg"]
        report_figure(f"ugb_model_{name}_mhz", m_mo["ugb_hz"] / 1e6)
        report_figure(f"ugb_ngspice_{name}_mhz", m_ng["ugb_hz"] / 1e6)
        report_figure(f"pm_model_{name}_deg", pm_model)
        report_figure(f"pm_ngspice_{name}_deg", m_ng["pm_deg"])

    # a short THD+N record, noise from .noise at this corner
    print("model: .noise of the transistors", flush=True)
    density = noise_density(folder, header, netlist_path, devices)
    t0 = time.monotonic()
    f0, thdn, thd = model_thdn(lev, large, SHORT_RECORD, density)
    print(f"# THD+N record: {SHORT_RECORD} samples at {FS / 1e6:g} MS/s, {f0 / 1e3:.2f} kHz, "
          f"2 Vpp about {LEVEL} V; the noise is an estimate from .noise, because ngspice's "
          f"devices are silent in a transient ({time.monotonic() - t0:.1f} s)")
    report_figure("thdn_db", thdn)
    report_figure("thd_model_dbc", thd)
    report_figure("bench_time_s", time.monotonic() - start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, netlist.NetlistError, largesignal.LargeSignalError,
            transient.TransientError, ss.ParamError, ExtractError, run_deck.DeckError,
            ngspice.NgspiceError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
