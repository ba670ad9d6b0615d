"""PELAD linear nodal model: the small-signal network of the three-stage amplifier with its
dual-loop active-feedback compensation (the architecture, Signal path and the four parts of the
compensation), used to size Cc, Rm, Cm, Ca1, Ca2, CB1, gma1 and gma2 before transistors exist.

The network is written as one KCL line per node in `_kcl` (the sum of currents leaving the node is
zero).  The lines are linear in the node voltages v, their time derivatives dv and one source u,
so evaluating them once on unit vectors gives the descriptor system

    G v + C dv/dt + F u = 0,    y = c v

from which the pole-zero tables (generalised eigenvalues), the exact frequency responses (a
solve per frequency) and the python-control state space (A = -C^-1 G) are taken.

Sign convention (stated because the buffer's loop must be negative feedback): INP is the
amplifier's non-inverting input and INN, tied to OUT in the buffer, its inverting input.  Since
B2 follows and B3 inverts, stage 1 must invert from INP to X: its current gm1 (vinn - vinp)
enters XGN (share a_n) and XGP (share 1 - a_n), so a rise of INP pulls XGN and XGP down together
(in phase) and OUT rises.  The open loop returned here is the loop gain L(s) = -V(OUT)/V(INN) with
INP at AC ground, positive at DC (A0 > 0); the closed-loop buffer is V(OUT)/V(INP) with INN = OUT.

Nodes
    XGN, XGP  the two summing nodes, each with 2 R1 to AC ground, joined by the floating class-AB
              pair's conductance g_f
    AN, AP    internal (shunt-loop) nodes of FVF2 (NMOS, XGN -> GN) and FVF1 (PMOS, XGP -> GP)
    GN, GP    FVF outputs = output-device gates
    RM        midpoint of Rm-Cm (Rm from XGP, Cm to GP)
    OUT       amplifier output
    FB1, FB2  gma1 and gma2 inputs (Ca1, Ca2 from OUT)
    CCS       source of the folded cascode that carries Cc's current
    MIR       input of the mirror that inverts it into XGP
    G1, G2    internal pole node of each gma cell (present when fp1_Hz / fp2_Hz > 0)

CLI:  python -m model.smallsignal model/params_plan.toml [--search]
"""

import argparse
import copy
import math
import sys
import tomllib

import control
import numpy as np
import scipy.linalg as sla
from scipy.optimize import brentq, minimize
from scipy.stats import qmc

TWO_PI = 2.0 * math.pi
T_UNIT = 1e-9          # the eigenproblems are solved with time in ns, for conditioning
F_LO, F_HI, PPD = 0.1, 200e9, 60    # frequency grid of the loop analyses (Hz, points/decade)
RHP_TOL = 1e-9         # a pole or zero is in the RHP when Re > RHP_TOL * max(|p|, 1 rad/s)

# Keys every parameter file must hold (section -> keys).  Values are never defaulted here.
REQUIRED = {
    "stage1": ["gm1_S", "R1_ohm", "a_n", "g_f_S", "C_XGN_F", "C_XGP_F"],
    "fvf2": ["A_F", "rF_ohm", "fA_Hz", "gms_S", "Cgs_F"],
    "fvf1": ["A_F", "rF_ohm", "fA_Hz", "gms_S", "Cgs_F"],
    "output": ["gmn_S", "gmp_S", "Ro_ohm", "Cgn_F", "Cgp_F", "Cgd_n_F", "Cgd_p_F", "Cout_F"],
    "cc": ["Cc_F", "g_ccs_S", "C_ccs_F", "gm_mir_S", "C_mir_F"],
    "rmcm": ["Rm_ohm", "Cm_F", "C_mid_F"],
    "pmb": ["Ca1_F", "CB1_F", "C_fb1_F", "gma1_S", "g_fb1_over_gma1", "r_out1_ohm", "C_out1_F",
            "fp1_Hz"],
    "pmp": ["Ca2_F", "C_fb2_F", "gma2_S", "g_fb2_over_gma2", "r_out2_ohm", "C_out2_F", "fp2_Hz"],
    "wire": ["C_XGN_F", "C_XGP_F", "C_GN_F", "C_GP_F", "C_OUT_F"],
    "sweep": ["loads_F", "a_n_levels", "vin_levels_V", "local_loads_F"],
    "targets": ["pm_min_deg", "ugb_min_Hz", "ugb_load_F", "zeta_min", "zeta_fmax_Hz"],
}

SEARCH_KEYS = ["Cc_F", "Rm_ohm", "Cm_F", "Ca1_F", "Ca2_F", "Ca_sum_F", "CB1_F", "gma1_S",
               "gma2_over_gm1", "n_global", "n_local", "starts", "seed"]

# The eight sized values: name -> (section, key)
SIZED = {
    "Cc": ("cc", "Cc_F"), "Rm": ("rmcm", "Rm_ohm"), "Cm": ("rmcm", "Cm_F"),
    "Ca1": ("pmb", "Ca1_F"), "Ca2": ("pmp", "Ca2_F"), "CB1": ("pmb", "CB1_F"),
    "gma1": ("pmb", "gma1_S"), "gma2": ("pmp", "gma2_S"),
}


class ParamError(ValueError):
    """The parameter file is incomplete or holds an impossible value."""


# ---------------------------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------------------------

def load_params(path):
    """Read a parameter TOML file (planning values or block-bench figures) and check its keys."""
    with open(path, "rb") as fh:
        p = tomllib.load(fh)
    missing = [f"{sec}.{key}" for sec, keys in REQUIRED.items() for key in keys
               if key not in p.get(sec, {})]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    if len(p["sweep"]["a_n_levels"]) != len(p["sweep"]["vin_levels_V"]):
        raise ParamError(f"{path}: sweep.a_n_levels and sweep.vin_levels_V differ in length")
    return p


