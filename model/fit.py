"""PELAD model fit"""

import argparse
import os
import re
import sys
from pathlib import Path

from model import netlist, ngspice, sources

ROOT = Path(__file__).resolve().parents[1]
LEVELS = (0.65, 1.65, 2.65)
# the fit deck's nets on pelad_amp's ports, in their order
TOP = ["vdd", "0", "vddl", "src", "inn", "out", "ibias", "en", "en_n", "hold", "hold_n"]

# Device roles (model/netlist.py ROLES) that the network's transconductances come from. MOS
# roles read gm, gmb, gds, summed over their fingers; the rest read what their line says.
MOS = ("in_n1", "in_n2", "in_p1", "in_p2", "src_tm", "src_to", "fold_tm", "fold_to", "cas_tm",
       "cas_to", "mir_m", "mir_o", "cas_bm", "cas_bo", "float_n", "float_p", "fvf2_f", "fvf2_s",
       "fvf2_b", "fvf1_f", "fvf1_s", "fvf1_b", "out_n", "out_p", "gma2a", "gma2b", "gma1a",
       "gma1b")
PAIRS = ("in_n1", "in_n2", "in_p1", "in_p2", "gma2a", "gma2b", "gma1a", "gma1b")
MOS_PARAMS = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd", "cjs", "cdb",
              "csb", "ids")

# The model's nodes as nets of the buffer, in pelad_amp's own nets; an extracted core's inner
# nets (xamp.xcore.xfvf_d2) compare equal to the schematic's (xamp.xcore.xfvf.d2).
NETS = {
    "XGN": "xamp.xgn", "XGP": "xamp.xgp", "FTM": "xamp.ftm", "FTO": "xamp.fto",
    "MIR": "xamp.xin.mir", "CCS": "xamp.ccs", "FBO": "xamp.fbo", "D2": "xamp.xcore.xfvf.d2",
    "GN": "xamp.xcore.gn", "D1": "xamp.xcore.xfvf.d1", "GP": "xamp.xcore.gp",
    "RM": "xamp.xcore.rmc", "OUT": "out", "FB1": "xamp.xcore.fb1", "FB2": "xamp.xcore.fb2",
    "VMID": "xamp.vmid",
    "TN": "xamp.xin.tn", "TP": "xamp.xin.tp", "T2": "xamp.xcore.xgma.t2", "T1": "xamp.xcore.xgma.t1",
    "INN": "inn", "INP": "inp",
}
# Capacitors and resistors of the compensation network, by role. The core has no CB2.
NETWORK_C = {"Cc_F": "cc", "CXN_F": "cxn", "CXP_F": "cxp", "Cm_F": "cm", "Ca1_F": "ca1",
             "CB1_F": "cb1", "Ca2_F": "ca2"}
NETWORK_R = {"Rm_ohm": "rm", "RB1_ohm": "rb1", "RB2_ohm": "rb2"}
# Couplings between model nodes that the network carries as elements of their own
COUPLED = {frozenset(("XGN", "GN")), frozenset(("XGP", "GP")), frozenset(("GN", "OUT")),
           frozenset(("GP", "OUT"))}


class FitError(RuntimeError):
    """A simulation failed, or its output lacks a value that the fit needs."""


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (50f, 1.5p, 2meg)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not m:
        raise FitError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


# ---------------------------------------------------------------------------------------------
# the flattened buffer
# ---------------------------------------------------------------------------------------------

read_subckts = netlist.read_subckts
flatten = netlist.flatten


def ngspice_name(path, kind):
    """ngspice's name of a kit device's inner element."""
    try:
        return netlist.ngspice_name(path, kind)
    except netlist.NetlistError as err:
        raise FitError(str(err)) from None


def find_roles(devices, names):
    """role -> [(path, kind, swapped)] of each role's fingers."""
    try:
        return {name: netlist.role(devices, name) for name in names}
    except netlist.NetlistError as err:
        raise FitError(str(err)) from None


def terminal_nets(devices):
    """The nets on a MOS drain or source, whose voltages orient the devices."""
    nets = []
    for _, kind, conns, _ in devices:
        if kind in netlist.MOS:
            nets += [conns[0], conns[2]]
    return list(dict.fromkeys(nets))


