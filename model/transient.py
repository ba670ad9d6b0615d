"""PELAD model in time"""

import math
from dataclasses import dataclass

import control
import numpy as np
import scipy.linalg as sla
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import root

from model.smallsignal import NODES, Network

NS = 1e-9               # the integrator's time unit, for conditioning
GRID_V = 1e-3           # output-device law resampled at 1 mV for a cheap interpolation
DC_TOL_A = 1e-12        # largest current residual of an operating point


class TransientError(RuntimeError):
    """The time model can't be built or integrated."""


def pair_current(i_tail, gm, vd):
    """Deviation of one side's current of a differential pair from its half tail.

    i = (I_tail / 2) tanh(gm vd / I_tail): the slope at balance is gm / 2, the side's own share,
    and the side never gives more than half its tail either way. A pair with no tail gives none.
    """
    if i_tail <= 0.0:
        return 0.0
    return 0.5 * i_tail * math.tanh(gm * vd / i_tail)


def bilinear(ys, xs, table, y, x):
    """table[i, j] at (ys[i], xs[j]) interpolated at (y, x), held at the edges."""
    i = min(max(int(np.searchsorted(ys, y)) - 1, 0), len(ys) - 2)
    j = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    a = min(max((y - ys[i]) / (ys[i + 1] - ys[i]), 0.0), 1.0)
    b = min(max((x - xs[j]) / (xs[j + 1] - xs[j]), 0.0), 1.0)
    return float((1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1])
                 + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1]))


@dataclass
class Source:
    """The input's deviation u(t) from the level, with du/dt, and the instants where du/dt jumps."""
    u: callable
    du: callable
    breaks: tuple