def with_values(p, **changes):
    """A copy of p with values replaced; keys are 'section.key' written as section__key."""
    q = copy.deepcopy(p)
    for name, value in changes.items():
        sec, key = name.split("__", 1)
        if key not in q[sec]:
            raise ParamError(f"no parameter {sec}.{key}")
        q[sec][key] = value
    return q


def sized_values(p):
    return {name: p[sec][key] for name, (sec, key) in SIZED.items()}


def with_sizing(p, values):
    q = copy.deepcopy(p)
    for name, value in values.items():
        sec, key = SIZED[name]
        q[sec][key] = float(value)
    return q


# ---------------------------------------------------------------------------------------------
# the network
# ---------------------------------------------------------------------------------------------

MODES = ("open", "closed", "local1", "local2", "local1a", "local2a")


def _nodes(p):
    nodes = ["XGN", "XGP", "AN", "AP", "GN", "GP", "RM", "OUT", "FB1", "FB2", "CCS", "MIR"]
    if p["pmb"]["fp1_Hz"] > 0:
        nodes.append("G1")
    if p["pmp"]["fp2_Hz"] > 0:
        nodes.append("G2")
    return nodes


def _fvf(sec):
    """FVF small-signal elements from its bench figures.

    Input device: current gms (A_F vX - vG) from the internal node A into the output node G
    (A_F < 1 is the body effect).  Shunt device: gate at A, sinks gm2 vA from G.  Node A has
    conductance gA (taken equal to gms: only gm2/gA matters) and capacitance gA/(2 pi fA).
    DC output conductance gms (1 + gm2/gA) = 1/rF, so gm2/gA = 1/(rF gms) - 1.
    """
    rF, gms, fA = sec["rF_ohm"], sec["gms_S"], sec["fA_Hz"]
    loop = 1.0 / (rF * gms) - 1.0
    if loop <= 0:
        raise ParamError(f"FVF rF_ohm={rF} needs gms_S > 1/rF (got {gms})")
    gA = gms
    return dict(A_F=sec["A_F"], gms=gms, gA=gA, gm2=loop * gA, CA=gA / (TWO_PI * fA),
                Cgs=sec["Cgs_F"])