# ---------------------------------------------------------------------------------------------
# the deck and its output
# ---------------------------------------------------------------------------------------------

def buffer_cards(source):
    """The buffer in run mode with INN on OUT, fed as the benches feed it: supplies, 10 uA into
    IBIAS from VDD, and the input source's value."""
    return f"""VDD vdd 0 {{vdd}}
VL vddl 0 {{vddl}}
VREF vref 0 {{vdd}}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
VEN en 0 {{vddl}}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {{vddl}}
VSRC src 0 {source}
VINN out inn 0
xamp {" ".join(TOP)} pelad_amp"""


def write_deck(folder, header, netlist_path, devices, deck_net, levels=LEVELS):
    """One operating point of the buffer at each level; every device's figures and the MOS
    terminals' voltages printed."""
    vectors = [f"v({deck_net.get(n, n)})" for n in terminal_nets(devices)
               if deck_net.get(n, n) != "0"]
    for path, kind, _, _ in devices:
        if kind in ("capacitor", "resistor"):
            continue
        name = ngspice_name(path, kind)
        if kind.startswith("sg13_hv_"):
            vectors += [f"@{name}[{p}]" for p in MOS_PARAMS]
        elif kind == "rsil":
            vectors += [f"@{name}[r_ac]", f"@{name}[a1]", f"@{name}[p1]"]
        else:
            vectors.append(f"@{name}[capacitance]")
    prints = "\n".join(f"  print {' '.join(vectors[i:i + 8])}" for i in range(0, len(vectors), 8))
    levels = " ".join(f"{v:g}" for v in levels)
    deck = f"""* fit: operating point of the buffer
.include {header}
.include {netlist_path}
.include {ROOT}/spice/pelad_amp.spice
.param lev=1.65
{buffer_cards("{lev}")}
* Without a shunt, gmin and source stepping failed at 2.65 V at typ and slow_cold, and the
* transient fallback failed too. 1 TOhm on every node (3.6 pA at most) lets gmin stepping converge.
.option rshunt=1e12 itl1=1000

.control
set num_threads=1
foreach l {levels}
  alterparam lev=$l
  reset
  op
  echo level $l
{prints}
end
.endc
.end
"""
    path = Path(folder) / "fit.sp"
    path.write_text(deck)
    return path


def parse_log(text, devices, levels=LEVELS):
    """{level: {vector: value}} from the deck's printout; every vector at every level."""
    found, level = {}, None
    for line in text.splitlines():
        m = re.match(r"\s*level\s+(\S+)", line)
        if m:
            level = float(m.group(1))
            found[level] = {}
            continue
        m = re.match(r"\s*((?:@|v\()\S+)\s*=\s*(\S+)", line)
        if m and level is not None:
            found[level][m.group(1).lower()] = float(m.group(2))
    need = 0
    for _, kind, _, _ in devices:
        if kind not in ("capacitor", "resistor"):
            need += len(MOS_PARAMS) if kind.startswith("sg13_hv_") else (3 if kind == "rsil" else 1)
    for lev in levels:
        got = [key for key in found.get(lev, {}) if key.startswith("@")]
        if len(got) < need:
            raise FitError(f"level {lev}: {len(got)} of {need} figures in the output")
    return found


# ---------------------------------------------------------------------------------------------
# the network's elements
# ---------------------------------------------------------------------------------------------

def _mos_caps(op, name, conns):
    """The device's capacitances between its terminals' nets: [(net_a, net_b, F)]."""
    d, g, s, b = conns[:4]
    q = lambda p: op[f"@{name}[{p}]"]
    return [(g, s, q("cgs") + q("cgsol")), (g, d, max(q("cgd"), 0.0) + q("cgdol")),
            (g, b, q("cgb")), (d, b, q("cjd") + max(q("cdb"), 0.0)),
            (s, b, q("cjs") + max(q("csb"), 0.0))]


