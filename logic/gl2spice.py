#!/usr/bin/env python3
"""Gate-level Verilog (Yosys write_verilog -noattr -noexpr) to a SPICE subcircuit on the
kit's transistor-level standard cells.

Each cell instance becomes X<name> with its pins in the order of the cell's .subckt line in
the kit's SPICE file; VPWR and VPB go to DVDD, VGND and VNB to DVSS. Bus bits become plain
names (dac[9] -> dac9). Nets joined by assign statements become one node. Tap, fill and
decap cells carry no logic and are left out.

usage: gl2spice.py NETLIST.v --top hodex_seq --ports "clk pd ... done" \
           --lib $PDK_ROOT/.../sky130_fd_sc_hd.spice -o OUT.spice
"""

import argparse
import os
import re
import sys

SUPPLY = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}
NO_LOGIC = re.compile(r"__(tap|fill|decap)")


def die(msg):
    sys.exit(f"gl2spice: {msg}")


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    pins = {}
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)  # continuation lines
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt":
            pins[t[1]] = [p for p in t[2:] if "=" not in p]
    return pins


def tokens(src):
    src = re.sub(r"/\*.*?\*/", " ", src, flags=re.S)
    src = re.sub(r"//[^\n]*", " ", src)
    tok = re.compile(r"\\\S+|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[A-Za-z_$][\w$]*|\d+|[()\[\]{}:;,.=]")
    out = []
    pos = 0
    for m in tok.finditer(src):
        gap = src[pos:m.start()]
        if gap.strip():
            die(f"cannot read {gap.strip()[:40]!r}")
        out.append(m.group(0))
        pos = m.end()
    return out


class Netlist:
    def __init__(self, toks, top):
        self.t = toks
        self.i = 0
        self.top = top
        self.ports = []     # names in declaration order
        self.dirs = {}      # name -> input/output/inout
        self.width = {}     # name -> (msb, lsb) or None
        self.cells = []     # (type, name, {pin: bit})
        self.assigns = []   # (bit, bit)
        self.parse()

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def take(self, want=None):
        tok = self.peek()
        if tok is None or (want is not None and tok != want):
            die(f"expected {want!r}, found {tok!r}")
        self.i += 1
        return tok

    @staticmethod
    def name(tok):
        return tok[1:] if tok.startswith("\\") else tok

    def parse(self):
        while self.peek() is not None:
            if self.take() == "module":
                mod = self.name(self.take())
                if mod == self.top:
                    self.module()
                    return
                while self.take() != "endmodule":
                    pass
        die(f"module {self.top} not found")

    def module(self):
        self.take("(")
        while self.peek() != ")":
            tok = self.take()
            if tok != ",":
                self.ports.append(self.name(tok))
        self.take(")")
        self.take(";")
        while True:
            tok = self.take()
            if tok == "endmodule":
                return
            if tok in ("input", "output", "inout", "wire", "reg"):
                self.decl(tok)
            elif tok == "assign":
                lhs = self.expr()
                self.take("=")
                rhs = self.expr()
                self.take(";")
                if len(lhs) != len(rhs):
                    die(f"assign of unequal widths {lhs} = {rhs}")
                self.assigns += list(zip(lhs, rhs))
            else:
                self.instance(tok)

    def decl(self, kind):
        rng = None
        if self.peek() == "[":
            self.take("[")
            msb = int(self.take())
            self.take(":")
            lsb = int(self.take())
            self.take("]")
            rng = (msb, lsb)
        while True:
            n = self.name(self.take())
            if kind in ("input", "output", "inout"):
                self.dirs[n] = kind
            self.width[n] = rng
            if self.take() == ";":
                return

    def bits_of(self, n):
        rng = self.width.get(n)
        if rng is None:
            return [n]
        msb, lsb = rng
        step = -1 if msb >= lsb else 1
        return [f"{n}[{k}]" for k in range(msb, lsb + step, step)]

    def expr(self):
        """A net reference or concatenation, as a list of bits, MSB first."""
        tok = self.take()
        if tok == "{":
            bits = []
            while True:
                bits += self.expr()
                if self.take() == "}":
                    return bits
        if re.match(r"\d+'", tok):
            width, val = tok.split("'")
            base = {"b": 2, "h": 16, "d": 10}[val[0].lower()]
            v = int(val[1:].replace("_", ""), base)
            w = int(width)
            return ["1'b%d" % ((v >> k) & 1) for k in range(w - 1, -1, -1)]
        n = self.name(tok)
        if self.peek() == "[":
            self.take("[")
            a = int(self.take())
            if self.peek() == ":":
                self.take(":")
                b = int(self.take())
                self.take("]")
                step = -1 if a >= b else 1
                return [f"{n}[{k}]" for k in range(a, b + step, step)]
            self.take("]")
            return [f"{n}[{a}]"]
        return self.bits_of(n)

    def instance(self, ctype):
        iname = self.name(self.take())
        self.take("(")
        conns = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.take()
            self.take("(")
            bits = [] if self.peek() == ")" else self.expr()
            self.take(")")
            if len(bits) > 1:
                die(f"{iname}.{pin} is wider than one bit")
            conns[pin] = bits[0] if bits else None
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        self.cells.append((self.name(ctype), iname, conns))


