"""Clock generator schematic"""

L = "0.13u"
devs = []   # (kind, dict)
notes = []  # group texts

def mos(name, kind, d, g, s, w, l=L, ng=1, why=""):
    b = "VDD" if kind == "p" else "VSS"
    devs.append(("m" + kind, dict(name=name, d=d, g=g, s=s, b=b, w=w, l=l, ng=ng, why=why)))

def inv(name, a, y, wn, wp, why="", l=L):
    mos(f"MP{name}", "p", y, a, "VDD", wp, l, why=why)
    mos(f"MN{name}", "n", y, a, "VSS", wn, l, why=why)

def nand(name, ins, y, wn, wp, why=""):
    for i, a in enumerate(ins):
        mos(f"MP{name}{chr(97+i)}", "p", y, a, "VDD", wp, why=why)
    prev = y
    for i, a in enumerate(ins):
        nxt = "VSS" if i == len(ins) - 1 else f"{name.lower()}_s{i}"
        mos(f"MN{name}{chr(97+i)}", "n", prev, a, nxt, wn, why=why)
        prev = nxt

def cinv(name, a, y, en_n, en_p, wn, wp, why=""):
    # clocked inverter: on while en_n high and en_p low
    mid_p, mid_n = f"{name.lower()}_p", f"{name.lower()}_n"
    mos(f"MP{name}a", "p", mid_p, a, "VDD", wp, why=why)
    mos(f"MP{name}b", "p", y, en_p, mid_p, wp, why=why)
    mos(f"MN{name}b", "n", y, en_n, mid_n, wn, why=why)
    mos(f"MN{name}a", "n", mid_n, a, "VSS", wn, why=why)

def res(name, p, m, w, l, why=""):
    devs.append(("r", dict(name=name, p=p, m=m, w=w, l=l, why=why)))

def mim(name, top, bot, w, l, why=""):
    devs.append(("c", dict(name=name, p=top, m=bot, w=w, l=l, why=why)))

def est(name, a, val, why):
    devs.append(("e", dict(name=name, p=a, m="VSS", value=val, why=why)))


# ladder sizes
P = dict(l0="30u", l1="13u", l2="25u", c0="3.2u", c1="3.2u", c2="3.2u")


def describe():
    notes.append((-400, -520, "Clock generator", 0.5))
    notes.append((-400, -470, "CLK is gated by a latch that is transparent while CLK is low, so the gated clock PCLK only changes while CLK is high.", 0.25))
    notes.append((-400, -410, "Every cmim bottom plate sits on VSS, so its substrate capacitance is shorted. Top-plate and wire loads are estimates (CW1 to CW7).", 0.25))
    notes.append((-400, -440, "A three-section rppd-cmim ladder sets both dead times. Each tap is sensed by the same inverter (I21, I11, I14) on a ramp of similar slope, so the slow-ramp sense delay cancels between the outgoing phase, the plate clocks and the incoming phase.", 0.25))

    # input buffer
    inv("I1", "CLK", "clkb", "0.7u", "1.4u", why="W 0.7u/1.4u: small load on the 50 Ohm clock")
    inv("I2", "clkb", "ck", "1u", "2u", why="W 1u/2u: drives latch, NAND3, CKC and delay")

    # comparator clock
    inv("I3", "clkb", "ckc_b", "1u", "2u", why="W 1u/2u: predriver for CKC")
    inv("I4", "ckc_b", "CKC", "2u", "4u", why="W 2u/4u: 20 fF salatch clock, edge under 150 ps")

    # enable latch, transparent while CLK is low
    cinv("L1", "EN", "enlb", "clkb", "ck", "0.5u", "1u", why="W 0.5u/1u: latch input")
    inv("I5", "enlb", "enl", "0.5u", "1u", why="W 0.5u/1u: latch output")
    cinv("L2", "enl", "enlb", "ck", "clkb", "0.3u", "0.3u", why="W 0.3u: weak keeper")

    # delayed clock for the gate, so the latch has closed before PCLK rises
    inv("I6", "ck", "ckd1", "0.3u", "0.6u", why="W 0.3u: delay only")
    inv("I7", "ckd1", "ckd", "0.3u", "0.6u", why="W 0.3u: delay only")

    # clock gate
    nand("G1", ["ck", "ckd", "enl"], "pclkb", "1.5u", "1u", why="W 1.5u/1u: 3-stack NAND, balanced edges")
    inv("I8", "pclkb", "pclk", "1u", "2u", why="W 1u/2u: PCLK fans out to 4 gates")

    # three-section rppd-cmim ladder, every tap sensed by the same inverter
    inv("I10", "pclk", "d1", "1u", "3u", why="W 1u/3u: low Ron against the ladder, equal edges")
    res("R0", "d1", "d0r", "0.5u", P["l0"], why=f"rppd {P['l0']} x 0.5u: lead-in, so the outgoing phase also starts from a sensed ramp")
    mim("C0", "d0r", "VSS", P["c0"], P["c0"], why=f"cmim {P['c0']} square: first tap, bottom plate on VSS")
    inv("I21", "d0r", "pclkd", "1u", "1.3u", why="W 1u/1.3u: same sense stage as I11 and I14, so their delays cancel")
    inv("I9", "pclkd", "pclkn", "0.5u", "1u", why="W 0.5u/1u: B-side phase input")

    # first dead time, PH fall to CK switch
    res("R1", "d0r", "d1r", "0.5u", P["l1"], why=f"rppd {P['l1']} x 0.5u: dead time 1 with C1")
    mim("C1", "d1r", "VSS", P["c1"], P["c1"], why=f"cmim {P['c1']} square: dead time 1, bottom plate on VSS")
    inv("I11", "d1r", "a2", "1u", "1.3u", why="W 1u/1.3u: trips near VDD/2 on the RC node, same as I21 and I14")
    inv("I12", "a2", "b2", "1.5u", "3u", why="W 1.5u/3u: sharpens the sensed edge, predriver for CKA")

    # second delay, CK switch to PH rise, as a second section of the same RC ladder
    res("R2", "d1r", "d2r", "0.5u", P["l2"], why=f"rppd {P['l2']} x 0.5u: dead time 2 with C2")
    mim("C2", "d2r", "VSS", P["c2"], P["c2"], why=f"cmim {P['c2']} square: dead time 2, bottom plate on VSS")
    inv("I14", "d2r", "a3", "1u", "1.3u", why="W 1u/1.3u: same sense stage as I21 and I11, drives G2 and I16")
    inv("I16", "a3", "b3", "1u", "2u", why="W 1u/2u: complement of a3, fast so PHB rises with PHA")

    # phase outputs
    nand("G2", ["pclkd", "a3"], "pha_b", "2u", "2u", why="W 2u: drives the PHA output stage")
    inv("I17", "pha_b", "PHA", "2u", "4u", why="W 2u/4u: 50 fF cp_drv input, edge under 150 ps")
    nand("G3", ["pclkn", "b3"], "phb_b", "2u", "2u", why="W 2u: drives the PHB output stage")
    inv("I18", "phb_b", "PHB", "2u", "4u", why="W 2u/4u: 50 fF cp_drv input, edge under 150 ps")

    # plate clocks
    inv("I19", "b2", "CKA", "2u", "4u", why="W 2u/4u: 50 fF cp_drv input, edge under 150 ps")
    inv("I23", "b2", "b2n", "1u", "2u", why="W 1u/2u: sharp predriver for CKB")
    inv("I20", "b2n", "CKB", "2u", "4u", why="W 2u/4u: 50 fF cp_drv input, edge under 150 ps")

    # wire loads
    est("CW1", "ck", "3f", "estimate: ck wire, 3 fF")
    est("CW2", "pclk", "3f", "estimate: pclk wire, 3 fF")
    est("CW7", "d0r", "2f", "estimate: C0 top plate and wire, 2 fF")
    est("CW3", "d1r", "2f", "estimate: C1 top plate and wire, 2 fF")
    est("CW4", "d2r", "2f", "estimate: C2 top plate and wire, 2 fF")
    est("CW5", "a2", "2f", "estimate: a2 wire, 2 fF")
    est("CW6", "a3", "2f", "estimate: a3 wire, 2 fF")


