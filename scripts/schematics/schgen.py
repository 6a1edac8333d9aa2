# Schematic layout helpers

import os
import re

# find the repository root from this file
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# start every sheet with the xschem version header
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# give every MOS the junction areas and perimeters of a single finger (the kit symbols' defaults)
MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# match the x y of a component or text line
PLACE = re.compile(r"^[CT] \{.*?\} (-?[0-9.]+) (-?[0-9.]+) ")


# print a number as %g does
def fmt_g(value):
    return "%g" % value


# print a number with at most two decimals
def fmt_2(value):
    return ("%.2f" % value).rstrip("0").rstrip(".")


# lay out a flat xschem sheet: every device pin gets a lab_pin on its exact coordinate
class Sheet:

    def __init__(self, num=fmt_g):
        self.lines = list(HEADER)
        self.num = num
        self.nlab = 0
        self.nports = 0
        self.names = set()
        self.counts = {}

    # count an instance and refuse a name used twice
    def _add(self, name, kind):
        assert name not in self.names, name
        self.names.add(name)
        self.counts[kind] = self.counts.get(kind, 0) + 1

    # put a net label on a pin; right = 1 puts the name right of the pin
    def label(self, x, y, net, right):
        self.nlab += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, 1 if right else 0, self.nlab, net))

    # write a comment on the sheet
    def note(self, x, y, text, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %g %g {}" % (text, x, y, size, size))

    # add a port symbol (ipin, opin or iopin)
    def port_at(self, kind, x, y, index, net):
        self.nports += 1
        self.lines.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, index, net))

    # place a MOS with its gate on the left, drain and source above or below, body on the right
    def mos_at(self, model, name, x, y, d, g, s, b, w, l, nf=1, mult=1):
        self._add(name, "mos")
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=%d %s model=%s spiceprefix=X}"
                          % (model, x, y, name, self.num(l), self.num(w), nf, mult, MOS_AREAS, model))
        p = model.startswith("p")
        self.label(x - 20, y, g, False)
        self.label(x + 20, y + 30 if p else y - 30, d, True)
        self.label(x + 20, y - 30 if p else y + 30, s, True)
        self.label(x + 20, y, b, True)

    # place a poly resistor, body pin on the left
    def res_at(self, model, name, x, y, plus, minus, b, l, mult=1):
        self._add(name, "res")
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s model=%s spiceprefix=X mult=%d}"
                          % (model, x, y, name, self.num(l), model, mult))
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.label(x - 20, y, b, False)

    # place a MIM capacitor array of mf units
    def mim_at(self, name, x, y, top, bot, w, l, mf=1):
        self._add(name, "mim")
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                          % (x, y, name, self.num(w), self.num(l), mf))
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bot, True)

    # place an ideal capacitor that stands for a wire's load
    def cap_at(self, name, x, y, top, bot, value):
        self._add(name, "wire cap")
        self.lines.append("C {capa.sym} %d %d 0 0 {name=%s value=%s}" % (x, y, name, value))
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bot, True)

    # write xschem/<block>.sch with a line that names this generator above everything else
    def write(self, block):
        xs, ys = [], []
        for line in self.lines:
            m = PLACE.match(line)
            if m:
                xs.append(float(m.group(1)))
                ys.append(float(m.group(2)))
        script = "scripts/schematics/gen_%s.py" % block
        self.note(int(min(xs)), int(min(ys)) - 160,
                  "Laid out by %s; edit the script and run it again." % script, 0.25)
        path = os.path.join(ROOT, "xschem", "%s.sch" % block)
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        summary = ", ".join("%d %s" % (n, kind) for kind, n in sorted(self.counts.items()))
        print("%s: wrote xschem/%s.sch (%s)" % (script, block, summary))