def oriented(op, kind, conns, deck_net=None):
    """A MOS's terminals with drain and source as it conducts: the kit's PSP reports every
    figure so, whichever way round the device is written, and an extracted finger often is
    written the other way round."""
    deck_net = deck_net or {}

    def volts(net):
        name = deck_net.get(net, net)
        if name == "0":
            return 0.0
        try:
            return op[f"v({name.lower()})"]
        except KeyError:
            raise FitError(f"no voltage of {name} in the output") from None

    d, g, s, b = conns[:4]
    if d == s:
        return conns
    vd, vs = volts(d), volts(s)
    backward = vd < vs if kind == "sg13_hv_nmos" else vd > vs
    return [s, g, d, b] if backward else list(conns)


def elements(op, devices, deck_net=None):
    """Every value of one level of the nodal network from the operating point."""
    roles = find_roles(devices, MOS + tuple(NETWORK_C.values()) + tuple(NETWORK_R.values()))
    model_net = {netlist.canonical(net): node for node, net in NETS.items()}
    node_of = lambda net: model_net.get(netlist.canonical(net))
    mos_nets = {path: oriented(op, kind, conns, deck_net) for path, kind, conns, _ in devices
                if kind in netlist.MOS}

    def mos(role, p):
        total = 0.0
        for path, kind, _ in roles[role]:
            d, _, s, b = mos_nets[path]
            if p == "gmb" and b == s:
                continue
            total += op[f"@{ngspice_name(path, kind)}[{p}]"]
        return total

    # node capacitances to AC ground, and couplings between model nodes
    ground = {node: 0.0 for node in NETS}
    coupling, others = {}, {}

    def add(a, b, c):
        na, nb = node_of(a), node_of(b)
        if na and nb and na != nb:
            pair = frozenset((na, nb))
            if pair in COUPLED:
                coupling[pair] = coupling.get(pair, 0.0) + c
            else:
                key = "-".join(sorted(pair))
                others[key] = others.get(key, 0.0) + c
            return
        for node in (na, nb):
            if node and not (na and nb and na == nb):
                ground[node] += c

    for path, kind, conns, _ in devices:
        if kind in netlist.MOS:
            for a, b, c in _mos_caps(op, ngspice_name(path, kind), mos_nets[path]):
                add(a, b, c)

    # rsil bodies: area and perimeter capacitance to the substrate, at both ends
    def rsil(key):
        found = roles[NETWORK_R[key]]
        if len(found) != 1:
            raise FitError(f"{len(found)} resistors for {key}, one expected")
        path, kind, _ = found[0]
        conns = next(c for p, _, c, _ in devices if p == path)
        name = ngspice_name(path, kind)
        c_body = 2 * (op[f"@{name}[a1]"] * 90e-6 + op[f"@{name}[p1]"] * 25e-12)
        return op[f"@{name}[r_ac]"], conns, c_body

    def cap(key):
        return sum(op[f"@{ngspice_name(path, kind)}[capacitance]"]
                   for path, kind, _ in roles[NETWORK_C[key]])

    net = {key: cap(key) for key in NETWORK_C}
    net["CB2_F"] = 0.0
    for key in NETWORK_R:
        r, conns, c_body = rsil(key)
        net[key] = r
        for n in conns[:2]:
            node = node_of(n)
            if node:
                ground[node] += c_body / 2

    # other capacitors at model nodes: the FVFs' CD1 and CD2, the wiring of a drawn core
    network_paths = {path for key in NETWORK_C for path, _, _ in roles[NETWORK_C[key]]}
    for path, kind, conns, params in devices:
        if kind == "capacitor":
            c = spice_number(params["value"])
        elif kind == "cap_cmim" and path not in network_paths:
            c = op[f"@{ngspice_name(path, kind)}[capacitance]"]
        else:
            continue
        add(conns[0], conns[1], c)
    net["C_rm_F"] = ground["RM"]

    g = lambda role: mos(role, "gm") + mos(role, "gmb")
    pair_paths = {path for role in PAIRS for path, _, _ in roles[role]}

    def to_ground(node):
        """Conductance into a node from every device there but the pairs': a source there gives
        gm + gmb + gds (no gmb with its body on the source), a drain gds, their other terminals
        taken as AC ground."""
        total, here = 0.0, netlist.canonical(NETS[node])
        for path, kind, _, _ in devices:
            if kind not in netlist.MOS or path in pair_paths:
                continue
            d, _, src, body = (netlist.canonical(n) for n in mos_nets[path])
            name = ngspice_name(path, kind)
            q = lambda p: op[f"@{name}[{p}]"]
            if src == here:
                total += q("gm") + (0.0 if body == src else q("gmb")) + q("gds")
            elif d == here:
                total += q("gds")
        return total

    lev = {
        "stage1": {"gm_fn_S": g("float_n"), "gm_fp_S": mos("float_p", "gm"),
                   "gds_f_S": mos("float_n", "gds") + mos("float_p", "gds"),
                   "C_XGN_F": ground["XGN"], "C_XGP_F": ground["XGP"]},
        "tails": {f"{key}_{node}_{unit}": value for node in ("TN", "TP", "T2", "T1")
                  for key, unit, value in (("g", "S", to_ground(node)), ("C", "F", ground[node]))},
        "folding": {"g_stm_S": mos("src_tm", "gds") + mos("fold_tm", "gds"),
                    "g_sto_S": mos("src_to", "gds") + mos("fold_to", "gds"),
                    "g_ctm_S": g("cas_tm"), "gds_ctm_S": mos("cas_tm", "gds"),
                    "g_cto_S": g("cas_to"), "gds_cto_S": mos("cas_to", "gds"),
                    "g_cbm_S": g("cas_bm"), "gds_cbm_S": mos("cas_bm", "gds"),
                    "g_cbo_S": g("cas_bo"), "gds_cbo_S": mos("cas_bo", "gds"),
                    "gm_mir_S": mos("mir_m", "gm"), "gds_mim_S": mos("mir_m", "gds"),
                    "gds_mio_S": mos("mir_o", "gds"),
                    "C_FTM_F": ground["FTM"], "C_FTO_F": ground["FTO"], "C_CCS_F": ground["CCS"],
                    "C_FBO_F": ground["FBO"], "C_MIR_F": ground["MIR"]},
        "fvf2": {"gm_f_S": mos("fvf2_f", "gm"), "gmb_f_S": mos("fvf2_f", "gmb"),
                 "gds_f_S": mos("fvf2_f", "gds"), "gm_s_S": mos("fvf2_s", "gm"),
                 "gds_s_S": mos("fvf2_s", "gds"), "g_b_S": mos("fvf2_b", "gds"),
                 "C_D_F": ground["D2"], "Cgs_f_F": coupling.get(frozenset(("XGN", "GN")), 0.0)},
        "fvf1": {"gm_f_S": mos("fvf1_f", "gm"), "gmb_f_S": mos("fvf1_f", "gmb"),
                 "gds_f_S": mos("fvf1_f", "gds"), "gm_s_S": mos("fvf1_s", "gm"),
                 "gds_s_S": mos("fvf1_s", "gds"), "g_b_S": mos("fvf1_b", "gds"),
                 "C_D_F": ground["D1"], "Cgs_f_F": coupling.get(frozenset(("XGP", "GP")), 0.0)},
        "output": {"gmn_S": mos("out_n", "gm"), "gmp_S": mos("out_p", "gm"),
                   "gds_S": mos("out_n", "gds") + mos("out_p", "gds"),
                   "Cgn_F": ground["GN"], "Cgp_F": ground["GP"],
                   "Cgd_n_F": coupling.get(frozenset(("GN", "OUT")), 0.0),
                   "Cgd_p_F": coupling.get(frozenset(("GP", "OUT")), 0.0),
                   "Cout_F": ground["OUT"]},
        "gma": {"C_fb1_F": ground["FB1"], "C_fb2_F": ground["FB2"]},
        "vmid": {"g_VMID_S": to_ground("VMID"), "C_VMID_F": ground["VMID"]},
        "network": net,
        "couplings": others,
    }
    for role in PAIRS:
        lev[role] = {"gm_S": mos(role, "gm"), "gmb_S": mos(role, "gmb"), "gds_S": mos(role, "gds")}
    return lev


