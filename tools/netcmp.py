#!/usr/bin/env python3
"""Whether two subcircuits are the same circuit up to device and net names and order:
python3 tools/netcmp.py A.sp B.sp [CELL]; exit 0 same, 1 different, 2 unreadable."""
import re
import sys

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
      "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(.*)$")


class ReadError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix, as a float; None if text is not one."""
    m = NUMBER.match(text)
    if not m or (m.group(3) and not re.fullmatch(r"[a-z]*", m.group(3))):
        return None
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def value(text):
    """A value written as a number or {number*expression}: (float or None, rest of the expression)."""
    t = text.replace(" ", "").lower()
    inner = t[1:-1] if t.startswith("{") and t.endswith("}") else t
    m = re.match(r"^([0-9.]+(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?)(\*.*)?$", inner)
    if m:
        return (float(f"{number(m.group(1)):.12g}"), m.group(2) or "")
    return (None, t)


def lines_of(path):
    out = []
    for raw in open(path, encoding="utf-8").read().splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ReadError(f"{path}: continuation with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read(path, cell=None):
    """(name, ports, devices) of subcircuit cell (the first one if None); a device is (name, key, pins,
    whether its pins have roles)."""
    ports, devices, inside, found = None, [], False, None
    for line in lines_of(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise ReadError(f"{path}: nested .subckt {words[1]}")
            if found is None and (cell is None or words[1] == cell.lower()):
                inside, found, ports = True, words[1], words[2:]
            continue
        if words[0] == ".ends":
            if inside:
                inside = False
            continue
        if not inside:
            continue
        name, kind = words[0], words[0][0]
        if kind == "n":
            if len(words) < 6:
                raise ReadError(f"{path}: short transistor line: {line}")
            pins, model, params = words[1:5], words[5], {}
            for word in re.findall(r"(\S+?=\{[^}]*\}|\S+)", " ".join(words[6:])):
                if "=" not in word:
                    raise ReadError(f"{path}: unparsed word {word!r} in: {line}")
                k, v = word.split("=", 1)
                params[k] = v
            extra = set(params) - {"nfin", "l", "delvtrand"}
            if extra or "nfin" not in params or "l" not in params:
                raise ReadError(f"{path}: transistor parameters not read ({sorted(params)}): {line}")
            key = ("n", model, value(params["nfin"]), value(params["l"]), params.get("delvtrand", ""))
            devices.append((name, key, tuple(pins), True))
        elif kind in "rc":
            rest = " ".join(words[3:])
            if len(words) < 4 or (not rest.startswith("{") and len(words) != 4) \
                    or (rest.startswith("{") and not rest.endswith("}")):
                raise ReadError(f"{path}: {kind.upper()} line not read: {line}")
            devices.append((name, (kind, value(rest)), tuple(words[1:3]), False))
        else:
            raise ReadError(f"{path}: element {name} of a kind this check does not read: {line}")
    if found is None:
        raise ReadError(f"{path}: no .subckt {cell or ''}".rstrip())
    if inside:
        raise ReadError(f"{path}: .subckt {found} has no .ends")
    names = [d[0] for d in devices]
    if len(set(names)) != len(names):
        raise ReadError(f"{path}: a device name is used twice")
    return found, ports, devices


class Graph:
    """Devices and nets as one coloured graph; ports carry their position as colour. A transistor's pins
    keep their roles (d g s b); the two pins of an R or C are alike."""

    def __init__(self, ports, devices):
        self.ports = ports
        self.nets = sorted({p for d in devices for p in d[2]} | set(ports))
        self.devs = devices
        # edges: device index -> list of (pin role, net); role is the pin index, or 0 for both pins of R/C
        self.dev_edges = [[(i if ordered else 0, n) for i, n in enumerate(pins)]
                          for _, _, pins, ordered in devices]
        self.net_edges = {n: [] for n in self.nets}
        for k, edges in enumerate(self.dev_edges):
            for role, n in edges:
                self.net_edges[n].append((role, k))

    def initial(self):
        colour = {}
        for k, d in enumerate(self.devs):
            colour[("d", k)] = ("dev", repr(d[1]))
        for n in self.nets:
            where = tuple(i for i, p in enumerate(self.ports) if p == n)
            colour[("n", n)] = ("port", where) if where else ("net",)
        return colour


def refine(graphs, colours):
    """Colour refinement of both graphs together, so that equal colours mean the same thing in each."""
    while True:
        count = sum(len(set(c.values())) for c in colours)
        new = []
        for g, c in zip(graphs, colours):
            nc = {}
            for k in range(len(g.devs)):
                nc[("d", k)] = (c[("d", k)], tuple(sorted((r, c[("n", n)]) for r, n in g.dev_edges[k])))
            for n in g.nets:
                nc[("n", n)] = (c[("n", n)], tuple(sorted((r, c[("d", k)]) for r, k in g.net_edges[n])))
            new.append(nc)
        # rename the signatures to short ids shared by both graphs
        ids = {}
        for nc in new:
            for v in nc.values():
                ids.setdefault(v, len(ids))
        colours = [{key: ids[v] for key, v in nc.items()} for nc in new]
        if sum(len(set(c.values())) for c in colours) == count:
            return colours


def histogram(colour):
    h = {}
    for key, v in colour.items():
        h[(key[0], v)] = h.get((key[0], v), 0) + 1
    return h


def consistent(ga, gb, ca, cb):
    """Whether the coloured graphs agree, given that every class is a singleton."""
    if histogram(ca) != histogram(cb):
        return False
    back = {v: key for key, v in cb.items()}
    for key, v in ca.items():
        if key[0] != "d":
            continue
        other = back[v]
        ea = sorted((r, ca[("n", n)]) for r, n in ga.dev_edges[key[1]])
        eb = sorted((r, cb[("n", n)]) for r, n in gb.dev_edges[other[1]])
        if ea != eb:
            return False
    return True


def match(ga, gb, ca, cb):
    """Backtracking over the classes left after refinement; returns a net map or None."""
    ca, cb = refine([ga, gb], [ca, cb])
    if histogram(ca) != histogram(cb):
        return None
    classes = {}
    for key, v in ca.items():
        classes.setdefault(v, []).append(key)
    open_classes = [(len(ks), v) for v, ks in classes.items() if len(ks) > 1]
    if not open_classes:
        return (ca, cb) if consistent(ga, gb, ca, cb) else None
    _, v = min(open_classes)
    pick = classes[v][0]
    fresh = max(max(ca.values()), max(cb.values())) + 1
    for cand in [key for key, w in cb.items() if w == v]:
        na, nb = dict(ca), dict(cb)
        na[pick], nb[cand] = fresh, fresh
        found = match(ga, gb, na, nb)
        if found:
            return found
    return None


def compare(path_a, path_b, cell=None):
    """(same, message)."""
    name_a, ports_a, devs_a = read(path_a, cell)
    name_b, ports_b, devs_b = read(path_b, cell)
    if len(ports_a) != len(ports_b):
        return False, f"port count {len(ports_a)} against {len(ports_b)}"
    if ports_a != ports_b:
        return False, "ports differ by name or order: " + " ".join(
            f"{i}:{a}/{b}" for i, (a, b) in enumerate(zip(ports_a, ports_b)) if a != b)
    kinds_a, kinds_b = {}, {}
    for d in devs_a:
        kinds_a[d[1]] = kinds_a.get(d[1], 0) + 1
    for d in devs_b:
        kinds_b[d[1]] = kinds_b.get(d[1], 0) + 1
    if kinds_a != kinds_b:
        diff = [f"{k}: {kinds_a.get(k, 0)} against {kinds_b.get(k, 0)}"
                for k in sorted(set(kinds_a) | set(kinds_b), key=repr) if kinds_a.get(k, 0) != kinds_b.get(k, 0)]
        return False, "devices differ in kind or size:\n  " + "\n  ".join(diff)
    ga, gb = Graph(ports_a, devs_a), Graph(ports_b, devs_b)
    if len(ga.nets) != len(gb.nets):
        return False, f"net count {len(ga.nets)} against {len(gb.nets)}"
    if not match(ga, gb, ga.initial(), gb.initial()):
        return False, "the same devices, but no mapping of the nets makes the connections agree"
    return True, f"same circuit: {len(devs_a)} devices, {len(ga.nets)} nets, {len(ports_a)} ports"


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        same, message = compare(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except (ReadError, OSError) as err:
        print(f"netcmp: can't compare: {err}")
        return 2
    print(("MATCH " if same else "DIFFER ") + message)
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
