"""PELAD nodal model"""

import argparse
import copy
import math
import sys
import tomllib

import control
import numpy as np
import scipy.linalg as sla
from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi
T_UNIT = 1e-9          # eigenproblems in ns, for conditioning
F_LO, F_HI, PPD = 0.1, 200e9, 60
RHP_TOL = 1e-9

# Keys of one input level, by section; nothing is defaulted.
REQUIRED = {
    "stage1": ["gm_fn_S", "gm_fp_S", "gds_f_S", "C_XGN_F", "C_XGP_F"],
    "folding": ["g_stm_S", "g_sto_S", "g_ctm_S", "gds_ctm_S", "g_cto_S", "gds_cto_S",
                "g_cbm_S", "gds_cbm_S", "g_cbo_S", "gds_cbo_S", "gm_mir_S", "gds_mim_S",
                "gds_mio_S", "C_FTM_F", "C_FTO_F", "C_CCS_F", "C_FBO_F", "C_MIR_F"],
    "tails": ["g_TN_S", "C_TN_F", "g_TP_S", "C_TP_F", "g_T2_S", "C_T2_F", "g_T1_S", "C_T1_F"],
    "fvf2": ["gm_f_S", "gmb_f_S", "gds_f_S", "gm_s_S", "gds_s_S", "g_b_S", "C_D_F", "Cgs_f_F"],
    "fvf1": ["gm_f_S", "gmb_f_S", "gds_f_S", "gm_s_S", "gds_s_S", "g_b_S", "C_D_F", "Cgs_f_F"],
    "output": ["gmn_S", "gmp_S", "gds_S", "Cgn_F", "Cgp_F", "Cgd_n_F", "Cgd_p_F", "Cout_F"],
    "gma": ["C_fb1_F", "C_fb2_F"],
    "vmid": ["g_VMID_S", "C_VMID_F"],
    "network": ["Cc_F", "CXN_F", "CXP_F", "Rm_ohm", "Cm_F", "C_rm_F", "Ca1_F", "CB1_F",
                "RB1_ohm", "Ca2_F", "CB2_F", "RB2_ohm"],
}
# the pair devices, each with gm_S, gmb_S and gds_S: input pairs (1 on INP, 2 on INN), gma pairs
# (a on FB, b on VMID)
PAIRS = ("in_n1", "in_n2", "in_p1", "in_p2", "gma2a", "gma2b", "gma1a", "gma1b")
for _dev in PAIRS:
    REQUIRED[_dev] = ["gm_S", "gmb_S", "gds_S"]
GLOBAL = {
    "sweep": ["loads_F", "local_loads_F"],
    "targets": ["pm_min_deg", "ugb_min_Hz", "ugb_load_F", "zeta_min", "zeta_fmax_Hz"],
}

# VMID stays after the tails: placed beside FB1 and FB2, it stalled the Radau integration of the
# model in time on the test network.
NODES = ["XGN", "XGP", "FTM", "FTO", "MIR", "CCS", "FBO", "D2", "GN", "D1", "GP", "RM", "OUT",
         "FB1", "FB2", "TN", "TP", "T2", "T1", "VMID", "INN", "INP"]
G_TIE = 1e3            # S: ties the input nodes to their drive
C_TIE = 1e-18          # F: keeps the input nodes' capacitance matrix regular
MODES = ("open", "closed", "local1", "local2", "local1a", "local2a")


class ParamError(ValueError):
    """The parameter file is incomplete or holds an impossible value."""


def load_params(path):
    """A fit file: [sweep], [targets] and one [[level]] table for each input level."""
    with open(path, "rb") as fh:
        p = tomllib.load(fh)
    missing = [f"{sec}.{key}" for sec, keys in GLOBAL.items() for key in keys
               if key not in p.get(sec, {})]
    levels = p.get("level", [])
    if not levels:
        missing.append("level")
    for i, lev in enumerate(levels):
        if "vin_V" not in lev:
            missing.append(f"level[{i}].vin_V")
        missing += [f"level[{i}].{sec}.{key}" for sec, keys in REQUIRED.items() for key in keys
                    if key not in lev.get(sec, {})]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return p