# ---------------------------------------------------------------------------------------------
# the fit file
# ---------------------------------------------------------------------------------------------

def _toml_value(x):
    return repr(float(x)) if not isinstance(x, list) else "[" + ", ".join(map(repr, x)) + "]"


def _toml_strings(items):
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def write_fit(path, corner, levels, source_hash):
    lines = [f"# Generated by model/fit.py at corner {corner} (make fit CORNER={corner}); do not edit.",
             "# Each value is read from the buffer's operating point at that level.",
             "",
             "[meta]",
             f'source = "model/fit.py, corner {corner}"',
             f"sources = {_toml_strings(sources.FIT_SOURCES)}",
             f'sources_sha256 = "{source_hash}"',
             "",
             "[sweep]",
             "loads_F = [2e-12, 5e-12, 10e-12, 20e-12]",
             "local_loads_F = [2e-12, 10e-12, 20e-12]",
             "",
             "[targets]",
             "pm_min_deg = 60.0",
             "ugb_min_Hz = 48e6",
             "ugb_load_F = 10e-12",
             "zeta_min = 0.4",
             "zeta_fmax_Hz = 1e9"]
    for vin, lev in levels:
        lines += ["", "[[level]]", f"vin_V = {vin!r}"]
        for sec, values in lev.items():
            lines.append(f"[level.{sec}]")
            lines += [f'"{k}" = {_toml_value(v)}' for k, v in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def fit_corner(folder, header, netlist_path, corner, out="fit.toml", levels=LEVELS):
    """Fit the network through signoff's header and netlist: the flattened devices, the
    operating point of each level and the fit file written in folder."""
    subckts = read_subckts([netlist_path, ROOT / "spice/pelad_amp.spice"])
    if "pelad_amp" not in subckts or "pelad_core" not in subckts:
        raise FitError("the netlist holds no pelad_core: list it in the bench's cells")
    amp_ports = subckts["pelad_amp"][0]
    if len(amp_ports) != len(TOP):
        raise FitError(f"pelad_amp has {len(amp_ports)} ports, the fit deck drives {len(TOP)}")
    devices = flatten(subckts, "pelad_amp", amp_ports, "xamp")
    deck_net = dict(zip(amp_ports, TOP))
    source_hash = sources.content_hash()
    print(f"fit: {len(devices)} devices in the buffer, corner {corner}, sources "
          f"{source_hash[:12]}", flush=True)

    deck = write_deck(folder, header, netlist_path, devices, deck_net, levels)
    try:
        log = ngspice.run(deck, folder, 20).stdout
    except ngspice.NgspiceError as err:
        raise FitError(str(err)) from None
    ops = parse_log(log, devices, levels)

    fitted = [(vin, elements(ops[vin], devices, deck_net)) for vin in levels]
    path = Path(folder) / out
    write_fit(path, corner, fitted, source_hash)
    return devices, ops, fitted, path


def main(argv=None):
    ap = argparse.ArgumentParser(description="fit the nodal model to the buffer at one corner")
    ap.add_argument("--out", default="fit.toml", help="fit file to write (in the run folder)")
    args = ap.parse_args(argv)
    header, netlist_path = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if not header or not netlist_path:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff sim")

    _, _, levels, path = fit_corner(folder, header, netlist_path, corner, args.out)
    for vin, lev in levels:
        tag = f"{vin:.2f}".replace(".", "p")
        gm1 = lev["in_n1"]["gm_S"] + lev["in_p1"]["gm_S"]
        print(f"fit_gm1_{tag}_ms = {gm1*1e3:.6g}")
        print(f"fit_gma2_{tag}_ms = {lev['gma2a']['gm_S']*1e3:.6g}")
        print(f"fit_cxgn_{tag}_pf = {(lev['stage1']['C_XGN_F'] + lev['network']['CXN_F'])*1e12:.6g}")
    print(f"fit: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, netlist.NetlistError, sources.SourceError) as err:
        print(f"fit: {err}", file=sys.stderr)
        sys.exit(1)