def write(path):
    out = []
    out.append("v {xschem version=3.4.8RC file_version=1.3}")
    for k in "GKVSE":
        out.append(k + " {}")
    for i, (x, y, txt, size) in enumerate(notes):
        out.append(f"T {{{txt}}} {x} {y} 0 0 {size} {size} {{}}")
    pins = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "EN"),
            ("opin", "PHA"), ("opin", "PHB"), ("opin", "CKA"), ("opin", "CKB"), ("opin", "CKC")]
    count = [0]

    def label(x, y, net):
        count[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count[0]} lab={net}}}")

    for i, (sym, net) in enumerate(pins):
        out.append(f"C {{{sym}.sym}} -400 {-340 + 20*i} 0 0 {{name=p{i+1} lab={net}}}")
    cols = 8
    for i, (kind, d) in enumerate(devs):
        x = 300 * (i % cols)
        y = 200 * (i // cols)
        if kind in ("mn", "mp"):
            model = "sg13_lv_nmos" if kind == "mn" else "sg13_lv_pmos"
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={d['name']} l={d['l']} w={d['w']} ng={d['ng']} m=1 model={model} spiceprefix=X}}")
            top, bot = (d["d"], d["s"]) if kind == "mn" else (d["s"], d["d"])
            label(x + 20, y - 30, top)
            label(x + 20, y + 30, bot)
            label(x - 20, y, d["g"])
            label(x + 20, y, d["b"])
        elif kind == "r":
            out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={d['name']} w={d['w']} l={d['l']} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
            label(x, y - 30, d["p"])
            label(x, y + 30, d["m"])
        elif kind == "c":
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={d['name']} model=cap_cmim w={d['w']} l={d['l']} m=1 spiceprefix=X}}")
            label(x, y - 30, d["p"])
            label(x, y + 30, d["m"])
        elif kind == "e":
            out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={d['name']} m=1 value={d['value']}}}")
            label(x, y - 30, d["p"])
            label(x, y + 30, d["m"])
        out.append(f"T {{{d['why']}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    out.append("T {Drawn by xschem/draw/clock.py. Change the circuit there and rerun it.} -400 -600 0 0 0.25 0.25 {}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"wrote {path}, {len(devs)} devices")


if __name__ == "__main__":
    describe()
    write("xschem/clkgen.sch")