def level_at(p, vin):
    for lev in p["level"]:
        if math.isclose(lev["vin_V"], vin, abs_tol=1e-6):
            return lev
    raise ParamError(f"no level at {vin} V")


def with_values(lev, **changes):
    """A copy of one level with values replaced; 'section.key' written as section__key."""
    q = copy.deepcopy(lev)
    for name, value in changes.items():
        sec, key = name.split("__", 1)
        if key not in q[sec]:
            raise ParamError(f"no parameter {sec}.{key}")
        q[sec][key] = value
    return q


def gm1(lev):
    return lev["in_n1"]["gm_S"] + lev["in_p1"]["gm_S"]


def gma(lev, which):
    return lev[f"gma{which}a"]["gm_S"]


# ---------------------------------------------------------------------------------------------
# the network
# ---------------------------------------------------------------------------------------------

def _kcl(lev, CL, mode, lin):
    """Sum of the currents leaving each node, one line per node.

    mode 'open':   INN driven by u, INP at AC ground; the local loops stay closed
    mode 'closed': INN = OUT, INP = u (the buffer)
    mode 'localK': both inputs at AC ground, gmaK's pair driven by u in place of FBK and FBK
                   read back; 'localKa' also holds the other gma's pair at VMID
    """
    v, dv, u, zero = lin.v, lin.dv, lin.u, lin.zero
    s1, fo, net, out, g = lev["stage1"], lev["folding"], lev["network"], lev["output"], lev["gma"]
    tl, vm = lev["tails"], lev["vmid"]
    f2, f1 = lev["fvf2"], lev["fvf1"]
    if net["Rm_ohm"] <= 0 or net["RB1_ohm"] <= 0 or net["RB2_ohm"] <= 0:
        raise ParamError("Rm, RB1 and RB2 must be > 0")

    # stage-1 and gma pairs: NMOS drain-to-source and PMOS source-to-drain currents
    vinp, vinn = v("INP"), v("INN")
    e1 = {"local1": u, "local1a": u, "local2a": v("VMID")}.get(mode, v("FB1"))
    e2 = {"local2": u, "local2a": u, "local1a": v("VMID")}.get(mode, v("FB2"))

    def nmos(dev, d, gate, src):
        q = lev[dev]
        return (q["gm_S"] * (gate - v(src)) - q["gmb_S"] * v(src)
                + q["gds_S"] * (v(d) - v(src)))

    def pmos(dev, d, gate, src):
        q = lev[dev]
        return (q["gm_S"] * (v(src) - gate) + q["gmb_S"] * v(src)
                + q["gds_S"] * (v(src) - v(d)))

    i_n1, i_n2 = nmos("in_n1", "FTO", vinp, "TN"), nmos("in_n2", "FTM", vinn, "TN")
    i_p1, i_p2 = pmos("in_p1", "FBO", vinp, "TP"), pmos("in_p2", "CCS", vinn, "TP")
    i_2a, i_2b = nmos("gma2a", "FTM", e2, "T2"), nmos("gma2b", "FTO", v("VMID"), "T2")
    i_1a, i_1b = pmos("gma1a", "CCS", e1, "T1"), pmos("gma1b", "FBO", v("VMID"), "T1")
    inj = {"FTO": i_n1 + i_2b, "FTM": i_n2 + i_2a, "FBO": -i_p1 - i_1b, "CCS": -i_p2 - i_1a}

    # device currents
    i_ctm = fo["g_ctm_S"] * v("FTM") + fo["gds_ctm_S"] * (v("FTM") - v("MIR"))    # FTM to MIR
    i_cto = fo["g_cto_S"] * v("FTO") + fo["gds_cto_S"] * (v("FTO") - v("XGN"))    # FTO to XGN
    i_cbm = -fo["g_cbm_S"] * v("CCS") + fo["gds_cbm_S"] * (v("MIR") - v("CCS"))   # MIR to CCS
    i_cbo = -fo["g_cbo_S"] * v("FBO") + fo["gds_cbo_S"] * (v("XGP") - v("FBO"))   # XGP to FBO
    i_f = (s1["gm_fp_S"] * v("XGN") - s1["gm_fn_S"] * v("XGP")
           + s1["gds_f_S"] * (v("XGN") - v("XGP")))                                # XGN to XGP
    i21 = (f2["gm_f_S"] * (v("XGN") - v("GN")) - f2["gmb_f_S"] * v("GN")
           + f2["gds_f_S"] * (v("D2") - v("GN")))                                  # D2 to GN
    i22 = f2["gm_s_S"] * v("D2") + f2["gds_s_S"] * v("GN")                         # GN to VSS
    i11 = (f1["gm_f_S"] * (v("GP") - v("XGP")) + f1["gmb_f_S"] * v("GP")
           + f1["gds_f_S"] * (v("GP") - v("D1")))                                  # GP to D1
    i12 = -f1["gm_s_S"] * v("D1") - f1["gds_s_S"] * v("GP")                        # VDD to GP
    i_out = out["gmn_S"] * v("GN") + out["gmp_S"] * v("GP") + out["gds_S"] * v("OUT")

    def cap(c, a, b=None):
        return c * (dv(a) - (dv(b) if b else zero))

    k = {}
    # folding nodes and the mirror
    k["FTM"] = fo["g_stm_S"] * v("FTM") + i_ctm + cap(fo["C_FTM_F"], "FTM") + inj["FTM"]
    k["FTO"] = fo["g_sto_S"] * v("FTO") + i_cto + cap(fo["C_FTO_F"], "FTO") + inj["FTO"]
    k["MIR"] = -i_ctm + i_cbm + cap(fo["C_MIR_F"], "MIR")
    k["CCS"] = (-i_cbm + fo["gm_mir_S"] * v("MIR") + fo["gds_mim_S"] * v("CCS")
                + cap(fo["C_CCS_F"], "CCS") + cap(net["Cc_F"], "CCS", "GN") + inj["CCS"])
    k["FBO"] = (-i_cbo + fo["gm_mir_S"] * v("MIR") + fo["gds_mio_S"] * v("FBO")
                + cap(fo["C_FBO_F"], "FBO") + inj["FBO"])

    # summing nodes, joined by the floating pair
    k["XGN"] = (-i_cto + i_f + cap(s1["C_XGN_F"] + net["CXN_F"], "XGN")
                + cap(f2["Cgs_f_F"], "XGN", "GN"))
    k["XGP"] = (i_cbo - i_f + cap(s1["C_XGP_F"] + net["CXP_F"], "XGP")
                + cap(f1["Cgs_f_F"], "XGP", "GP") + (v("XGP") - v("RM")) / net["Rm_ohm"])

    # FVF2 (XGN to GN) and FVF1 (XGP to GP)
    k["D2"] = f2["g_b_S"] * v("D2") + i21 + cap(f2["C_D_F"], "D2")
    k["GN"] = (-i21 + i22 + cap(out["Cgn_F"], "GN") + cap(out["Cgd_n_F"], "GN", "OUT")
               + cap(f2["Cgs_f_F"], "GN", "XGN") + cap(net["Cc_F"], "GN", "CCS"))
    k["D1"] = f1["g_b_S"] * v("D1") - i11 + cap(f1["C_D_F"], "D1")
    k["GP"] = (i11 - i12 + cap(out["Cgp_F"], "GP") + cap(out["Cgd_p_F"], "GP", "OUT")
               + cap(f1["Cgs_f_F"], "GP", "XGP") + cap(net["Cm_F"], "GP", "RM"))
    k["RM"] = ((v("RM") - v("XGP")) / net["Rm_ohm"] + cap(net["Cm_F"], "RM", "GP")
               + cap(net["C_rm_F"], "RM"))

    # output and the two active-feedback inputs, whose RB and CB return to VMID
    k["OUT"] = (i_out + cap(CL + out["Cout_F"], "OUT") + cap(out["Cgd_n_F"], "OUT", "GN")
                + cap(out["Cgd_p_F"], "OUT", "GP") + cap(net["Ca1_F"], "OUT", "FB1")
                + cap(net["Ca2_F"], "OUT", "FB2"))
    i_rb1 = (v("FB1") - v("VMID")) / net["RB1_ohm"] + cap(net["CB1_F"], "FB1", "VMID")
    i_rb2 = (v("FB2") - v("VMID")) / net["RB2_ohm"] + cap(net["CB2_F"], "FB2", "VMID")
    k["FB1"] = i_rb1 + cap(g["C_fb1_F"], "FB1") + cap(net["Ca1_F"], "FB1", "OUT")
    k["FB2"] = i_rb2 + cap(g["C_fb2_F"], "FB2") + cap(net["Ca2_F"], "FB2", "OUT")

    # VMID: its follower's conductance with the follower's gates held
    k["VMID"] = vm["g_VMID_S"] * v("VMID") + cap(vm["C_VMID_F"], "VMID") - i_rb1 - i_rb2

    # the inputs: INP driven in the buffer, INN driven in the open loop, else tied to OUT
    k["INP"] = G_TIE * (v("INP") - (u if mode == "closed" else zero)) + cap(C_TIE, "INP")
    if mode == "open":
        k["INN"] = G_TIE * (v("INN") - u)
    elif mode == "closed":
        k["INN"] = G_TIE * (v("INN") - v("OUT"))
        k["OUT"] = k["OUT"] + G_TIE * (v("OUT") - v("INN"))
    else:
        k["INN"] = G_TIE * v("INN")
    k["INN"] = k["INN"] + cap(C_TIE, "INN")

    # tails of the four pairs
    k["TN"] = -i_n1 - i_n2 + tl["g_TN_S"] * v("TN") + cap(tl["C_TN_F"], "TN")
    k["TP"] = i_p1 + i_p2 + tl["g_TP_S"] * v("TP") + cap(tl["C_TP_F"], "TP")
    k["T2"] = -i_2a - i_2b + tl["g_T2_S"] * v("T2") + cap(tl["C_T2_F"], "T2")
    k["T1"] = i_1a + i_1b + tl["g_T1_S"] * v("T1") + cap(tl["C_T1_F"], "T1")

    # capacitances between model nodes that no element above carries
    for pair, c in lev.get("couplings", {}).items():
        a, b = pair.split("-")
        k[a] = k[a] + cap(c, a, b)
        k[b] = k[b] + cap(c, b, a)

    y = {"open": -v("OUT"), "closed": v("OUT"), "local1": -v("FB1"), "local2": -v("FB2"),
         "local1a": -v("FB1"), "local2a": -v("FB2")}[mode]
    return k, y


