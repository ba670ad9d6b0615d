"""PELAD large-signal fit"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import fit, ngspice
from model.extract import ExtractError, read_wrdata, read_wrdata_runs

ROOT = Path(__file__).resolve().parents[1]
LEVEL = 1.65
PAIR_ROLES = ("in_n1", "in_n2", "in_p1", "in_p2")
POINT = {"v_gn": "xamp.xcore.gn", "v_gp": "xamp.xcore.gp", "v_out": "out", "v_vmid": "xamp.vmid"}

# sweeps, V
SWEEP = (0.55, 2.75, 0.05)      # the buffer's input level, and INP in the two-gate sweep
INN_STEP = 0.1                  # INN in the two-gate sweep
GATE_STEP = 0.01                # the output devices' gates
GATE_TOP = 3.6                  # the highest supply of the corners
VMID_SPAN, VMID_STEP = 0.4, 0.002   # VMID about its operating point

# the copy of the input stage: its ports after INP and INN, held at the buffer's levels
INPUT_HELD = ("nb", "nc", "pb", "pc", "ps", "xgn", "xgp", "ccs", "ftm", "fto", "fbo")
COPY_INSTANCE = "xcin"


class LargeSignalError(RuntimeError):
    """A simulation failed, or a value that the time model needs is missing or impossible."""


@dataclass
class LargeSignal:
    """What the time model takes beyond the linear network, at one corner.

    - Against the buffer's input level vin_V: each input pair's tail current, the gm of its
      INP-side device, and the DC error v(OUT) - v(INP).
    - Each input pair's tail current with its two gates apart (rows INN, columns INP), from a
      copy of the input stage held at the buffer's levels, because the steering follows the
      higher gate on the nMOS side and the lower one on the pMOS side.
    - The gma pairs' tails at 1.65 V.
    - Each output device's current against its gate voltage (NMOS drain current, PMOS source
      current), its drain at the buffer's output level.
    - The current that VMID's follower pair sources into VMID against VMID, its gates at their
      operating points (VMID's capacitance is the network's).
    - In points, for each fitted level, the operating point of the output gates, OUT and VMID.
    """
    vin_V: np.ndarray
    i_tail_n_A: np.ndarray
    i_tail_p_A: np.ndarray
    gm_n_S: np.ndarray
    gm_p_S: np.ndarray
    error_V: np.ndarray
    inn_V: np.ndarray
    inp_V: np.ndarray
    i_tail_n_2d_A: np.ndarray
    i_tail_p_2d_A: np.ndarray
    i_tail_gma1_A: float
    i_tail_gma2_A: float
    gate_V: np.ndarray
    i_out_n_A: np.ndarray
    i_out_p_A: np.ndarray
    vmid_V: np.ndarray
    i_vmid_A: np.ndarray
    points: dict

    def check(self):
        arrays = ("vin_V", "i_tail_n_A", "i_tail_p_A", "gm_n_S", "gm_p_S", "error_V")
        n = len(self.vin_V)
        if n < 3 or any(len(getattr(self, a)) != n for a in arrays):
            raise LargeSignalError("the level sweep's arrays differ in length or are too short")
        if np.any(np.diff(self.vin_V) <= 0) or np.any(np.diff(self.gate_V) <= 0):
            raise LargeSignalError("a sweep does not increase")
        for name in arrays + ("gate_V", "i_out_n_A", "i_out_p_A"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise LargeSignalError(f"{name} holds a value that is not finite")
        shape = (len(self.inn_V), len(self.inp_V))
        if self.i_tail_n_2d_A.shape != shape or self.i_tail_p_2d_A.shape != shape \
                or not (np.all(np.isfinite(self.i_tail_n_2d_A))
                        and np.all(np.isfinite(self.i_tail_p_2d_A))):
            raise LargeSignalError("the input stage's two-gate sweep is garbled")
        if len(self.vmid_V) != len(self.i_vmid_A) or np.any(np.diff(self.vmid_V) <= 0) \
                or not np.all(np.isfinite(self.i_vmid_A)):
            raise LargeSignalError("VMID's follower sweep is garbled")
        if not self.points:
            raise LargeSignalError("no operating point")
        for level, point in self.points.items():
            if set(point) != set(POINT) or not all(np.isfinite(list(point.values()))):
                raise LargeSignalError(f"the operating point at {level} V is incomplete")
            if not self.vmid_V[0] < point["v_vmid"] < self.vmid_V[-1]:
                raise LargeSignalError("VMID's operating point is outside its sweep")
            if not self.gate_V[0] <= min(point["v_gn"], point["v_gp"]) \
                    <= max(point["v_gn"], point["v_gp"]) <= self.gate_V[-1]:
                raise LargeSignalError("an output gate's operating point is outside the sweep")
        if np.any(np.diff(self.i_vmid_A) > 1e-9):
            raise LargeSignalError("VMID's follower sources more current as VMID rises")
        for name in ("i_tail_gma1_A", "i_tail_gma2_A"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise LargeSignalError(f"{name} is not finite")
        if self.i_tail_gma1_A <= 0 or self.i_tail_gma2_A <= 0:
            raise LargeSignalError("a gma tail carries no current")
        if np.any(self.i_tail_n_A < 0) or np.any(self.i_tail_p_A < 0):
            raise LargeSignalError("a negative tail current")
        if not (np.max(self.i_tail_n_A + self.i_tail_p_A) > 0):
            raise LargeSignalError("the input pairs carry no current")
        if np.any(np.diff(self.i_out_n_A) < -1e-9) or np.any(np.diff(self.i_out_p_A) > 1e-9):
            raise LargeSignalError("an output device's current is not monotonic in its gate")
        return self


# ---------------------------------------------------------------------------------------------
# the decks
# ---------------------------------------------------------------------------------------------

def inn_grid():
    lo, hi, _ = SWEEP
    return np.round(np.arange(lo, hi + INN_STEP / 2, INN_STEP), 6)


def copy_path(path):
    """A device of the buffer's input stage in the copy (xamp.xin.xmn1 to xcin.xmn1)."""
    prefix = "xamp.xin."
    if not path.startswith(prefix):
        raise LargeSignalError(f"{path} is not in the input stage")
    return COPY_INSTANCE + "." + path[len(prefix):]