def _kcl(p, CL, a_n, mode, lin):
    """Sum of the currents leaving each node, one line per node.

    lin.v(n), lin.dv(n): node voltage and its time derivative; lin.u: the source.
    mode 'open':   INN driven by u, INP at AC ground (loop broken at the inverting input,
                   the local loops X -> OUT -> Ca -> gma -> X closed)
    mode 'closed': INN = OUT (unity-gain buffer), INP = u
    mode 'local1', 'local2': INP = INN = AC ground; gma1 (gma2) output current is gma u,
                   its controlling voltage runs on undisturbed (loop broken at that gma output);
                   the other gma's loop closed
    mode 'local1a', 'local2a': likewise with the other gma's output also broken (its current
                   sunk to AC ground): the local loop alone
    """
    v, dv, u = lin.v, lin.dv, lin.u
    s1, out = p["stage1"], p["output"]
    cc, rmc, pb, pp, w = p["cc"], p["rmcm"], p["pmb"], p["pmp"], p["wire"]
    f2, f1 = _fvf(p["fvf2"]), _fvf(p["fvf1"])
    gm1, gR = s1["gm1_S"], 1.0 / (2.0 * s1["R1_ohm"])        # each X node: 2 R1 to AC ground
    g_f = s1["g_f_S"]
    Rm = rmc["Rm_ohm"]
    if Rm <= 0:
        raise ParamError("Rm_ohm must be > 0 (a plain Cm needs its own network variant)")
    gma1, gma2 = pb["gma1_S"], pp["gma2_S"]
    g_fb1, g_fb2 = gma1 * pb["g_fb1_over_gma1"], gma2 * pp["g_fb2_over_gma2"]

    zero = lin.zero
    vinp = u if mode == "closed" else zero
    vinn = {"open": u, "closed": v("OUT")}.get(mode, zero)
    i1 = gm1 * (vinn - vinp)                                  # stage-1 current into the X nodes
    ctl1 = v("G1") if "G1" in lin.nodes else v("FB1")         # what controls gma1's output
    ctl2 = v("G2") if "G2" in lin.nodes else v("FB2")
    i_gma1 = {"local1": gma1 * u, "local1a": gma1 * u,        # into XGP (negative feedback sign)
              "local2a": zero}.get(mode, gma1 * ctl1)
    i_gma2 = {"local2": gma2 * u, "local2a": gma2 * u,        # into XGN
              "local1a": zero}.get(mode, gma2 * ctl2)
    e2 = f2["A_F"] * v("XGN") - v("GN")                       # FVF2 input device's drive
    e1 = f1["A_F"] * v("XGP") - v("GP")                       # FVF1 input device's drive

    k = {}
    # XGN: 2R1 | gma2 output resistance | parasitic + wire + gma2 drain C | floating pair g_f |
    #      FVF2 Cgs | stage-1 share a_n in | gma2 current in
    k["XGN"] = (gR * v("XGN") + v("XGN") / pp["r_out2_ohm"]
                + (s1["C_XGN_F"] + w["C_XGN_F"] + pp["C_out2_F"]) * dv("XGN")
                + g_f * (v("XGN") - v("XGP")) + f2["Cgs"] * (dv("XGN") - dv("GN"))
                - a_n * i1 - i_gma2)
    # XGP: 2R1 | gma1 output resistance | C's | g_f | FVF1 Cgs | Rm to RM | mirror output sinks
    #      gm_mir vMIR (Cc's current, inverted) | stage-1 share 1-a_n in | gma1 current in
    k["XGP"] = (gR * v("XGP") + v("XGP") / pb["r_out1_ohm"]
                + (s1["C_XGP_F"] + w["C_XGP_F"] + pb["C_out1_F"]) * dv("XGP")
                + g_f * (v("XGP") - v("XGN")) + f1["Cgs"] * (dv("XGP") - dv("GP"))
                + (v("XGP") - v("RM")) / Rm + cc["gm_mir_S"] * v("MIR")
                - (1.0 - a_n) * i1 - i_gma1)
    # AN (FVF2 internal): gA | its C | input device draws gms2 e2 out of it
    k["AN"] = f2["gA"] * v("AN") + f2["CA"] * dv("AN") + f2["gms"] * e2
    # AP (FVF1 internal): likewise
    k["AP"] = f1["gA"] * v("AP") + f1["CA"] * dv("AP") + f1["gms"] * e1
    # GN: input device's current in | shunt device sinks gm2 vAN | gate + wire C | Cgd to OUT |
    #     Cgs to XGN | Cc to CCS
    k["GN"] = (-f2["gms"] * e2 + f2["gm2"] * v("AN")
               + (out["Cgn_F"] + w["C_GN_F"]) * dv("GN") + out["Cgd_n_F"] * (dv("GN") - dv("OUT"))
               + f2["Cgs"] * (dv("GN") - dv("XGN")) + cc["Cc_F"] * (dv("GN") - dv("CCS")))
    # GP: likewise for FVF1 | Cm to RM
    k["GP"] = (-f1["gms"] * e1 + f1["gm2"] * v("AP")
               + (out["Cgp_F"] + w["C_GP_F"]) * dv("GP") + out["Cgd_p_F"] * (dv("GP") - dv("OUT"))
               + f1["Cgs"] * (dv("GP") - dv("XGP")) + rmc["Cm_F"] * (dv("GP") - dv("RM")))
    # RM: Rm from XGP | Cm to GP | bottom-plate parasitic
    k["RM"] = ((v("RM") - v("XGP")) / Rm + rmc["Cm_F"] * (dv("RM") - dv("GP"))
               + rmc["C_mid_F"] * dv("RM"))
    # OUT: output pair sinks gmn vGN + gmp vGP | Ro | load + junction + wire C | Cgd's | Ca1, Ca2
    k["OUT"] = (out["gmn_S"] * v("GN") + out["gmp_S"] * v("GP") + v("OUT") / out["Ro_ohm"]
                + (CL + out["Cout_F"] + w["C_OUT_F"]) * dv("OUT")
                + out["Cgd_n_F"] * (dv("OUT") - dv("GN")) + out["Cgd_p_F"] * (dv("OUT") - dv("GP"))
                + pb["Ca1_F"] * (dv("OUT") - dv("FB1")) + pp["Ca2_F"] * (dv("OUT") - dv("FB2")))
    # FB1: g_fb1 to VMID (AC ground) inside gma1 | CB1 + parasitic | Ca1 from OUT
    k["FB1"] = (g_fb1 * v("FB1") + (pb["CB1_F"] + pb["C_fb1_F"]) * dv("FB1")
                + pb["Ca1_F"] * (dv("FB1") - dv("OUT")))
    # FB2: g_fb2 | parasitic | Ca2 from OUT
    k["FB2"] = g_fb2 * v("FB2") + pp["C_fb2_F"] * dv("FB2") + pp["Ca2_F"] * (dv("FB2") - dv("OUT"))
    # CCS: cascode passes g_ccs vCCS on to MIR | folding-node C | Cc from GN
    k["CCS"] = (cc["g_ccs_S"] * v("CCS") + cc["C_ccs_F"] * dv("CCS")
                + cc["Cc_F"] * (dv("CCS") - dv("GN")))
    # MIR: diode gm_mir | its C | the cascode's current in
    k["MIR"] = cc["gm_mir_S"] * v("MIR") + cc["C_mir_F"] * dv("MIR") - cc["g_ccs_S"] * v("CCS")
    # G1, G2 (gma internal pole): gma (vG - vFB) | gma / (2 pi fp)
    if "G1" in lin.nodes:
        k["G1"] = gma1 * (v("G1") - v("FB1")) + gma1 / (TWO_PI * pb["fp1_Hz"]) * dv("G1")
    if "G2" in lin.nodes:
        k["G2"] = gma2 * (v("G2") - v("FB2")) + gma2 / (TWO_PI * pp["fp2_Hz"]) * dv("G2")

    out_vec = {"open": -v("OUT"), "closed": v("OUT"), "local1": -ctl1, "local2": -ctl2,
               "local1a": -ctl1, "local2a": -ctl2}[mode]
    return k, out_vec