class _Lin:
    """Unit vectors [v | dv | u] over the node list, so that _kcl's lines read off as matrices."""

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
    """The descriptor system G v + C dv + F u = 0, y = c v of one level, load and mode."""

    def __init__(self, lev, CL, mode="open"):
        if mode not in MODES:
            raise ValueError(f"mode {mode!r} not in {MODES}")
        self.lev, self.CL, self.mode = lev, CL, mode
        self.nodes = list(NODES)
        lin = _Lin(self.nodes)
        k, y = _kcl(lev, CL, mode, lin)
        rows = np.array([k[nd] for nd in self.nodes])
        n = lin.n
        self.G, self.C, self.b = rows[:, :n], rows[:, n:2 * n], -rows[:, 2 * n]
        self.c = y[:n]
        bad = [nd for nd, cii in zip(self.nodes, np.diag(self.C)) if cii <= 0]
        if bad:
            raise ParamError(f"nodes without capacitance: {bad}")

    def freq(self, f):
        """Exact response y/u at frequencies f (Hz)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        Y = self.G[None, :, :] + 1j * TWO_PI * f[:, None, None] * self.C[None, :, :]
        x = np.linalg.solve(Y, np.broadcast_to(self.b, (len(f), len(self.b)))[:, :, None])
        return x[:, :, 0] @ self.c

    def dc_gain(self):
        return float(self.c @ np.linalg.solve(self.G, self.b))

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
        lam = lam[np.isfinite(lam) & (np.abs(lam) < 1e6)]
        return _sort_roots(lam * (1.0 / T_UNIT))

    def step_terms(self):
        """Each pole p with its term R/p in the unit step, y(t) = H(0) + sum R/p e^(p t), R the
        residue of y/u at p, from the generalised eigenvectors (time in ns)."""
        C = self.C * (1.0 / T_UNIT)
        lam, left, right = sla.eig(-self.G, C, left=True, right=True)
        terms = []
        for i in np.nonzero(np.isfinite(lam))[0]:
            v, w = right[:, i], left[:, i].conj()
            residue = (self.c @ v) * (w @ self.b) / (w @ C @ v)
            terms.append((lam[i] / T_UNIT, residue / lam[i]))
        return terms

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


def analyse_open_loop(lev, CL):
    """Open loop of the buffer at load CL: poles, zeros, A0, every UGB, worst PM (none counts
    with a right-half-plane pole)."""
    net = Network(lev, CL, "open")
    poles, zeros = net.poles(), net.zeros()
    cr, grid = crossings(net)
    pms = [_wrap180(180.0 + ph) for _, ph, _ in cr]
    n_rhp = int(np.count_nonzero(is_rhp(poles)))
    pm_raw = min(pms) if pms else float("nan")
    gms = gain_margins(grid)
    return dict(
        CL=CL, vin=lev["vin_V"], net=net, poles=poles, zeros=zeros,
        rhp_poles=n_rhp, rhp_zeros=int(np.count_nonzero(is_rhp(zeros))),
        A0=net.dc_gain(), crossings=cr, ugb=cr[0][0] if cr else float("nan"),
        pm_raw=pm_raw, pm=(0.0 if n_rhp else pm_raw),       # rule (d)
        gm_db=min(g for _, g in gms) if gms else float("inf"),
    )


def open_loop(lev, CL):
    """The buffer's open loop L(s) = -V(OUT)/V(INN), INP at AC ground, local loops closed."""
    return Network(lev, CL, "open").ss()


