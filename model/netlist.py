"""Devices of a netlist by terminal nets"""

import re
from pathlib import Path

SUPPLIES = {"0", "vdd", "vddl"}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# The buffer's own view: pelad_amp as instance xamp, its ports as nets of the same name
AMP = "pelad_amp"
AMP_PREFIX = "xamp"


class NetlistError(RuntimeError):
    """A netlist can't be read, or a device asked for is not in it."""


def canonical(net):
    """One spelling of a net on both netlists: xamp.xcore.xfvf.d2 and xamp.xcore.xfvf_d2 alike."""
    return net.lower().replace(".", "_")


# ---------------------------------------------------------------------------------------------
# reading and flattening
# ---------------------------------------------------------------------------------------------

def cards(text):
    """SPICE cards with continuations joined, comments and .control blocks dropped, lower case."""
    out, control = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [c.lower() for c in out]


def read_subckts(paths):
    """name -> (ports, instance cards) of every .subckt in the files, and the cards outside any
    subckt under the name "". A relative .include is followed, a .lib file is not."""
    subckts, seen = {"": ([], [])}, set()

    def read(path, current):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            text = path.read_text()
        except OSError as err:
            raise NetlistError(f"can't read {path}: {err.strerror}") from None
        for card in cards(text):
            words = card.split()
            if words[0] == ".include" and len(words) > 1:
                name = words[1].strip("'\"")
                if not name.endswith(".lib"):
                    read(path.parent / name if not Path(name).is_absolute() else name, current)
            elif words[0] == ".subckt":
                current = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                subckts[current] = (ports, [])
            elif words[0] == ".ends":
                current = ""
            elif words[0][0] in "xcrm":
                subckts[current][1].append(words)

    for path in paths:
        read(path, "")
    return subckts


def flatten(subckts, top, nets, prefix):
    """Kit devices under instance `prefix` of subckt `top`, ports joined to `nets`:
    list of (path, kind, [nets], {param: text})."""
    if top not in subckts:
        raise NetlistError(f"no subckt {top}")
    ports, body = subckts[top]
    local = dict(zip(ports, nets))
    devices = []
    for words in body:
        name = words[0]
        pos = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if name[0] in "cr" and len(pos) >= 3:
            kind, conns, params = ("capacitor" if name[0] == "c" else "resistor"), pos[:2], {"value": pos[2]}
        else:
            kind, conns = pos[-1], pos[:-1]
        mapped = [n if n in SUPPLIES else local.get(n, f"{prefix}.{n}" if prefix else n) for n in conns]
        path = f"{prefix}.{name}" if prefix else name
        if kind in subckts:
            devices += flatten(subckts, kind, mapped, path)
        else:
            devices.append((path, kind, mapped, params))
    return devices


def amp_devices(paths):
    """The buffer's devices, with pelad_amp's ports as its outer nets (out, inp, vss, ...)."""
    subckts = read_subckts(paths)
    if AMP not in subckts:
        raise NetlistError(f"no subckt {AMP} in {', '.join(map(str, paths))}")
    ports = subckts[AMP][0]
    return flatten(subckts, AMP, ports, AMP_PREFIX)


def ngspice_name(path, kind):
    """ngspice's name of a kit device's inner element."""
    if kind.startswith("sg13_hv_"):
        return f"n.{path}.n{kind}"
    if kind == "rsil":
        return f"n.{path}.nr1"
    if kind == "cap_cmim":
        return f"c.{path}.c1"
    raise NetlistError(f"no rule for a {kind} ({path})")


# ---------------------------------------------------------------------------------------------
# roles
# ---------------------------------------------------------------------------------------------

PINS = {"d": 0, "g": 1, "s": 2, "b": 3}


def _orientations(kind, nets):
    """The device's terminals as they may be read: a MOS's drain and source either way round,
    a two-plate element's plates either way round (an rsil's third pin is its substrate)."""
    if kind in MOS:
        d, g, s, b = nets[:4]
        return [({"d": d, "g": g, "s": s, "b": b}, False), ({"d": s, "g": g, "s": d, "b": b}, True)]
    a, b = nets[:2]
    return [({"a": a, "b": b}, False), ({"a": b, "b": a}, True)]


def find(devices, kind, **pins):
    """Every device of `kind` whose named terminals (d, g, s, b, or a and b for two plates) are
    on the given nets, as [(path, swapped)], the unswapped ones first. Nets are compared
    canonically."""
    want = {pin: canonical(net) for pin, net in pins.items()}
    found = []
    for path, dkind, conns, _ in devices:
        if dkind != kind:
            continue
        for view, swapped in _orientations(kind, [canonical(n) for n in conns]):
            if all(view.get(pin) == net for pin, net in want.items()):
                found.append((path, swapped))
                break
    return sorted(found, key=lambda item: item[1])