def _card(name, nets, kind, params):
    return f"{name} {' '.join(nets)} {kind} " + " ".join(f"{k}={v}" for k, v in params.items())


def write_decks(folder, header, netlist_path, devices, op):
    """Two decks: a dc sweep of the buffer's input level, and copies of the input stage, the
    output devices and VMID's follower pair, each swept alone about the buffer's operating
    point at 1.65 V."""
    roles = fit.find_roles(devices, PAIR_ROLES + ("out_n", "out_p", "vmid_n", "vmid_p"))
    params = {path: p for path, _, _, p in devices}
    v_out, v_a, v_b, v_mid = (op_volts(op, net) for net in ("out", "xamp.xbias.va",
                                                              "xamp.xbias.vb", "xamp.vmid"))
    held = {port: op_volts(op, f"xamp.{port}") for port in INPUT_HELD}
    lo, hi, step = SWEEP

    # the buffer over its input level
    saves = ["v(src)", "v(out)"]
    for role in PAIR_ROLES:
        for path, kind, _ in roles[role]:
            name = fit.ngspice_name(path, kind)
            saves += [f"@{name}[ids]", f"@{name}[gm]"]
    buffer = f"""* model: the buffer over its input level
.include {header}
.include {netlist_path}
.include {ROOT}/spice/pelad_amp.spice
{fit.buffer_cards(LEVEL)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
dc VSRC {lo} {hi} {step}
wrdata sweep_level.txt {" ".join(saves)}
.endc
.end
"""

    # Copies of the blocks alone, each finger with its own junction areas: the output fingers
    # with their drains at the buffer's output level, VMID's pair with its gates at theirs, and
    # the input stage with every other port held at the buffer's level.
    copies, pair_saves = [], []
    for k, (path, kind, _) in enumerate(roles["out_n"]):
        copies.append(_card(f"XCN{k}", ["dn", "gn", "0", "0"], kind, params[path]))
    for k, (path, kind, _) in enumerate(roles["out_p"]):
        copies.append(_card(f"XCP{k}", ["dp", "gp", "vdd", "vdd"], kind, params[path]))
    for k, (path, kind, _) in enumerate(roles["vmid_n"]):
        copies.append(_card(f"XVN{k}", ["vdd", "va", "vm", "0"], kind, params[path]))
    for k, (path, kind, _) in enumerate(roles["vmid_p"]):
        copies.append(_card(f"XVP{k}", ["0", "vb", "vm", "vm"], kind, params[path]))
    copies += [f"VH{port} h{port} 0 {v:.6f}" for port, v in held.items()]
    copies.append(f"{COPY_INSTANCE} vdd 0 cinp cinn "
                  + " ".join("h" + port for port in INPUT_HELD) + " pelad_input")
    for role in PAIR_ROLES:
        for path, kind, _ in roles[role]:
            pair_saves.append(f"@{fit.ngspice_name(copy_path(path), kind)}[ids]")
    two_gate = "\n".join(f"alter VCN dc={vn:.3f}\ndc VCP {lo} {hi} {step}\n"
                          f"wrdata sweep_pairs.txt {' '.join(pair_saves)}" for vn in inn_grid())
    blocks = f"""* model: blocks of the buffer alone
.include {header}
.include {netlist_path}
VDD vdd 0 {{vdd}}
VDN dn 0 {v_out:.6f}
VGN gn 0 0
VDP dp 0 {v_out:.6f}
VGP gp 0 0
VVA va 0 {v_a:.6f}
VVB vb 0 {v_b:.6f}
VVM vm 0 {v_mid:.6f}
VCP cinp 0 {LEVEL}
VCN cinn 0 {LEVEL}
{chr(10).join(copies)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdn) i(vdp) i(vvm) {" ".join(pair_saves)}
dc VGN 0 {GATE_TOP} {GATE_STEP}
wrdata sweep_out_n.txt i(vdn)
dc VGP 0 {GATE_TOP} {GATE_STEP}
wrdata sweep_out_p.txt i(vdp)
dc VVM {v_mid - VMID_SPAN:.6f} {v_mid + VMID_SPAN:.6f} {VMID_STEP}
wrdata sweep_vmid.txt i(vvm)
set appendwrite
{two_gate}
.endc
.end
"""
    paths = []
    for name, text in (("largesignal_buffer.sp", buffer), ("largesignal_blocks.sp", blocks)):
        path = Path(folder) / name
        path.write_text(text)
        paths.append(path)
    stale = Path(folder) / "sweep_pairs.txt"
    if stale.exists():
        stale.unlink()
    return paths, roles