def pwl(times, values, level):
    """A piecewise-linear source, given in absolute volts, as a deviation from level."""
    t = np.asarray(times, float)
    v = np.asarray(values, float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise TransientError("pwl: times must increase and match the values")
    slope = np.diff(v) / np.diff(t)

    def u(x):
        return float(np.interp(x, t, v))

    def du(x):
        k = int(np.searchsorted(t, x, side="right")) - 1
        return float(slope[k]) if 0 <= k < slope.size else 0.0

    return Source(u, du, tuple(t))


def sine(amplitude, freq, level, offset=0.0):
    """A sine about level + offset, starting at its mid value."""
    w = 2.0 * math.pi * freq
    return Source(lambda x: offset + amplitude * math.sin(w * x),
                  lambda x: amplitude * w * math.cos(w * x), ())


class Circuit:
    """C dz/dt + G z + g_u u + c_u du/dt + N(z, u) = 0 in time, z the nodes' deviations from
    an operating point, u the source's deviation from its level."""

    def __init__(self, nodes, G, C, g_u, c_u):
        self.nodes = list(nodes)
        self.k = {n: i for i, n in enumerate(self.nodes)}
        self.G, self.C = np.asarray(G, float), np.asarray(C, float)
        self.g_u, self.c_u = np.asarray(g_u, float), np.asarray(c_u, float)
        n = len(self.nodes)
        if self.G.shape != (n, n) or self.C.shape != (n, n) or self.g_u.shape != (n,) \
                or self.c_u.shape != (n,):
            raise TransientError("the matrices do not match the node list")
        if not (np.all(np.isfinite(self.G)) and np.all(np.isfinite(self.C))):
            raise TransientError("a matrix element is not finite")

    def nonlinear(self, z, u):
        """N(z, u): each large-signal element's current leaving a node, less its linear part."""
        return np.zeros(len(self.nodes))

    def residual(self, z, u, du=0.0, dz=None):
        r = self.G @ z + self.g_u * u + self.c_u * du + self.nonlinear(z, u)
        return r if dz is None else r + self.C @ dz

    def operating_point(self, u):
        """The state at rest with the input held at u."""
        z0 = -np.linalg.solve(self.G, self.g_u * u)
        scale = 1e3
        sol = root(lambda z: scale * self.residual(z, u), z0, method="hybr", tol=1e-14)
        worst = float(np.max(np.abs(self.residual(sol.x, u))))
        if not sol.success and worst > DC_TOL_A:
            raise TransientError(f"no operating point at u = {u:+.3f} V: {sol.message}")
        if worst > DC_TOL_A:
            raise TransientError(f"operating point at u = {u:+.3f} V leaves {worst:.3g} A")
        return sol.x

    def run(self, source, t_end, dt, rtol=1e-7, atol=1e-9):
        """The instants 0, dt, ..., t_end and every node's deviation there, from rest at
        source.u(0)."""
        t_out = np.minimum(np.arange(0.0, t_end + dt / 2, dt), t_end)
        z = self.operating_point(source.u(0.0))
        cuts = sorted({0.0, t_end, *(b for b in source.breaks if 0.0 < b < t_end)})
        A = self.G
        try:
            Ci = np.linalg.inv(self.C)
        except np.linalg.LinAlgError:
            raise TransientError("the capacitance matrix is singular") from None

        def rhs(tau, y, a, b):
            t = tau * NS
            u = source.u(t)
            # du/dt of the segment itself, also at its closing instant
            du = source.du(min(t, b - 1e-6 * (b - a)))
            return -NS * (Ci @ (A @ y + self.g_u * u + self.c_u * du + self.nonlinear(y, u)))

        states = np.empty((len(self.nodes), t_out.size))
        for a, b in zip(cuts[:-1], cuts[1:]):
            inside = (t_out >= a) & (t_out < b) if b < t_end else (t_out >= a)
            grid = np.union1d(np.minimum(t_out[inside] / NS, b / NS), [b / NS])
            sol = solve_ivp(rhs, (a / NS, b / NS), z, method="Radau", rtol=rtol, atol=atol,
                            t_eval=grid, args=(a, b))
            if sol.status != 0 or sol.t.size != grid.size:
                raise TransientError(f"the integration stopped near {sol.t[-1]:g} ns: "
                                     f"{sol.message}")
            states[:, inside] = sol.y[:, :np.count_nonzero(inside)]
            z = sol.y[:, -1]
        return t_out, states

class TimeModel(Circuit):
    """The nodal network of one level in time, as a unity-gain buffer.

    INP is the source and INN is OUT, so both leave the state and the network's ties go. With z
    the nodes' deviations from the level's operating point, the KCL reads

        C dz/dt + G z + g_u u + c_u du/dt + N(z, u) = 0

    where N holds each large-signal element's current less its linear part, so the model
    linearised at the level is the network, with VMID's conductance from its follower's sweep.
    The elements:

    - each input pair: (I_tail/2) tanh(gm (vd + e) / I_tail) a side, I_tail read with the two
      gates apart, gm and the buffer's DC error e at the common mode, and the tail's own change
      split over both sides;
    - each gma pair: the same law on its FB node against VMID, with its own tail;
    - each output device: its current against its gate voltage from the device sweep;
    - VMID's follower: the current that it sources against VMID.

    With mode 'open' INP is at AC ground and INN is the source, for the loop gain alone.
    """

    def __init__(self, lev, large, CL, level, mode="buffer"):
        if mode not in ("buffer", "open"):
            raise TransientError(f"mode {mode!r} is neither 'buffer' nor 'open'")
        if not math.isclose(lev["vin_V"], level, abs_tol=1e-6):
            raise TransientError(f"the network is fitted at {lev['vin_V']} V, not {level} V")
        self.level, self.large = level, large
        if level not in large.points:
            raise TransientError(f"no operating point at {level} V")
        self.point = point = large.points[level]
        self.mode = mode
        net = Network(lev, CL, "closed" if mode == "buffer" else "open")
        full = {n: i for i, n in enumerate(NODES)}
        nodes = [n for n in NODES if n not in ("INP", "INN")]
        keep = {n: i for i, n in enumerate(nodes)}

        # Reduce the ties. As a buffer, INN's row joins OUT's, INN is OUT and INP is the source;
        # as the open loop, INP is at AC ground and INN is the source.
        rows = np.zeros((len(nodes), len(NODES)))
        cols = np.zeros((len(NODES), len(nodes)))
        for n, i in keep.items():
            rows[i, full[n]] = 1.0
            cols[full[n], i] = 1.0
        source = "INP"
        if mode == "buffer":
            rows[keep["OUT"], full["INN"]] = 1.0
            cols[full["INN"], keep["OUT"]] = 1.0
        else:
            source = "INN"
        G = rows @ net.G @ cols
        C = rows @ net.C @ cols
        g_u = rows @ net.G[:, full[source]]
        c_u = rows @ net.C[:, full[source]]

        super().__init__(nodes, G, C, g_u, c_u)

        # linear parts that N takes back out
        self.gm_n0 = lev["in_n1"]["gm_S"]
        self.gm_p0 = lev["in_p1"]["gm_S"]
        self.gma1 = lev["gma1a"]["gm_S"]
        self.gma2 = lev["gma2a"]["gm_S"]

        # level-dependent input stage, error relative to the level's own
        self.vin = np.asarray(large.vin_V, float)
        self.e0 = float(np.interp(level, self.vin, large.error_V))

        # output devices on a fine grid, with the law's own slope at the operating point
        gate = np.arange(large.gate_V[0], large.gate_V[-1] + GRID_V / 2, GRID_V)
        self.gate = gate
        law_n = PchipInterpolator(large.gate_V, large.i_out_n_A)
        law_p = PchipInterpolator(large.gate_V, large.i_out_p_A)
        self.i_n, self.i_p = law_n(gate), law_p(gate)
        self.n0 = (float(law_n(point["v_gn"])), float(law_n(point["v_gn"], 1)))
        self.p0 = (float(law_p(point["v_gp"])), float(law_p(point["v_gp"], 1)))
        h = 0.01
        self.tail0 = []
        for table in (large.i_tail_n_2d_A, large.i_tail_p_2d_A):
            at = lambda vp, vn: bilinear(large.inn_V, large.inp_V, table, vn, vp)
            self.tail0.append((at(level, level),
                               (at(level + h, level) - at(level - h, level)) / (2 * h),
                               (at(level, level + h) - at(level, level - h)) / (2 * h)))
        # VMID's follower: its law's slope in G in place of the fitted conductance, the rest in N
        law_m = PchipInterpolator(large.vmid_V, large.i_vmid_A)
        self.vmid0 = (float(law_m(point["v_vmid"])), float(law_m(point["v_vmid"], 1)))
        m = self.k["VMID"]
        self.G[m, m] -= lev["vmid"]["g_VMID_S"] + self.vmid0[1]

    # -- large-signal elements ------------------------------------------------------------------

    def input_stage(self, vinp, vinn):
        """Tail currents with the gates apart, and each side's gm and the DC error at the
        common mode, all at absolute gate voltages."""
        L = self.large
        vcm = 0.5 * (vinp + vinn)
        return (bilinear(L.inn_V, L.inp_V, L.i_tail_n_2d_A, vinn, vinp),
                bilinear(L.inn_V, L.inp_V, L.i_tail_p_2d_A, vinn, vinp),
                float(np.interp(vcm, self.vin, L.gm_n_S)),
                float(np.interp(vcm, self.vin, L.gm_p_S)),
                float(np.interp(vcm, self.vin, L.error_V)) - self.e0)

    def nonlinear(self, z, u):
        k, L = self.k, self.large
        n = np.zeros(len(self.nodes))
        out = z[k["OUT"]]
        vd = u - out
        i_tn, i_tp, gn, gp, err = self.input_stage(self.level + u, self.level + out)

        # input pairs: nMOS into FTO and FTM, pMOS out of FBO and CCS
        dn = pair_current(i_tn, gn, vd + err) - 0.5 * self.gm_n0 * vd
        dp = pair_current(i_tp, gp, -(vd + err)) + 0.5 * self.gm_p0 * vd
        n[k["FTO"]] += dn
        n[k["FTM"]] -= dn
        n[k["FBO"]] -= dp
        n[k["CCS"]] += dp

        # the tails' own change, half to each side, less its slope at the operating point
        cn = i_tn - self.tail0[0][0] - self.tail0[0][1] * u - self.tail0[0][2] * out
        cp = i_tp - self.tail0[1][0] - self.tail0[1][1] * u - self.tail0[1][2] * out
        n[k["FTO"]] += 0.5 * cn
        n[k["FTM"]] += 0.5 * cn
        n[k["FBO"]] -= 0.5 * cp
        n[k["CCS"]] -= 0.5 * cp

        # gma pairs, driven from FB2 and FB1 against VMID
        e2, e1 = z[k["FB2"]] - z[k["VMID"]], z[k["FB1"]] - z[k["VMID"]]
        d2 = pair_current(L.i_tail_gma2_A, self.gma2, e2) - 0.5 * self.gma2 * e2
        d1 = pair_current(L.i_tail_gma1_A, self.gma1, -e1) + 0.5 * self.gma1 * e1
        n[k["FTM"]] += d2
        n[k["FTO"]] -= d2
        n[k["CCS"]] -= d1
        n[k["FBO"]] += d1

        # output pair: NMOS sinks from OUT, PMOS sources into it
        vgn, vgp = z[k["GN"]], z[k["GP"]]
        i_n = np.interp(self.point["v_gn"] + vgn, self.gate, self.i_n) - self.n0[0] - self.n0[1] * vgn
        i_p = np.interp(self.point["v_gp"] + vgp, self.gate, self.i_p) - self.p0[0] - self.p0[1] * vgp
        n[k["OUT"]] += i_n - i_p

        # VMID's follower pair sources into VMID
        vm = z[k["VMID"]]
        n[k["VMID"]] -= (np.interp(self.point["v_vmid"] + vm, L.vmid_V, L.i_vmid_A)
                         - self.vmid0[0] - self.vmid0[1] * vm)
        return n

    def out(self, states):
        """OUT in volts from the states."""
        return self.point["v_out"] + states[self.k["OUT"]]

    # -- the open loop, linearised ----------------------------------------------------------------

    def _open(self):
        if self.mode != "open":
            raise TransientError("the loop gain needs the model built with mode='open'")
        return self.k["OUT"]

    def loop(self, f):
        """T = -V(OUT)/V(INN) at the frequencies f (Hz), INP at AC ground."""
        j = self._open()
        f = np.atleast_1d(np.asarray(f, float))
        T = np.empty(f.size, complex)
        for i, fi in enumerate(f):
            w = 2j * math.pi * fi
            T[i] = np.linalg.solve(self.G + w * self.C, self.g_u + w * self.c_u)[j]
        return T

    def ss(self):
        """The open loop as a python-control state space. With x = z + C^-1 c_u u the input's
        derivative leaves the equations."""
        j = self._open()
        Ci = np.linalg.inv(self.C)
        shift = Ci @ self.c_u
        A = -Ci @ self.G
        B = (Ci @ (self.G @ shift - self.g_u))[:, None]
        out = np.zeros((1, len(self.nodes)))
        out[0, j] = -1.0
        return control.ss(A, B, out, shift[j])

    def poles(self):
        """Poles of the linearised model, as generalised eigenvalues (time in ns), because
        -C^-1 G loses the dominant pole among poles twelve decades above it."""
        lam = sla.eigvals(-self.G, self.C / NS)
        return lam[np.isfinite(lam)] / NS

    def zeros(self):
        """Zeros of T: where [[G + sC, g_u + s c_u], [OUT, 0]] is singular (time in ns for
        conditioning)."""
        n, j = len(self.nodes), self._open()
        M, N = np.zeros((n + 1, n + 1)), np.zeros((n + 1, n + 1))
        M[:n, :n], M[:n, n], M[n, j] = self.G, self.g_u, 1.0
        N[:n, :n], N[:n, n] = self.C / NS, self.c_u / NS
        lam = sla.eigvals(-M, N)
        return lam[np.isfinite(lam) & (np.abs(lam) < 1e6)] / NS
