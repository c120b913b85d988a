"""The project's own extraction of a drawn block: Magic's netlist with each transistor's fingers
as one device.

`signoff extract` writes Magic's flat netlist of a drawn cell (build/extracted/CELL.spice):
every finger of a transistor is a device of its own, so the coarse bank's 63 ten-finger
switches come out as 630 BSIM4 instances and its drivers as 128, where the schematic has 63
and 24.  This module writes the same circuit with the parallel fingers of each transistor as
one instance (m = fingers), every junction area and perimeter kept on the net it lies on, and
the capacitors between one pair of nets summed into one.  Nothing is dropped: the devices'
sizes and every farad of Magic's wiring stay, so signoff's own check of a project's
extraction (`extracted =` in a configuration: it must match the schematic and hold at least
half of Magic's wiring) applies to it as to any.

The bank's benches probe one unit of each bit by name (gi<k>_0, na<k>_0, nb<k>_0, as the
schematic names them).  Magic names only the nets that netgen matched one to one; the 2^k
units of a bit are alike, so most of their nets come out with Magic's own names.  Where a bit's
three names are missing, the nets of one unit of that bit take them (`probes`).

Usage: python3 -m dunestrobe.extraction IN OUT [--probes coarse_bank]
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class Element:
    """One netlist line: name, nodes, model (or value) and key=value parameters."""

    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, list(nodes), model, dict(params)

    def text(self):
        keys = " ".join(f"{k}={v}" for k, v in self.params.items())
        return " ".join([self.name, *self.nodes, self.model] + ([keys] if keys else []))


def parse(text):
    """Split a flat .subckt into (lines before, subckt line, elements, lines after).  Raises
    ValueError unless the text holds one subcircuit of X, C and R lines."""
    lines = [line for line in text.splitlines() if line.strip()]
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected one .subckt ... .ends")
    elements = []
    for line in lines[starts[0] + 1:ends[0]]:
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line!r}")
        words = line.split()
        params = [w for w in words if "=" in w]
        plain = [w for w in words if "=" not in w]
        kind = plain[0][0].upper()
        if kind == "X" and len(plain) >= 3:
            element = Element(plain[0], plain[1:-1], plain[-1], (p.split("=", 1) for p in params))
        elif kind in "CR" and len(plain) == 4 and not params:
            element = Element(plain[0], plain[1:3], plain[3], ())
            float(plain[3])
        else:
            raise ValueError(f"unread line: {line!r}")
        elements.append(element)
    return lines[:starts[0]], lines[starts[0]], elements, lines[ends[0]:]


def merge_fingers(elements):
    """Parallel MOS fingers (same model, gate, body, l and w, the same two channel nets in
    either order) as one instance with m = the fingers' count; areas and perimeters summed on
    the net they lie on, then shared out per finger."""
    groups, order = defaultdict(list), []
    rest = []
    for e in elements:
        if e.name[0].upper() == "X" and MOS.match(e.model):
            if len(e.nodes) != 4:
                raise ValueError(f"{e.name}: a transistor needs four nodes")
            d, g, s, b = e.nodes
            key = (e.model, g, b, frozenset((d, s)), e.params.get("l"), e.params.get("w"))
            if key not in groups:
                order.append(key)
            groups[key].append(e)
        else:
            rest.append(e)
    merged = []
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        d, g, s, b = first.nodes
        count = sum(int(float(f.params.get("m", "1"))) for f in fingers)
        area, perim = defaultdict(float), defaultdict(float)
        for f in fingers:
            m = float(f.params.get("m", "1"))
            fd, _, fs, _ = f.nodes
            for node, a, p in ((fd, "ad", "pd"), (fs, "as", "ps")):
                area[node] += m * float(f.params.get(a, "0"))
                perim[node] += m * float(f.params.get(p, "0"))
        params = {k: v for k, v in first.params.items() if k not in ("ad", "as", "pd", "ps", "m")}
        if d == s:
            raise ValueError(f"{first.name}: drain and source are one net")
        params.update({"ad": f"{area[d] / count:.6g}", "pd": f"{perim[d] / count:.6g}",
                       "as": f"{area[s] / count:.6g}", "ps": f"{perim[s] / count:.6g}"})
        if count > 1:
            params["m"] = str(count)
        merged.append(Element(first.name, first.nodes, first.model, params))
    return merged + rest


def merge_capacitors(elements):
    """Capacitors between one pair of nets summed into one (the pair's first name kept)."""
    total, first, rest = defaultdict(float), {}, []
    for e in elements:
        if e.name[0].upper() == "C":
            pair = tuple(sorted(e.nodes))
            if pair[0] == pair[1]:
                continue
            total[pair] += float(e.model)
            first.setdefault(pair, e.name)
        else:
            rest.append(e)
    return rest + [Element(first[pair], pair, f"{farads:.6g}", ()) for pair, farads in total.items()]


def _rename(elements, names):
    for e in elements:
        e.nodes = [names.get(n, n) for n in e.nodes]


def gate_lines(elements, port, supplies=("vdd", "vss")):
    """The nets two inverters down from an input port: b -> d (drain/source line) -> g (gate
    line), found through the transistors' gates whatever the lines are named."""
    def driven(gates):
        out = set()
        for e in elements:
            if e.name[0].upper() == "X" and MOS.match(e.model) and e.nodes[1] in gates:
                out |= {n for n in (e.nodes[0], e.nodes[2]) if n not in supplies}
        return out
    return driven(driven({port}))


def probes(elements, bits=range(6)):
    """Gives one unit of each coarse-bank bit the schematic's names gi<k>_0, na<k>_0, nb<k>_0
    where they are missing.  A unit of bit k: a 5 V switch whose gate reaches one of the bit's
    gate lines (two inverters down from the port b<k>) through a res_high_po; its channel net on
    a MIM to outp is na, the other nb.  Raises ValueError when no such unit is found."""
    nets = {n for e in elements for n in e.nodes}
    res_ends = defaultdict(set)
    for e in elements:
        if e.name[0].upper() == "X" and "res_high_po" in e.model:
            a, b = e.nodes[:2]
            res_ends[a].add(b)
            res_ends[b].add(a)
    on_outp = {n for e in elements if e.name[0].upper() == "X" and "cap_mim" in e.model
               for n in e.nodes[:2] if "outp" in e.nodes[:2] and n != "outp"}
    for k in bits:
        wanted = [f"gi{k}_0", f"na{k}_0", f"nb{k}_0"]
        if all(w in nets for w in wanted):
            continue
        lines = gate_lines(elements, f"b{k}")
        found = None
        for e in elements:
            if e.name[0].upper() == "X" and "g5v0d10v5" in e.model:
                d, g, s, _ = e.nodes
                if res_ends[g] & lines:
                    na, nb = (d, s) if d in on_outp else (s, d)
                    if na in on_outp and nb not in on_outp:
                        found = (g, na, nb)
                        break
        if not found:
            raise ValueError(f"no unit of bit {k} found (no switch whose gate feeds from b{k}'s gate line)")
        names = {}
        for old, new in zip(found, wanted):
            if old != new:
                if new in nets:      # a like-named net of another unit makes way
                    names[new] = new + "_m"
                names[old] = new
        _rename(elements, names)
        nets = {n for e in elements for n in e.nodes}
    return elements


def reduce(text, probe_bits=None):
    head, subckt, elements, tail = parse(text)
    elements = merge_capacitors(merge_fingers(elements))
    if probe_bits is not None:
        elements = probes(elements, probe_bits)
    return "\n".join(head + [subckt] + [e.text() for e in elements] + tail) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("src", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--probes", action="store_true", help="name one unit of each coarse-bank bit")
    args = ap.parse_args(argv)
    text = args.src.read_text()
    note = (f"* {args.out.name}: generated by python3 -m dunestrobe.extraction from {args.src}\n"
            "* (Magic's netlist with each transistor's fingers as one device); not committed\n")
    out = reduce(text, range(6) if args.probes else None)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(note + out)
    print(f"extraction: {args.src} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