class _Lin:
    """Unit vectors [v | dv | u] over the node list: lets _kcl's lines be read off as matrices."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.n = len(nodes)
        self._eye = np.eye(2 * self.n + 1)
        self.zero = np.zeros(2 * self.n + 1)
        self.u = self._eye[2 * self.n]

    def v(self, node):
        return self._eye[self.nodes.index(node)]

    def dv(self, node):
        return self._eye[self.n + self.nodes.index(node)]


class Network:
    """The descriptor system G v + C dv + F u = 0, y = c v of one mode, load and a_n."""

    def __init__(self, p, CL, a_n=None, mode="open"):
        if mode not in MODES:
            raise ValueError(f"mode {mode!r} not in {MODES}")
        self.p, self.CL, self.mode = p, CL, mode
        self.a_n = p["stage1"]["a_n"] if a_n is None else a_n
        self.nodes = _nodes(p)
        lin = _Lin(self.nodes)
        k, y = _kcl(p, CL, self.a_n, mode, lin)
        if sorted(k) != sorted(self.nodes):
            raise RuntimeError("KCL lines and node list differ")
        rows = np.array([k[nd] for nd in self.nodes])
        n = lin.n
        self.G, self.C, self.b = rows[:, :n], rows[:, n:2 * n], -rows[:, 2 * n]
        self.c = y[:n]
        if np.any(y[n:]):
            raise RuntimeError("output must be a node voltage combination")
        bad = [nd for nd, cii in zip(self.nodes, np.diag(self.C)) if cii <= 0]
        if bad:
            raise ParamError(f"nodes without capacitance: {bad}")

    # frequency domain ---------------------------------------------------------------------
    def freq(self, f):
        """Exact response y/u at frequencies f (Hz), one complex solve per frequency."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        Y = self.G[None, :, :] + 1j * TWO_PI * f[:, None, None] * self.C[None, :, :]
        x = np.linalg.solve(Y, np.broadcast_to(self.b, (len(f), len(self.b)))[:, :, None])
        return x[:, :, 0] @ self.c

    def dc_gain(self):
        return float(self.c @ np.linalg.solve(self.G, self.b))

    # poles and zeros ----------------------------------------------------------------------
    def poles(self):
        lam = sla.eigvals(-self.G, self.C * (1.0 / T_UNIT))
        return _sort_roots(lam[np.isfinite(lam)] * (1.0 / T_UNIT))

    def zeros(self):
        n = len(self.nodes)
        M = np.zeros((n + 1, n + 1))
        M[:n, :n], M[:n, n], M[n, :n] = self.G, -self.b, self.c
        N = np.zeros((n + 1, n + 1))
        N[:n, :n] = self.C * (1.0 / T_UNIT)
        lam = sla.eigvals(-M, N)
        lam = lam[np.isfinite(lam) & (np.abs(lam) < 1e6)]      # |s| < 1e15 rad/s
        return _sort_roots(lam * (1.0 / T_UNIT))

    def ss(self):
        """python-control state space (time in seconds)."""
        A = -np.linalg.solve(self.C, self.G)
        B = np.linalg.solve(self.C, self.b)[:, None]
        return control.ss(A, B, self.c[None, :], 0.0)


def _sort_roots(r):
    r = np.asarray(r, dtype=complex)
    # one member of each conjugate pair shown with Im >= 0 first
    return r[np.lexsort((-r.imag, np.abs(r)))]


def is_rhp(r):
    r = np.asarray(r, dtype=complex)
    return r.real > RHP_TOL * np.maximum(np.abs(r), 1.0)


# ---------------------------------------------------------------------------------------------
# loop analyses
# ---------------------------------------------------------------------------------------------

def _wrap180(deg):
    return (deg + 180.0) % 360.0 - 180.0


def crossings(net, f_lo=F_LO, f_hi=F_HI, ppd=PPD):
    """Every 0 dB crossing of net's response: list of (f_Hz, phase_deg unwrapped, 'down'|'up').

    The phase is unwrapped from f_lo on the grid and carried to each refined crossing.
    """
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(ppd * math.log10(f_hi / f_lo)) + 1)
    H = net.freq(f)
    lm = np.log(np.abs(H))
    ph = np.unwrap(np.angle(H))
    out = []
    for i in np.nonzero(np.sign(lm[:-1]) * np.sign(lm[1:]) < 0)[0]:
        g = lambda lf: float(np.log(np.abs(net.freq(10.0 ** lf)[0])))
        lf = brentq(g, math.log10(f[i]), math.log10(f[i + 1]), xtol=1e-10)
        fc = 10.0 ** lf
        a = np.angle(net.freq(fc)[0])
        phc = ph[i] + ((a - ph[i] + math.pi) % TWO_PI - math.pi)
        out.append((fc, math.degrees(phc), "down" if lm[i] > 0 else "up"))
    return out, (f, H, ph)


def gain_margins(grid):
    """-20 log|L| at each phase crossing of -180 (mod 360) where |L| < 1."""
    f, H, ph = grid
    phd = np.degrees(ph) + 180.0
    res = []
    k = np.floor(phd / 360.0 + 0.5)                 # nearest multiple of 360 below/above
    d = phd - 360.0 * k
    for i in np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) < 0)[0]:
        if k[i] != k[i + 1]:
            continue                                 # a wrap, not a crossing
        t = d[i] / (d[i] - d[i + 1])
        mag = abs(H[i]) ** (1 - t) * abs(H[i + 1]) ** t
        if mag < 1.0:
            res.append((f[i] * (f[i + 1] / f[i]) ** t, -20.0 * math.log10(mag)))
    return res


def analyse_open_loop(p, CL, a_n=None):
    """Open loop of the buffer at load CL: poles, zeros, A0, every UGB, worst PM (rule d)."""
    net = Network(p, CL, a_n, "open")
    poles, zeros = net.poles(), net.zeros()
    cr, grid = crossings(net)
    pms = [_wrap180(180.0 + ph) for _, ph, _ in cr]
    n_rhp = int(np.count_nonzero(is_rhp(poles)))
    pm_raw = min(pms) if pms else float("nan")
    gms = gain_margins(grid)
    return dict(
        CL=CL, a_n=net.a_n, net=net, poles=poles, zeros=zeros,
        rhp_poles=n_rhp, rhp_zeros=int(np.count_nonzero(is_rhp(zeros))),
        A0=net.dc_gain(), crossings=cr, ugb=cr[0][0] if cr else float("nan"),
        pm_raw=pm_raw, pm=(0.0 if n_rhp else pm_raw),       # rule (d)
        gm_db=min(g for _, g in gms) if gms else float("inf"),
    )


def open_loop(p, CL, a_n=None):
    """The buffer's open loop L(s) = -V(OUT)/V(INN), INP at AC ground, local loops closed."""
    return Network(p, CL, a_n, "open").ss()


def closed_loop(p, CL, a_n=None):
    """The unity-gain buffer V(OUT)/V(INP), INN = OUT."""
    return Network(p, CL, a_n, "closed").ss()


def damping(poles, fmax):
    """(f_n Hz, zeta) of every complex pair with natural frequency below fmax."""
    res = []
    for r in poles:
        if r.imag > 1e-6 * abs(r) and abs(r) < TWO_PI * fmax:
            res.append((abs(r) / TWO_PI, -r.real / abs(r)))
    return res