def spice_name(bit):
    m = re.fullmatch(r"(.+)\[(\d+)\]", bit)
    if m:
        bit = f"{m.group(1)}{m.group(2)}"
    return re.sub(r"[^\w]", "_", bit)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", required=True, help="subckt port order, bus bits as dac9 .. dac0")
    ap.add_argument("--lib", required=True, help="the kit's standard-cell SPICE file")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args()

    with open(a.netlist) as f:
        nl = Netlist(tokens(f.read()), a.top)
    pins = kit_pins(a.lib)

    # port bits under their SPICE names
    port_bits = {}
    for p in nl.ports:
        for b in nl.bits_of(p):
            port_bits[b] = spice_name(b)
    order = a.ports.split()
    if sorted(order) != sorted(port_bits.values()):
        die("--ports does not match the module's ports: "
            f"missing {sorted(set(port_bits.values()) - set(order))}, "
            f"unknown {sorted(set(order) - set(port_bits.values()))}")

    # join nets of assign statements
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for l, r in nl.assigns:
        parent[find(l)] = find(r)

    groups = {}
    for b in set(parent) | set(port_bits):
        groups.setdefault(find(b), []).append(b)
    node = {}
    for members in groups.values():
        ports_in = [m for m in members if m in port_bits]
        consts = [m for m in members if m.startswith("1'b")]
        if len(ports_in) > 1:
            die(f"ports {ports_in} are one net: a buffer is needed between them")
        if consts and ports_in:
            die(f"port {ports_in[0]} is tied to a constant")
        if consts:
            n = "DVDD" if consts[0] == "1'b1" else "DVSS"
        elif ports_in:
            n = port_bits[ports_in[0]]
        else:
            n = spice_name(sorted(members, key=lambda m: (m.startswith("_"), m))[0])
        for m in members:
            node[m] = n

    def net(bit):
        if bit in node:
            return node[bit]
        if bit.startswith("1'b"):
            return "DVDD" if bit == "1'b1" else "DVSS"
        return spice_name(bit)

    lines = []
    skipped = 0
    used = {}
    for ctype, iname, conns in nl.cells:
        if NO_LOGIC.search(ctype):
            skipped += 1
            continue
        if ctype not in pins:
            die(f"cell {ctype} ({iname}) has no subckt in {os.path.basename(a.lib)}")
        nodes = []
        for p in pins[ctype]:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif conns.get(p) is not None:
                nodes.append(net(conns[p]))
            else:
                nodes.append(f"nc_{spice_name(iname)}_{p}")  # unconnected output
        extra = set(conns) - set(pins[ctype])
        if extra:
            die(f"{iname}: pins {sorted(extra)} not on {ctype}")
        used[ctype] = used.get(ctype, 0) + 1
        lines.append(f"X{spice_name(iname)} {' '.join(nodes)} {ctype}")

    src = os.path.relpath(a.netlist)
    with open(a.output, "w") as f:
        f.write(f"* Generated by logic/gl2spice.py from {src}; do not edit\n")
        f.write(f"* {a.top} on the kit's sky130_fd_sc_hd transistor-level cells, "
                f"{len(lines)} cells, no wire loads\n")
        if skipped:
            f.write(f"* {skipped} tap, fill or decap cells left out\n")
        for c in sorted(used):
            f.write(f"*   {used[c]:3d} {c}\n")
        f.write(f".subckt {a.top} {' '.join(order)} DVDD DVSS\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {a.top}\n")


if __name__ == "__main__":
    main()