def closed_loop(lev, CL):
    """The unity-gain buffer V(OUT)/V(INP), INN = OUT."""
    return Network(lev, CL, "closed").ss()


def damping(poles, fmax):
    """(f_n Hz, zeta) of every complex pair with natural frequency below fmax."""
    res = []
    for r in poles:
        if r.imag > 1e-6 * abs(r) and abs(r) < TWO_PI * fmax:
            res.append((abs(r) / TWO_PI, -r.real / abs(r)))
    return res


def analyse_closed_loop(lev, CL, fmax=1e9):
    net = Network(lev, CL, "closed")
    poles = net.poles()
    pairs = damping(poles, fmax)
    return dict(CL=CL, vin=lev["vin_V"], net=net, poles=poles, dc_gain=net.dc_gain(),
                rhp_poles=int(np.count_nonzero(is_rhp(poles))), pairs=pairs,
                zeta_min=min((z for _, z in pairs), default=1.0))


def step_pairs(lev, CL, fmax=1e9):
    """Closed-loop pole pairs below fmax with their weight in the unit step, sorted by
    frequency: [(f_n Hz, zeta, residue %)], the residue being the pair's amplitude 2 |R/p| in
    % of the final value."""
    net = Network(lev, CL, "closed")
    final = abs(net.dc_gain())
    pairs = [(abs(p) / TWO_PI, -p.real / abs(p), 200.0 * abs(term) / final)
             for p, term in net.step_terms()
             if p.imag > 1e-6 * abs(p) and abs(p) < TWO_PI * fmax]
    return sorted(pairs)