def analyse_closed_loop(p, CL, a_n=None):
    net = Network(p, CL, a_n, "closed")
    poles = net.poles()
    fmax = p["targets"]["zeta_fmax_Hz"]
    pairs = damping(poles, fmax)
    return dict(CL=CL, a_n=net.a_n, net=net, poles=poles, dc_gain=net.dc_gain(),
                rhp_poles=int(np.count_nonzero(is_rhp(poles))), pairs=pairs,
                zeta_min=min((z for _, z in pairs), default=1.0))


def analyse_local_loop(p, CL, which, a_n=None, alone=True):
    """Local loop through gma1 (which=1, PMB) or gma2 (which=2, PMP), broken at that gma's
    output, INP and INN at AC ground; alone: the other gma's output broken too, else its loop
    closed.  Loop gain T = -return/u.  PM is read at the crossings where |T| falls (T rises as
    s below the Ca-gma high-pass)."""
    net = Network(p, CL, a_n, f"local{which}" + ("a" if alone else ""))
    cr, grid = crossings(net)
    f, H, _ = grid
    down = [(fc, ph) for fc, ph, d in cr if d == "down"]
    pms = [_wrap180(180.0 + ph) for _, ph in down]
    return dict(CL=CL, which=which, net=net, peak_gain=float(np.max(np.abs(H))),
                f_peak=float(f[np.argmax(np.abs(H))]), crossings=cr,
                pm=min(pms) if pms else float("nan"),
                f_c=down[-1][0] if down else float("nan"))


def step_response(p, CL, a_n=None, t_end=100e-9, n=2001, step=1.0):
    """Small-signal step response of the closed-loop buffer: (t, vOUT) for an INP step."""
    sys_cl = closed_loop(p, CL, a_n)
    t = np.linspace(0.0, t_end, n)
    resp = control.step_response(sys_cl, T=t)
    return np.asarray(resp.time), step * np.asarray(resp.outputs).reshape(-1)


# ---------------------------------------------------------------------------------------------
# analytic checks
# ---------------------------------------------------------------------------------------------

def _nearest(roots, target):
    roots = np.asarray(roots)
    if roots.size == 0 or not np.isfinite(target):
        return complex("nan")
    return roots[np.argmin(np.abs(roots - target))]


def analytic_checks(p, ol):
    """The specification's formulas against the network's own figures (ol from analyse_open_loop).

    z3 = -gma1/(Ca1+CB1) and z1 = -gma2/Ca2 (rule (a): FB conductance = gma; the model's own
    forms with g_fb and the FB parasitics are given beside them), z2 = -1/((Rm+rF1) Cm),
    GBW = gm1/(2 pi (Ca1+Ca2)) against f |L(f)| in the mid band, and the architecture's
    PM equation with its terms taken from the network's pole-zero table.
    """
    pb, pp, rmc = p["pmb"], p["pmp"], p["rmcm"]
    gma1, gma2 = pb["gma1_S"], pp["gma2_S"]
    div = lambda a, b: a / b if b != 0 else complex("nan")   # an element set to 0: no such zero
    z3 = div(-gma1, pb["Ca1_F"] + pb["CB1_F"])
    z3m = div(-gma1 * pb["g_fb1_over_gma1"], pb["Ca1_F"] + pb["CB1_F"] + pb["C_fb1_F"])
    z1 = div(-gma2, pp["Ca2_F"])
    z1m = div(-gma2 * pp["g_fb2_over_gma2"], pp["Ca2_F"] + pp["C_fb2_F"])
    z2 = div(-1.0, (rmc["Rm_ohm"] + p["fvf1"]["rF_ohm"]) * rmc["Cm_F"])
    zs = ol["zeros"]
    gbw_eq = div(p["stage1"]["gm1_S"], TWO_PI * (pb["Ca1_F"] + pp["Ca2_F"])).real
    # network GBW: f |L(f)| where the slope of |L| is closest to -20 dB/decade below the UGB
    net = ol["net"]
    ugb = ol["ugb"]
    fm = np.logspace(math.log10(ugb) - 4, math.log10(ugb) - 0.5, 60) if np.isfinite(ugb) else None
    if fm is not None:
        L = np.abs(net.freq(fm))
        slope = np.gradient(np.log10(L), np.log10(fm))
        i = int(np.argmin(np.abs(slope + 1.0)))
        gbw_net, f_gbw, slope_gbw = float(fm[i] * L[i]), float(fm[i]), float(slope[i])
    else:
        gbw_net = f_gbw = slope_gbw = float("nan")
    return dict(
        z3_eq=z3, z3_model=z3m, z3_net=_nearest(zs, z3m),
        z1_eq=z1, z1_model=z1m, z1_net=_nearest(zs, z1m),
        z2_eq=z2, z2_net=_nearest(zs, z2),
        gbw_eq=gbw_eq, gbw_net=gbw_net, f_gbw=f_gbw, slope_gbw=slope_gbw,
        pm_eq=pm_equation(ol), pm_exact=ol["pm_raw"],
    )