# Roles of the buffer's devices by kind and terminal nets, in pelad_amp's own nets. Fingers drawn
# apart are one role together.
ROLES = {
    # input pairs: 1 on INP, 2 on INN
    "in_n1": ("sg13_hv_nmos", {"d": "xamp.fto", "g": "inp", "s": "xamp.xin.tn"}),
    "in_n2": ("sg13_hv_nmos", {"d": "xamp.ftm", "g": "inn", "s": "xamp.xin.tn"}),
    "in_p1": ("sg13_hv_pmos", {"d": "xamp.fbo", "g": "inp", "s": "xamp.xin.tp"}),
    "in_p2": ("sg13_hv_pmos", {"d": "xamp.ccs", "g": "inn", "s": "xamp.xin.tp"}),
    # top folding sources and cascodes
    "src_tm": ("sg13_hv_pmos", {"d": "xamp.ftm", "g": "xamp.pb", "s": "vdd"}),
    "src_to": ("sg13_hv_pmos", {"d": "xamp.fto", "g": "xamp.pb", "s": "vdd"}),
    "fold_tm": ("sg13_hv_pmos", {"d": "xamp.ftm", "g": "xamp.xin.fd", "s": "vdd"}),
    "fold_to": ("sg13_hv_pmos", {"d": "xamp.fto", "g": "xamp.xin.fd", "s": "vdd"}),
    "cas_tm": ("sg13_hv_pmos", {"d": "xamp.xin.mir", "g": "xamp.pc", "s": "xamp.ftm"}),
    "cas_to": ("sg13_hv_pmos", {"d": "xamp.xgn", "g": "xamp.pc", "s": "xamp.fto"}),
    # bottom mirror and cascodes
    "mir_m": ("sg13_hv_nmos", {"d": "xamp.ccs", "g": "xamp.xin.mir", "s": "vss"}),
    "mir_o": ("sg13_hv_nmos", {"d": "xamp.fbo", "g": "xamp.xin.mir", "s": "vss"}),
    "cas_bm": ("sg13_hv_nmos", {"d": "xamp.xin.mir", "g": "xamp.nc", "s": "xamp.ccs"}),
    "cas_bo": ("sg13_hv_nmos", {"d": "xamp.xgp", "g": "xamp.nc", "s": "xamp.fbo"}),
    # floating class-AB pair
    "float_n": ("sg13_hv_nmos", {"d": "xamp.xgn", "g": "xamp.abn", "s": "xamp.xgp"}),
    "float_p": ("sg13_hv_pmos", {"d": "xamp.xgp", "g": "xamp.abp", "s": "xamp.xgn"}),
    # FVF2 and FVF1: follower, shunt, bias
    "fvf2_f": ("sg13_hv_nmos", {"d": "xamp.xcore.xfvf.d2", "g": "xamp.xgn", "s": "xamp.xcore.gn"}),
    "fvf2_s": ("sg13_hv_nmos", {"d": "xamp.xcore.gn", "g": "xamp.xcore.xfvf.d2", "s": "vss"}),
    "fvf2_b": ("sg13_hv_pmos", {"d": "xamp.xcore.xfvf.d2", "g": "xamp.pb", "s": "vdd"}),
    "fvf1_f": ("sg13_hv_pmos", {"d": "xamp.xcore.xfvf.d1", "g": "xamp.xgp", "s": "xamp.xcore.gp"}),
    "fvf1_s": ("sg13_hv_pmos", {"d": "xamp.xcore.gp", "g": "xamp.xcore.xfvf.d1", "s": "vdd"}),
    "fvf1_b": ("sg13_hv_nmos", {"d": "xamp.xcore.xfvf.d1", "g": "xamp.nb", "s": "vss"}),
    # output pair
    "out_n": ("sg13_hv_nmos", {"d": "out", "g": "xamp.xcore.gn", "s": "vss"}),
    "out_p": ("sg13_hv_pmos", {"d": "out", "g": "xamp.xcore.gp", "s": "vdd"}),
    # gma pairs: a on FB, b on VMID
    "gma2a": ("sg13_hv_nmos", {"d": "xamp.ftm", "g": "xamp.xcore.fb2", "s": "xamp.xcore.xgma.t2"}),
    "gma2b": ("sg13_hv_nmos", {"d": "xamp.fto", "g": "xamp.vmid", "s": "xamp.xcore.xgma.t2"}),
    "gma1a": ("sg13_hv_pmos", {"d": "xamp.ccs", "g": "xamp.xcore.fb1", "s": "xamp.xcore.xgma.t1"}),
    "gma1b": ("sg13_hv_pmos", {"d": "xamp.fbo", "g": "xamp.vmid", "s": "xamp.xcore.xgma.t1"}),
    # compensation network
    "cc": ("cap_cmim", {"a": "xamp.xcore.gn", "b": "xamp.ccs"}),
    "cxn": ("cap_cmim", {"a": "xamp.xgn", "b": "vss"}),
    "cxp": ("cap_cmim", {"a": "xamp.xgp", "b": "vss"}),
    "cm": ("cap_cmim", {"a": "xamp.xcore.rmc", "b": "xamp.xcore.gp"}),
    "ca1": ("cap_cmim", {"a": "out", "b": "xamp.xcore.fb1"}),
    "cb1": ("cap_cmim", {"a": "xamp.xcore.fb1", "b": "xamp.vmid"}),
    "ca2": ("cap_cmim", {"a": "out", "b": "xamp.xcore.fb2"}),
    "rm": ("rsil", {"a": "xamp.xgp", "b": "xamp.xcore.rmc"}),
    "rb1": ("rsil", {"a": "xamp.xcore.fb1", "b": "xamp.vmid"}),
    "rb2": ("rsil", {"a": "xamp.xcore.fb2", "b": "xamp.vmid"}),
    # VMID's diamond follower
    "vmid_n": ("sg13_hv_nmos", {"d": "vdd", "g": "xamp.xbias.va", "s": "xamp.vmid"}),
    "vmid_p": ("sg13_hv_pmos", {"d": "vss", "g": "xamp.xbias.vb", "s": "xamp.vmid"}),
}


def role(devices, name):
    """The role's devices as [(path, kind, swapped)]. A role with no device is an error."""
    if name not in ROLES:
        raise NetlistError(f"no role {name}")
    kind, pins = ROLES[name]
    found = find(devices, kind, **pins)
    if not found:
        shown = " ".join(f"{pin}={net}" for pin, net in pins.items())
        raise NetlistError(f"no {kind} with {shown} ({name})")
    return [(path, kind, swapped) for path, swapped in found]