# lay out one gate a row, its size comment on the left (div, creg)
class RowSheet(Sheet):

    def __init__(self):
        Sheet.__init__(self, fmt_2)
        self.row = 0
        self.col = 0
        self.ids = {}

    # take the next device slot in the current row
    def _slot(self):
        x = 200 + self.col * 160
        y = self.row * 180
        self.col += 1
        return x, y

    # start a new row, with its comment
    def newrow(self, comment=None):
        if self.col or comment:
            self.row += 1
            self.col = 0
        if comment:
            self.note(-600, self.row * 180 - 20, comment)

    # list the ports at the far left
    def pins(self, ports):
        for i, (kind, net) in enumerate(ports):
            sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
            self.port_at(sym, -1000, -2000 + 20 * i, i + 1, net)

    # write the block title above the rows
    def title(self, text):
        self.note(-600, -2200, text, 0.4)

    # place a MOS in the next slot; body on its rail unless given
    def fet(self, kind, name, d, g, s, w, l=0.15, b=None):
        x, y = self._slot()
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        if b is None:
            b = "vss" if kind == "n" else "vdd"
        self.mos_at(model, name, x, y, d, g, s, b, w, l)

    # place a wire-load capacitor cw_<net> on a row of its own
    def capw(self, net, value, why):
        self.newrow("cw_%s: %s" % (net, why))
        x, y = self._slot()
        self.cap_at("cw_" + net, x, y, net, "vss", value)

    # number the gates of one kind
    def uid(self, p):
        self.ids[p] = self.ids.get(p, 0) + 1
        return "%s%d" % (p, self.ids[p])

    # place an inverter
    def inv(self, a, y, wn=0.5, wp=1.0, why=None, l=0.15):
        n = self.uid("I")
        self.newrow(why or "inv %s -> %s: n %s / p %s" % (a, y, fmt_2(wn), fmt_2(wp)))
        self.fet("n", "MN" + n, y, a, "vss", wn, l)
        self.fet("p", "MP" + n, y, a, "vdd", wp, l)

    # place a NAND, nmos in series
    def nand(self, ins, y, wn=None, wp=1.0, why=None):
        k = len(ins)
        wn = wn or {2: 0.8, 3: 1.0}[k]
        n = self.uid("NA")
        self.newrow(why or "nand%d -> %s: n %s in series, p %s" % (k, y, fmt_2(wn), fmt_2(wp)))
        node = y
        for i, a in enumerate(ins):
            nxt = "vss" if i == k - 1 else "%s_%s_s%d" % (y, n, i)
            self.fet("n", "MN%s_%d" % (n, i), node, a, nxt, wn)
            node = nxt
        for i, a in enumerate(ins):
            self.fet("p", "MP%s_%d" % (n, i), y, a, "vdd", wp)

    # place a NOR, pmos in series
    def nor(self, ins, y, wn=0.5, wp=None, why=None):
        k = len(ins)
        wp = wp or {2: 1.6, 3: 2.0}[k]
        n = self.uid("NO")
        self.newrow(why or "nor%d -> %s: p %s in series, n %s" % (k, y, fmt_2(wp), fmt_2(wn)))
        for i, a in enumerate(ins):
            self.fet("n", "MN%s_%d" % (n, i), y, a, "vss", wn)
        node = y
        for i, a in enumerate(ins):
            nxt = "vdd" if i == k - 1 else "%s_%s_s%d" % (y, n, i)
            self.fet("p", "MP%s_%d" % (n, i), node, a, nxt, wp)
            node = nxt

    # place an AOI22: y = !(a1 a2 + b1 b2)
    def aoi22(self, a1, a2, b1, b2, y, wn=0.8, wp=1.6, why=None):
        n = self.uid("AO")
        self.newrow(why or "aoi22 -> %s: stacks of two, n %s / p %s" % (y, fmt_2(wn), fmt_2(wp)))
        self.fet("n", "MN%sa1" % n, y, a1, "%s_%s_a" % (y, n), wn)
        self.fet("n", "MN%sa2" % n, "%s_%s_a" % (y, n), a2, "vss", wn)
        self.fet("n", "MN%sb1" % n, y, b1, "%s_%s_b" % (y, n), wn)
        self.fet("n", "MN%sb2" % n, "%s_%s_b" % (y, n), b2, "vss", wn)
        mid = "%s_%s_p" % (y, n)
        self.fet("p", "MP%sa1" % n, mid, a1, "vdd", wp)
        self.fet("p", "MP%sa2" % n, mid, a2, "vdd", wp)
        self.fet("p", "MP%sb1" % n, y, b1, mid, wp)
        self.fet("p", "MP%sb2" % n, y, b2, mid, wp)

    # place an XOR: y = a ^ b from both polarities of a and b
    def xor(self, a, ab, b, bb, y, wn=0.8, wp=1.6, why=None):
        n = self.uid("XO")
        self.newrow(why or "xor -> %s: complementary gate, stacks of two, n %s / p %s" % (y, fmt_2(wn), fmt_2(wp)))
        self.fet("n", "MN%s1" % n, y, a, "%s_%s_n1" % (y, n), wn)
        self.fet("n", "MN%s2" % n, "%s_%s_n1" % (y, n), b, "vss", wn)
        self.fet("n", "MN%s3" % n, y, ab, "%s_%s_n2" % (y, n), wn)
        self.fet("n", "MN%s4" % n, "%s_%s_n2" % (y, n), bb, "vss", wn)
        self.fet("p", "MP%s1" % n, y, ab, "%s_%s_p1" % (y, n), wp)
        self.fet("p", "MP%s2" % n, "%s_%s_p1" % (y, n), b, "vdd", wp)
        self.fet("p", "MP%s3" % n, y, a, "%s_%s_p2" % (y, n), wp)
        self.fet("p", "MP%s4" % n, "%s_%s_p2" % (y, n), bb, "vdd", wp)

    # place a clocked inverter: drives y = !a while en = 1
    def triinv(self, a, en, enb, y, wn=0.8, wp=1.6, why=None, l=0.15):
        n = self.uid("TI")
        self.newrow(why or "tri-state inverter %s -> %s: stacks of two, n %s / p %s" % (a, y, fmt_2(wn), fmt_2(wp)))
        self.fet("n", "MN%se" % n, y, en, "%s_%s_n" % (y, n), wn, l)
        self.fet("n", "MN%sa" % n, "%s_%s_n" % (y, n), a, "vss", wn, l)
        self.fet("p", "MP%se" % n, y, enb, "%s_%s_p" % (y, n), wp, l)
        self.fet("p", "MP%sa" % n, "%s_%s_p" % (y, n), a, "vdd", wp, l)

    # place a positive-edge TSPC flop: s3 = !D after clk rises; qo = inverter of s3
    def tspc(self, p, d, clk, s3, qo=None, wo=(0.5, 1.0), keeper=False, why=None, lo=0.15):
        self.newrow(why or "TSPC flop %s: D %s, clk %s; stage-1 p 1.0/n 0.5, eval stacks n 1.0, "
                    "stage-3 stack n 0.6 (weak: small clk-rise dip on %s)" % (p, d, clk, s3))
        n1, n2, a, b, c = p + "_n1", p + "_n2", p + "_a", p + "_b", p + "_c"
        self.fet("p", "MP%s_1" % p, a, d, "vdd", 1.0)
        self.fet("p", "MP%s_2" % p, n1, clk, a, 1.0)
        self.fet("n", "MN%s_1" % p, n1, d, "vss", 0.5)
        self.fet("p", "MP%s_3" % p, n2, clk, "vdd", 1.0)
        self.fet("n", "MN%s_2" % p, n2, n1, b, 1.0)
        self.fet("n", "MN%s_3" % p, b, clk, "vss", 1.0)
        self.fet("p", "MP%s_4" % p, s3, n2, "vdd", 1.0)
        self.fet("n", "MN%s_4" % p, s3, clk, c, 0.6)
        self.fet("n", "MN%s_5" % p, c, n2, "vss", 0.6)
        if qo:
            self.fet("n", "MN%s_o" % p, qo, s3, "vss", wo[0], lo)
            self.fet("p", "MP%s_o" % p, qo, s3, "vdd", wo[1], lo)
        if keeper:
            # add a weak long inverter from the output back to s3: holds s3 while clk is low
            self.fet("n", "MN%s_k" % p, s3, qo, "vss", 0.42, 1.0)
            self.fet("p", "MP%s_k" % p, s3, qo, "vdd", 0.42, 1.0)