def pm_equation(ol, cut=10.0):
    """The architecture's PM = 90 - atan(wGBW/wp2) - (complex pair terms) + sum atan(wGBW/wzi),
    evaluated at the first crossing wGBW, with the terms the network has below cut * UGB: the
    lowest pole is the dominant one (its 90); one atan per further real pole; for each complex
    pair atan2((w/w0)/Q, 1 - (w/w0)^2) once per pair (the paper's eq. 21-22 sum it over i = 1, 2,
    which counts a pair twice if i runs over its two poles); one atan per zero, subtracted for
    an RHP zero.  Returns (pm_deg, terms) with terms a list of (kind, f_Hz, Q or None, deg)."""
    if not np.isfinite(ol["ugb"]):
        return float("nan"), []
    w = TWO_PI * ol["ugb"]
    wmax = cut * w
    upper = lambda r: r.imag >= -1e-6 * abs(r)            # real roots and one of each pair
    poles = [r for r in ol["poles"] if abs(r) < wmax and upper(r)]
    zeros = [r for r in ol["zeros"] if abs(r) < wmax and upper(r)]
    if not poles:
        return float("nan"), []
    poles = sorted(poles, key=abs)
    terms = []
    pm = 90.0
    for r in poles[1:]:
        w0 = abs(r)
        if r.imag > 1e-6 * w0:
            Q = w0 / (-2.0 * r.real) if r.real != 0 else float("inf")
            x = w / w0
            d = math.degrees(math.atan2(x / Q, 1.0 - x * x))
            terms.append(("pair", w0 / TWO_PI, Q, -d))
            pm -= d
        else:
            d = math.degrees(math.atan(w / w0))
            terms.append(("pole", w0 / TWO_PI, None, -d))
            pm -= d
    for r in zeros:
        w0 = abs(r)
        if r.imag > 1e-6 * w0:                          # complex zero pair: its phase, once
            Q = w0 / (-2.0 * r.real) if r.real != 0 else float("inf")
            x = w / w0
            d = math.degrees(math.atan2(x / Q, 1.0 - x * x))
        else:
            d = math.degrees(math.atan(w / w0)) * (-1.0 if r.real > 0 else 1.0)
        terms.append(("zero", w0 / TWO_PI, None, d))
        pm += d
    return pm, terms


# ---------------------------------------------------------------------------------------------
# whole evaluation against the targets
# ---------------------------------------------------------------------------------------------

def evaluate(p, loads=None, levels=None):
    """Open- and closed-loop figures at every load and a_n level, and the target violations."""
    sw, tg = p["sweep"], p["targets"]
    loads = sw["loads_F"] if loads is None else loads
    levels = sw["a_n_levels"] if levels is None else levels
    cases = []
    for CL in loads:
        for a_n in levels:
            ol = analyse_open_loop(p, CL, a_n)
            cl = analyse_closed_loop(p, CL, a_n)
            cases.append(dict(CL=CL, a_n=a_n, ol=ol, cl=cl))
    viol = 0.0
    for c in cases:
        ol, cl = c["ol"], c["cl"]
        viol += 1.0 * ol["rhp_poles"] + 1.0 * cl["rhp_poles"]
        pm = ol["pm"] if np.isfinite(ol["pm"]) else 0.0
        viol += max(0.0, tg["pm_min_deg"] - pm) / tg["pm_min_deg"]
        viol += max(0.0, tg["zeta_min"] - cl["zeta_min"]) / tg["zeta_min"]
        if math.isclose(c["CL"], tg["ugb_load_F"], rel_tol=1e-9):
            ugb = ol["ugb"] if np.isfinite(ol["ugb"]) else 0.0
            viol += max(0.0, 1.0 - ugb / tg["ugb_min_Hz"])
    return dict(cases=cases, violation=viol,
                pm_worst=min(c["ol"]["pm"] for c in cases),
                zeta_worst=min(c["cl"]["zeta_min"] for c in cases),
                ugb_at_load=min((c["ol"]["ugb"] for c in cases
                                 if math.isclose(c["CL"], tg["ugb_load_F"], rel_tol=1e-9)),
                                default=float("nan")),
                rhp_any=sum(c["ol"]["rhp_poles"] for c in cases))


# ---------------------------------------------------------------------------------------------
# sizing search
# ---------------------------------------------------------------------------------------------

def _decode(x, p):
    """Unit cube point -> sized values.  Log scale; Ca1+Ca2 and Ca1's share as coordinates so the
    sum bound holds by construction."""
    b = p["search"]
    x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
    lg = lambda lo_hi, t: lo_hi[0] * (lo_hi[1] / lo_hi[0]) ** t
    ca_sum = lg(b["Ca_sum_F"], x[3])
    lo = max(b["Ca1_F"][0], ca_sum - b["Ca2_F"][1])
    hi = min(b["Ca1_F"][1], ca_sum - b["Ca2_F"][0])
    ca1 = lo + (hi - lo) * x[4]
    gm1 = p["stage1"]["gm1_S"]
    return dict(Cc=lg(b["Cc_F"], x[0]), Rm=lg(b["Rm_ohm"], x[1]), Cm=lg(b["Cm_F"], x[2]),
                Ca1=ca1, Ca2=ca_sum - ca1, CB1=lg(b["CB1_F"], x[5]),
                gma1=lg(b["gma1_S"], x[6]), gma2=gm1 * lg(b["gma2_over_gm1"], x[7]))


def sizing_cost(p, values):
    """Infeasible: 10 + violation.  Feasible: prefer margins of 5 deg and 0.1 in zeta over the
    targets, then the smallest gma2 (noise, R7)."""
    q = with_sizing(p, values)
    try:
        ev = evaluate(q)
    except (np.linalg.LinAlgError, ValueError):
        return 1e3, None
    tg = p["targets"]
    if ev["violation"] > 0:
        return 10.0 + ev["violation"], ev
    ratio = values["gma2"] / p["stage1"]["gm1_S"]
    soft = (max(0.0, tg["pm_min_deg"] + 5.0 - ev["pm_worst"]) / 5.0
            + max(0.0, tg["zeta_min"] + 0.1 - ev["zeta_worst"]) / 0.1)
    return ratio / p["search"]["gma2_over_gm1"][1] + 0.5 * soft, ev