def phase_terms(ol, f):
    """The phase that each pole and zero of the open loop gives at f, as the change of
    arg(1 - s/r) from DC, one row per real root or conjugate pair:
    [(kind, f0 Hz, zeta or None, rhp, deg)], poles counted negative."""
    s = 1j * TWO_PI * f
    rows = []
    for kind, roots, sign in (("pole", ol["poles"], -1.0), ("zero", ol["zeros"], 1.0)):
        for r in roots:
            if r.imag < -1e-6 * abs(r):
                continue                                # the pair's lower member
            if r.imag > 1e-6 * abs(r):
                deg = math.degrees(np.angle(1 - s / r) + np.angle(1 - s / np.conj(r)))
                zeta = -r.real / abs(r)
            else:
                deg, zeta = math.degrees(np.angle(1 - s / r.real)), None
            rows.append((kind, abs(r) / TWO_PI, zeta, bool(is_rhp(r)), sign * deg))
    return rows


def analyse_local_loop(lev, CL, which, alone=True):
    """Local loop through gma1 (which=1, PMB) or gma2 (which=2, PMP), broken at that gma's
    output, INP and INN at AC ground; alone: the other gma's output broken too, else its loop
    closed.  Loop gain T = -return/u.  PM is read at the crossings where |T| falls (T rises as
    s below the Ca-gma high-pass)."""
    net = Network(lev, CL, f"local{which}" + ("a" if alone else ""))
    cr, grid = crossings(net)
    f, H, _ = grid
    down = [(fc, ph) for fc, ph, d in cr if d == "down"]
    pms = [_wrap180(180.0 + ph) for _, ph in down]
    return dict(CL=CL, which=which, net=net, peak_gain=float(np.max(np.abs(H))),
                f_peak=float(f[np.argmax(np.abs(H))]), crossings=cr,
                pm=min(pms) if pms else float("nan"),
                f_c=down[-1][0] if down else float("nan"))