# lay out devices on a grid of cols columns, each with its comment above (bias, cp, lpf, pfd)
class GridSheet(Sheet):

    def __init__(self, cols=8):
        Sheet.__init__(self, fmt_g)
        self.n = 0
        self.cols = cols

    # take the next grid cell
    def pos(self):
        i = self.n
        self.n += 1
        return 300 * (i % self.cols), 260 * (i // self.cols)

    # write a device comment (xschem text may not hold braces)
    def comment(self, x, y, text):
        if text:
            self.note(x, y, text.replace("{", "(").replace("}", ")"), 0.18)

    # write the block title, one line of text a line
    def title(self, text):
        for i, line in enumerate(text.split("\n")):
            self.comment(-600, -400 + 22 * i, line)

    # list the ports at the left
    def ports(self, plist):
        for i, (kind, net) in enumerate(plist):
            self.port_at(kind, -600, -200 + 20 * i, i + 1, net)

    # place a MOS in the next cell
    def fet(self, name, typ, d, g, src, b, W, L, m=1, c="", nf=1):
        x, y = self.pos()
        self.mos_at(typ, name, x, y, d, g, src, b, W, L, nf, m)
        self.comment(x + 50, y - 60, c)

    # place a poly resistor in the next cell
    def res(self, name, typ, p, mn, b, L, mult=1, c=""):
        x, y = self.pos()
        self.res_at(typ, name, x, y, p, mn, b, L, mult)
        self.comment(x + 30, y - 60, c)

    # place a MIM capacitor in the next cell
    def mim(self, name, top, bot, W, L, MF=1, c=""):
        x, y = self.pos()
        self.mim_at(name, x, y, top, bot, W, L, MF)
        self.comment(x + 30, y - 60, c)

    # place a wire-load capacitor cw_<net> in the next cell
    def cw(self, net, val, c, bot="vss"):
        x, y = self.pos()
        self.cap_at("cw_" + net, x, y, net, bot, val)
        self.comment(x + 30, y - 60, c)

    # place an inverter
    def inv(self, n, a, y, wn=0.42, wp=0.84, l=0.15, c=""):
        self.fet("MN" + n, "nfet_01v8", y, a, "vss", "vss", wn, l, c=c)
        self.fet("MP" + n, "pfet_01v8", y, a, "vdd", "vdd", wp, l)

    # place a two-input NAND
    def nand2(self, n, a, b, y, wn=0.84, wp=0.84, l=0.15, c=""):
        self.fet("MN" + n + "a", "nfet_01v8", y, a, n + "_x", "vss", wn, l, c=c)
        self.fet("MN" + n + "b", "nfet_01v8", n + "_x", b, "vss", "vss", wn, l)
        self.fet("MP" + n + "a", "pfet_01v8", y, a, "vdd", "vdd", wp, l)
        self.fet("MP" + n + "b", "pfet_01v8", y, b, "vdd", "vdd", wp, l)

    # place a transmission gate
    def tg(self, n, a, y, en, enb, wn=0.42, wp=0.84, l=0.15, c="", nb="vss", pb="vdd"):
        self.fet("MN" + n, "nfet_01v8", y, en, a, nb, wn, l, c=c)
        self.fet("MP" + n, "pfet_01v8", y, enb, a, pb, wp, l)


# lay out devices at coordinates the block script chooses (psel, pi, obuf)
class FreeSheet(Sheet):

    # add the next port at the left
    def port(self, kind, net):
        self.port_at(kind, -400, -2000 + 20 * self.nports, self.nports + 1, net)

    # write a comment
    def text(self, x, y, s):
        self.note(x, y, s)

    # place a MOS, its note on the right
    def fet(self, kind, name, x, y, w, l, g, d, s, b, note=None, model=None):
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        self.mos_at(model, name, x, y, d, g, s, b, w, l)
        if note:
            self.text(x + 50, y - 10, note)

    # place a poly resistor, its note on the right
    def res(self, name, x, y, l, p, m, b, note=None, width="0p35"):
        self.res_at("res_high_po_" + width, name, x, y, p, m, b, l)
        if note:
            self.text(x + 50, y - 10, note)

    # place a MIM capacitor, its note on the right
    def mim(self, name, x, y, w, l, top, bot, note=None):
        self.mim_at(name, x, y, top, bot, w, l)
        if note:
            self.text(x + 50, y - 10, note)

    # place a wire-load capacitor cw_<net>, its note on the right
    def wire_cap(self, net, x, y, value, note):
        self.cap_at("cw_" + net, x, y, net, "vss", value)
        self.text(x + 50, y - 10, note)

    # place an inverter: pmos above, nmos 160 below
    def inv(self, tag, x, y, a, z, wn, wp, l=0.15, note=None):
        self.fet("p", "MP" + tag, x, y, wp, l, a, z, "vdd", "vdd", note)
        self.fet("n", "MN" + tag, x, y + 160, wn, l, a, z, "vss", "vss")