def search(p, n_global=None, n_local=None, seed=None, starts=None, log=print):
    """Scrambled Sobol points over the bounds, then Nelder-Mead from the best few, all bounded by
    evaluation counts (n_global + n_local in all).  Returns (best values, its evaluation, count)."""
    missing = [k for k in SEARCH_KEYS if k not in p.get("search", {})]
    if missing:
        raise ParamError("search section lacks " + ", ".join(missing))
    b = p["search"]
    n_global = b["n_global"] if n_global is None else n_global
    n_local = b["n_local"] if n_local is None else n_local
    seed = b["seed"] if seed is None else seed
    starts = b["starts"] if starts is None else starts
    count = [0]
    best = [math.inf, None, None]

    def f(x):
        count[0] += 1
        vals = _decode(x, p)
        cost, ev = sizing_cost(p, vals)
        if cost < best[0]:
            best[:] = [cost, vals, ev]
            log(f"  eval {count[0]:4d}: cost {cost:.4f}  " + _fmt_values(vals))
        return cost

    pts = qmc.Sobol(d=8, scramble=True, seed=seed).random(n_global)
    costs = np.array([f(x) for x in pts])
    for k, i in enumerate(np.argsort(costs)[:starts]):
        budget = n_local // starts + (1 if k < n_local % starts else 0)
        log(f"  Nelder-Mead from Sobol point {i} (cost {costs[i]:.4f}), {budget} evaluations")
        minimize(f, pts[i], method="Nelder-Mead",
                 options=dict(maxfev=budget, xatol=1e-4, fatol=1e-5))
    return best[1], best[2], count[0]


def _fmt_values(v):
    return (f"Cc {v['Cc']*1e12:.3g}p Rm {v['Rm']:.4g} Cm {v['Cm']*1e12:.3g}p "
            f"Ca1 {v['Ca1']*1e12:.3g}p Ca2 {v['Ca2']*1e12:.3g}p CB1 {v['CB1']*1e12:.3g}p "
            f"gma1 {v['gma1']*1e3:.3g}m gma2 {v['gma2']*1e3:.3g}m")


# ---------------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------------

def _fmt_root(r):
    f = abs(r) / TWO_PI
    kind = "real" if abs(r.imag) <= 1e-6 * abs(r) else f"pair zeta {-r.real/abs(r):+.3f}"
    return f"{f:11.4g} Hz  {kind:<18s} {'RHP' if is_rhp(r) else ''}"


def _pz_table(ol, fmax=20e9):
    lines = []
    for name, roots in (("pole", ol["poles"]), ("zero", ol["zeros"])):
        shown = [r for r in roots if r.imag >= -1e-6 * abs(r) and abs(r) < TWO_PI * fmax]
        hidden = sum(1 for r in roots if abs(r) >= TWO_PI * fmax)
        for r in shown:
            lines.append(f"    {name}  {_fmt_root(r)}")
        if hidden:
            lines.append(f"    ({hidden} {name}s above {fmax/1e9:g} GHz not shown)")
    return lines


def _label(p, a_n):
    sw = p["sweep"]
    for a, vin in zip(sw["a_n_levels"], sw["vin_levels_V"]):
        if math.isclose(a, a_n):
            return f"a_n {a_n:.2f} ({vin:.2f} V)"
    return f"a_n {a_n:.2f}"