def step_response(lev, CL, t_end=100e-9, n=2001, step=1.0):
    """Small-signal step response of the closed-loop buffer: (t, vOUT) for an INP step."""
    sys_cl = closed_loop(lev, CL)
    t = np.linspace(0.0, t_end, n)
    resp = control.step_response(sys_cl, T=t)
    return np.asarray(resp.time), step * np.asarray(resp.outputs).reshape(-1)




# ---------------------------------------------------------------------------------------------
# the compensation's own figures
# ---------------------------------------------------------------------------------------------

def _nearest(roots, target):
    roots = np.asarray(roots)
    if roots.size == 0 or not np.isfinite(target):
        return complex("nan")
    return roots[np.argmin(np.abs(roots - target))]


def compensation_figures(lev):
    """The zeros and the GBW that the compensation is sized by, from their formulas.

    z3 = -1/(RB1 (Ca1 + CB1 + C_fb1)) and z1 = -1/(RB2 (Ca2 + CB2 + C_fb2)): the FB poles, which
    are zeros of the loop; with RB = 1/gma and no CB they are -gma1/Ca1 and -gma2/Ca2.
    z2 = -1/(Rm Cm) with the FVF's own output resistance beside Rm.
    GBW = gm1 / (2 pi (gma1 RB1 Ca1 + gma2 RB2 Ca2)): below z1 and z3 the two paths act as
    Miller capacitors gma RB Ca from OUT onto the summing nodes.
    """
    net, g = lev["network"], lev["gma"]
    z3 = -1.0 / (net["RB1_ohm"] * (net["Ca1_F"] + net["CB1_F"] + g["C_fb1_F"]))
    z1 = -1.0 / (net["RB2_ohm"] * (net["Ca2_F"] + net["CB2_F"] + g["C_fb2_F"]))
    f1 = lev["fvf1"]
    r_f1 = 1.0 / (f1["gm_f_S"] * (1.0 + f1["gm_s_S"] / f1["g_b_S"]))
    z2 = -1.0 / ((net["Rm_ohm"] + r_f1) * net["Cm_F"]) if net["Cm_F"] > 0 else complex("nan")
    c_eff = (gma(lev, 1) * net["RB1_ohm"] * net["Ca1_F"]
             + gma(lev, 2) * net["RB2_ohm"] * net["Ca2_F"])
    gbw = gm1(lev) / (TWO_PI * c_eff) if c_eff > 0 else float("nan")
    return dict(z1=z1, z2=z2, z3=z3, gbw=gbw, c_eff=c_eff)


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
# every load and level
# ---------------------------------------------------------------------------------------------

def evaluate(p, loads=None):
    """Open- and closed-loop figures at every load and level, against the targets."""
    sw, tg = p["sweep"], p["targets"]
    loads = sw["loads_F"] if loads is None else loads
    cases = []
    for lev in p["level"]:
        for CL in loads:
            ol = analyse_open_loop(lev, CL)
            cl = analyse_closed_loop(lev, CL, tg["zeta_fmax_Hz"])
            cases.append(dict(CL=CL, vin=lev["vin_V"], ol=ol, cl=cl))
    met = all(c["ol"]["rhp_poles"] == 0 and c["cl"]["rhp_poles"] == 0
              and c["ol"]["pm"] >= tg["pm_min_deg"] and c["cl"]["zeta_min"] >= tg["zeta_min"]
              for c in cases)
    at_load = [c["ol"]["ugb"] for c in cases if math.isclose(c["CL"], tg["ugb_load_F"])]
    ugb_min = min(at_load, default=float("nan"))
    met = met and np.isfinite(ugb_min) and ugb_min >= tg["ugb_min_Hz"]
    return dict(cases=cases, met=bool(met), ugb_at_load=ugb_min,
                pm_worst=min(c["ol"]["pm"] for c in cases),
                zeta_worst=min(c["cl"]["zeta_min"] for c in cases))