def op_volts(op, net):
    key = f"v({net})"
    if key not in op:
        raise LargeSignalError(f"no voltage {key} in the operating point")
    return op[key]


# ---------------------------------------------------------------------------------------------
# reading the sweeps
# ---------------------------------------------------------------------------------------------

def _role_sum(rec, roles, role, param, sweep="the level sweep", place=lambda path: path):
    """The sum over a role's fingers of |param|, each finger found at place(its path)."""
    total = 0.0
    for path, kind, _ in roles[role]:
        key = f"@{fit.ngspice_name(place(path), kind)}[{param}]"
        if key not in rec.vectors:
            raise LargeSignalError(f"no vector {key} in {sweep}")
        total = total + np.abs(rec.vectors[key])
    return total


def read_sweeps(folder, roles, ops, gma_tails):
    """The LargeSignal record from the sweep files and the operating point at 1.65 V."""
    folder = Path(folder)
    try:
        rec = read_wrdata(folder / "sweep_level.txt", ["v(src)", "v(out)"])
        out_n = read_wrdata(folder / "sweep_out_n.txt")
        out_p = read_wrdata(folder / "sweep_out_p.txt")
        vmid = read_wrdata(folder / "sweep_vmid.txt")
        pairs = read_wrdata_runs(folder / "sweep_pairs.txt")
    except ExtractError as err:
        raise LargeSignalError(str(err)) from None
    vin = np.asarray(rec.vectors["v(src)"], float)

    # NMOS drain current, PMOS source current, both out of their drain sources
    i_n = -np.asarray(list(out_n.vectors.values())[0], float)
    i_p = np.asarray(list(out_p.vectors.values())[0], float)
    if not np.allclose(out_n.scale, out_p.scale):
        raise LargeSignalError("the two gate sweeps have different grids")

    grid = inn_grid()
    if len(pairs) != len(grid):
        raise LargeSignalError(f"{len(pairs)} runs of the two-gate sweep, {len(grid)} expected")

    def copy_sum(run, role):
        return _role_sum(run, roles, role, "ids", "the two-gate sweep", copy_path)

    inp = np.asarray(pairs[0].scale, float)
    if any(run.scale.shape != inp.shape or not np.allclose(run.scale, inp) for run in pairs):
        raise LargeSignalError("the two-gate sweep's runs have different INP grids")
    tail_n = np.array([copy_sum(run, "in_n1") + copy_sum(run, "in_n2") for run in pairs])
    tail_p = np.array([copy_sum(run, "in_p1") + copy_sum(run, "in_p2") for run in pairs])

    large = LargeSignal(
        vin_V=vin,
        i_tail_n_A=_role_sum(rec, roles, "in_n1", "ids") + _role_sum(rec, roles, "in_n2", "ids"),
        i_tail_p_A=_role_sum(rec, roles, "in_p1", "ids") + _role_sum(rec, roles, "in_p2", "ids"),
        gm_n_S=_role_sum(rec, roles, "in_n1", "gm"),
        gm_p_S=_role_sum(rec, roles, "in_p1", "gm"),
        error_V=np.asarray(rec.vectors["v(out)"], float) - vin,
        i_tail_gma1_A=gma_tails[0], i_tail_gma2_A=gma_tails[1],
        gate_V=np.asarray(out_n.scale, float), i_out_n_A=i_n, i_out_p_A=i_p,
        points={level: {key: op_volts(op, net) for key, net in POINT.items()}
                for level, op in ops.items()},
        inn_V=grid, inp_V=inp, i_tail_n_2d_A=tail_n, i_tail_p_2d_A=tail_p,
        vmid_V=np.asarray(vmid.scale, float),
        i_vmid_A=np.asarray(list(vmid.vectors.values())[0], float),
    )
    return large.check()


def gma_tail(op, devices, role_a, role_b):
    """A gma pair's tail current: the sum of both sides' drain currents at the operating point."""
    roles = fit.find_roles(devices, (role_a, role_b))
    total = 0.0
    for role in (role_a, role_b):
        for path, kind, _ in roles[role]:
            key = f"@{fit.ngspice_name(path, kind)}[ids]"
            if key not in op:
                raise LargeSignalError(f"no {key} in the operating point")
            total += abs(op[key])
    return total


def measure(folder, header, netlist_path, devices, ops):
    """Run the sweeps through signoff's header and netlist and read them; ops holds the
    operating point of each fitted level, and the sweeps are taken about the one at 1.65 V."""
    if LEVEL not in ops:
        raise LargeSignalError(f"no operating point at {LEVEL} V")
    op = ops[LEVEL]
    decks, roles = write_decks(folder, header, netlist_path, devices, op)
    for deck in decks:
        ngspice.run(deck, folder, 10)
    tails = (gma_tail(op, devices, "gma1a", "gma1b"), gma_tail(op, devices, "gma2a", "gma2b"))
    return read_sweeps(folder, roles, ops, tails)