def report(p, out=print):
    sw, tg = p["sweep"], p["targets"]
    s1, o = p["stage1"], p["output"]
    out("PELAD linear nodal model (model/smallsignal.py)")
    out("  values: " + _fmt_values(sized_values(p)))
    a0 = s1["gm1_S"] * s1["R1_ohm"] * p["fvf2"]["A_F"] * (o["gmn_S"] + o["gmp_S"]) * o["Ro_ohm"]
    out(f"  A0 estimate gm1 R1 A_F gm3 Ro = {a0:.4g} ({20*math.log10(a0):.1f} dB)")
    for tag, sec in (("FVF2", "fvf2"), ("FVF1", "fvf1")):
        fv = _fvf(p[sec])
        cg = o["Cgn_F"] if sec == "fvf2" else o["Cgp_F"]
        f0 = 1.0 / (TWO_PI * math.sqrt(p[sec]["rF_ohm"] * cg * fv["CA"] / fv["gA"]))
        out(f"  {tag}: shunt-loop gain {fv['gm2']/fv['gA']:.3g}, HF output resistance "
            f"{1/fv['gms']:.4g} Ohm, loaded with its gate alone: pair near {f0/1e6:.0f} MHz")
    cc = p["cc"]
    out(f"  Cc path poles: CCS {cc['g_ccs_S']/(TWO_PI*(cc['C_ccs_F']+cc['Cc_F']))/1e6:.0f} MHz, "
        f"mirror {cc['gm_mir_S']/(TWO_PI*cc['C_mir_F'])/1e6:.0f} MHz")

    out("\nPole-zero tables of the open loop L(s) = -V(OUT)/V(INN), " + _label(p, s1["a_n"]))
    for CL in sw["loads_F"]:
        ol = analyse_open_loop(p, CL, s1["a_n"])
        out(f"  CL {CL*1e12:g} pF: A0 {ol['A0']:.4g} ({20*math.log10(abs(ol['A0'])):.1f} dB), "
            f"RHP poles {ol['rhp_poles']}, RHP zeros {ol['rhp_zeros']}")
        for line in _pz_table(ol):
            out(line)

    out("\nOpen loop and closed-loop buffer per load and input level (rule d: PM = 0 with an "
        "RHP open-loop pole)")
    out(f"  {'CL':>5s} {'level':<20s} {'A0 dB':>6s} {'RHP':>3s} {'UGBs MHz':<26s} "
        f"{'PM':>6s} {'PMraw':>6s} {'GM dB':>6s} {'CL DC-1':>9s} {'zeta min':>8s}  pairs<1GHz")
    ev = evaluate(p)
    for c in ev["cases"]:
        ol, cl = c["ol"], c["cl"]
        ugbs = ",".join(f"{fc/1e6:.1f}{'' if d == 'down' else '^'}" for fc, _, d in ol["crossings"])
        pairs = " ".join(f"{fn/1e6:.0f}M/{z:.2f}" for fn, z in cl["pairs"])
        out(f"  {c['CL']*1e12:4g}p {_label(p, c['a_n']):<20s} {20*math.log10(abs(ol['A0'])):6.1f} "
            f"{ol['rhp_poles']:3d} {ugbs:<26s} {ol['pm']:6.1f} {ol['pm_raw']:6.1f} "
            f"{ol['gm_db']:6.1f} {cl['dc_gain']-1:9.2e} {cl['zeta_min']:8.3f}  {pairs}")
    out("  (^ = a crossing where |L| rises; GM inf = no -180 crossing below 0 dB)")
    ok = ev["violation"] == 0
    out(f"  targets (PM >= {tg['pm_min_deg']:g}, UGB >= {tg['ugb_min_Hz']/1e6:g} MHz at "
        f"{tg['ugb_load_F']*1e12:g} pF, zeta >= {tg['zeta_min']:g} below "
        f"{tg['zeta_fmax_Hz']/1e9:g} GHz, no RHP pole): {'met' if ok else 'NOT met'}; "
        f"worst PM {ev['pm_worst']:.1f}, worst zeta {ev['zeta_worst']:.3f}, "
        f"UGB at {tg['ugb_load_F']*1e12:g} pF {ev['ugb_at_load']/1e6:.1f} MHz, "
        f"violation {ev['violation']:.3g}")

    out("\nLocal loops (broken at a gma output, inputs at AC ground), " + _label(p, s1["a_n"]))
    for alone, how in ((True, "alone (other gma output broken too)"),
                       (False, "with the other local loop closed")):
        out(f"  {how}")
        for which, name in ((1, "PMB gma1"), (2, "PMP gma2")):
            for CL in sw["local_loads_F"]:
                ll = analyse_local_loop(p, CL, which, s1["a_n"], alone)
                out(f"    {name} CL {CL*1e12:4g} pF: peak |T| {20*math.log10(ll['peak_gain']):6.1f} dB"
                    f" at {ll['f_peak']/1e6:8.3g} MHz, last falling 0 dB at {ll['f_c']/1e6:6.0f} MHz,"
                    f" PM {ll['pm']:6.1f} deg (worst falling crossing)")

    out("\nAnalytic checks, " + _label(p, s1["a_n"]))
    for CL in sw["loads_F"]:
        ol = analyse_open_loop(p, CL, s1["a_n"])
        ac = analytic_checks(p, ol)
        hz = lambda z: f"{abs(z)/TWO_PI/1e6:8.1f} MHz"
        out(f"  CL {CL*1e12:g} pF")
        out(f"    z3 -gma1/(Ca1+CB1) {hz(ac['z3_eq'])}; with g_fb1, C_fb1 {hz(ac['z3_model'])}; "
            f"nearest network zero {hz(ac['z3_net'])} ({_root_kind(ac['z3_net'])})")
        out(f"    z1 -gma2/Ca2       {hz(ac['z1_eq'])}; with g_fb2, C_fb2 {hz(ac['z1_model'])}; "
            f"nearest network zero {hz(ac['z1_net'])} ({_root_kind(ac['z1_net'])})")
        out(f"    z2 -1/((Rm+rF1)Cm) {hz(ac['z2_eq'])}; nearest network zero {hz(ac['z2_net'])} "
            f"({_root_kind(ac['z2_net'])})")
        out(f"    GBW gm1/(2 pi (Ca1+Ca2)) {ac['gbw_eq']/1e6:.1f} MHz; network f|L| "
            f"{ac['gbw_net']/1e6:.1f} MHz at {ac['f_gbw']/1e6:.3g} MHz (slope "
            f"{ac['slope_gbw']:.2f} dec/dec); first UGB {ol['ugb']/1e6:.1f} MHz")
        pm_eq, terms = ac["pm_eq"]
        out(f"    PM equation {pm_eq:.1f} deg vs exact {ac['pm_exact']:.1f} deg (first crossing "
            f"{_wrap180(180+ol['crossings'][0][1]) if ol['crossings'] else float('nan'):.1f}); "
            f"terms: " + ", ".join(f"{k} {fz/1e6:.0f}M {d:+.1f}" for k, fz, _, d in terms))

    out("\nSeparate X nodes (g_f from the file) against merged X (g_f = 1 S), the review's case 4")
    merged = with_values(p, stage1__g_f_S=1.0)
    ev_m = evaluate(merged)
    out(f"  {'CL':>5s} {'level':<20s} {'RHP':>3s} {'PM':>6s} {'UGB MHz':>8s} {'zeta':>6s} | "
        f"{'RHP':>3s} {'PM':>6s} {'UGB MHz':>8s} {'zeta':>6s}   (g_f {s1['g_f_S']:g} S | 1 S)")
    for c, m in zip(ev["cases"], ev_m["cases"]):
        out(f"  {c['CL']*1e12:4g}p {_label(p, c['a_n']):<20s} {c['ol']['rhp_poles']:3d} "
            f"{c['ol']['pm']:6.1f} {c['ol']['ugb']/1e6:8.1f} {c['cl']['zeta_min']:6.3f} | "
            f"{m['ol']['rhp_poles']:3d} {m['ol']['pm']:6.1f} {m['ol']['ugb']/1e6:8.1f} "
            f"{m['cl']['zeta_min']:6.3f}")
    return ev


def _root_kind(r):
    if not np.isfinite(r):
        return "none"
    kind = "real" if abs(r.imag) <= 1e-6 * abs(r) else "complex"
    return kind + (" RHP" if is_rhp(r) else " LHP")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.smallsignal", description=__doc__.split("\n")[0])
    ap.add_argument("params", help="parameter TOML file (e.g. model/params_plan.toml)")
    ap.add_argument("--search", action="store_true", help="run the sizing search")
    args = ap.parse_args(argv)
    p = load_params(args.params)
    if args.search:
        b = p["search"]
        print(f"Sizing search: {b['n_global']} Sobol points (seed {b['seed']}) then at most "
              f"{b['n_local']} Nelder-Mead evaluations from the best {b['starts']}")
        vals, ev, count = search(p)
        print(f"\n{count} evaluations; chosen: " + _fmt_values(vals))
        print("  (copy into the parameter file by hand, with reasons)\n")
        report(with_sizing(p, vals))
    else:
        report(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