def _fmt_root(r):
    f = abs(r) / TWO_PI
    kind = "real" if abs(r.imag) <= 1e-6 * abs(r) else f"pair zeta {-r.real/abs(r):+.3f}"
    return f"{f:11.4g} Hz  {kind:<18s} {'RHP' if is_rhp(r) else ''}"


def pz_table(ol, fmax=20e9):
    lines = []
    for name, roots in (("pole", ol["poles"]), ("zero", ol["zeros"])):
        shown = [r for r in roots if r.imag >= -1e-6 * abs(r) and abs(r) < TWO_PI * fmax]
        hidden = sum(1 for r in roots if abs(r) >= TWO_PI * fmax)
        for r in shown:
            lines.append(f"    {name}  {_fmt_root(r)}")
        if hidden:
            lines.append(f"    ({hidden} {name}s above {fmax/1e9:g} GHz not shown)")
    return lines


def report(p, out=print, pz_level=1.65):
    sw, tg = p["sweep"], p["targets"]
    out(f"PELAD nodal model, {p.get('meta', {}).get('source', 'parameter file')}")
    for lev in p["level"]:
        cf = compensation_figures(lev)
        hz = lambda z: f"{abs(z)/TWO_PI/1e6:.0f} MHz"
        out(f"  {lev['vin_V']:.2f} V: gm1 {gm1(lev)*1e3:.3f} mS (n {lev['in_n1']['gm_S']*1e3:.3f},"
            f" p {lev['in_p1']['gm_S']*1e3:.3f}), gma1 {gma(lev, 1)*1e3:.3f} mS,"
            f" gma2 {gma(lev, 2)*1e3:.3f} mS, gm3 "
            f"{(lev['output']['gmn_S'] + lev['output']['gmp_S'])*1e3:.2f} mS; z1 {hz(cf['z1'])},"
            f" z3 {hz(cf['z3'])}, z2 {hz(cf['z2'])}, GBW formula {cf['gbw']/1e6:.1f} MHz")

    lev = level_at(p, pz_level)
    out(f"\nPole-zero tables of the open loop L(s) = -V(OUT)/V(INN) at {pz_level:.2f} V")
    for CL in sw["loads_F"]:
        ol = analyse_open_loop(lev, CL)
        out(f"  CL {CL*1e12:g} pF: A0 {20*math.log10(abs(ol['A0'])):.1f} dB, "
            f"RHP poles {ol['rhp_poles']}, RHP zeros {ol['rhp_zeros']}")
        for line in pz_table(ol):
            out(line)
        pm_eq, terms = pm_equation(ol)
        out(f"    PM equation {pm_eq:.1f} deg against {ol['pm_raw']:.1f} deg exact; terms: "
            + ", ".join(f"{k} {fz/1e6:.0f}M {d:+.1f}" for k, fz, _, d in terms))

    out("\nOpen loop and closed-loop buffer per load and level (PM 0 with an RHP open-loop pole)")
    out(f"  {'CL':>5s} {'level':>6s} {'A0 dB':>6s} {'RHP':>3s} {'UGB MHz':<22s} {'PM':>6s}"
        f" {'GM dB':>6s} {'zeta':>6s}  pairs below {tg['zeta_fmax_Hz']/1e9:g} GHz")
    ev = evaluate(p)
    for c in ev["cases"]:
        ol, cl = c["ol"], c["cl"]
        ugbs = ",".join(f"{fc/1e6:.1f}{'' if d == 'down' else '^'}" for fc, _, d in ol["crossings"])
        pairs = " ".join(f"{fn/1e6:.0f}M/{z:.2f}" for fn, z in cl["pairs"])
        out(f"  {c['CL']*1e12:4g}p {c['vin']:6.2f} {20*math.log10(abs(ol['A0'])):6.1f} "
            f"{ol['rhp_poles']:3d} {ugbs:<22s} {ol['pm']:6.1f} {ol['gm_db']:6.1f} "
            f"{cl['zeta_min']:6.3f}  {pairs}")
    out(f"  targets (PM >= {tg['pm_min_deg']:g} deg, UGB >= {tg['ugb_min_Hz']/1e6:g} MHz at "
        f"{tg['ugb_load_F']*1e12:g} pF, zeta >= {tg['zeta_min']:g}): "
        f"{'met' if ev['met'] else 'NOT met'}; worst PM {ev['pm_worst']:.1f} deg, worst zeta "
        f"{ev['zeta_worst']:.3f}, UGB at {tg['ugb_load_F']*1e12:g} pF {ev['ugb_at_load']/1e6:.1f} MHz")

    out(f"\nClosed-loop pairs at 2 pF below {tg['zeta_fmax_Hz']/1e9:g} GHz with their residue in the "
        f"unit step (* zeta < {tg['zeta_min']:g} with a residue of 1 % or more)")
    for lev_i in p["level"]:
        for fn, zeta, pct in step_pairs(lev_i, 2e-12, tg["zeta_fmax_Hz"]):
            mark = "*" if zeta < tg["zeta_min"] and pct >= 1.0 else " "
            out(f"  {lev_i['vin_V']:.2f} V: {fn/1e6:7.1f} MHz  zeta {zeta:.3f}  residue {pct:6.2f} % {mark}")

    out(f"\nLocal loops alone, broken at a gma output, inputs at AC ground, {pz_level:.2f} V")
    for which, name in ((1, "PMB gma1"), (2, "PMP gma2")):
        if lev["network"][f"Ca{which}_F"] <= 0:
            out(f"    {name}: no local loop (Ca{which} = 0)")
            continue
        for CL in sw["local_loads_F"]:
            ll = analyse_local_loop(lev, CL, which, alone=True)
            out(f"    {name} CL {CL*1e12:4g} pF: peak |T| {20*math.log10(ll['peak_gain']):6.1f} dB,"
                f" last falling 0 dB at {ll['f_c']/1e6:6.0f} MHz, PM {ll['pm']:6.1f} deg")

    out("\nPoles of the gma paths against the PMP loop's crossing at 2 pF (three times above it)")
    for lev in p["level"]:
        ll = analyse_local_loop(lev, 2e-12, 2, alone=True) if lev["network"]["Ca2_F"] > 0 else None
        f_c = ll["f_c"] if ll else float("nan")
        for name, f in path_poles(lev).items():
            ok = "yes" if f >= 3 * f_c else "no"
            out(f"  {lev['vin_V']:.2f} V: {name:<5s} {f/1e6:7.0f} MHz against 3 x {f_c/1e6:.0f} MHz: {ok}")
    return ev


def path_poles(lev):
    """z1, z3 and the folding nodes' poles (the cascode's conductance over the node's
    capacitance) that the gma currents pass."""
    cf, fo = compensation_figures(lev), lev["folding"]
    return {"z1": abs(cf["z1"]) / TWO_PI, "z3": abs(cf["z3"]) / TWO_PI,
            "FTM": fo["g_ctm_S"] / (TWO_PI * fo["C_FTM_F"]),
            "FTO": fo["g_cto_S"] / (TWO_PI * fo["C_FTO_F"]),
            "CCS": fo["g_cbm_S"] / (TWO_PI * (fo["C_CCS_F"] + lev["network"]["Cc_F"])),
            "FBO": fo["g_cbo_S"] / (TWO_PI * fo["C_FBO_F"]),
            "MIR": fo["gm_mir_S"] / (TWO_PI * fo["C_MIR_F"])}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.smallsignal",
                                 description="PELAD nodal model: tables of a fit file")
    ap.add_argument("params", help="fit file (model/fit/CORNER.toml)")
    args = ap.parse_args(argv)
    report(load_params(args.params))
    return 0


if __name__ == "__main__":
    sys.exit(main())
