"""Pump core and driver schematics"""

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "capa": {"P": (0, -30), "M": (0, 30)},
}
SYM = {
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos", "sg13_hv_nmos"),
    "hvp": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos", "sg13_hv_pmos"),
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos", "sg13_lv_nmos"),
    "lvp": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos", "sg13_lv_pmos"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "cmim", "cap_cmim"),
    "capa": ("capa.sym", "capa", None),
}


class Sheet:
    def __init__(self, title, notes):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append("T {%s} -400 -520 0 0 0.5 0.5 {}" % title)
        for k, n in enumerate(notes):
            self.lines.append("T {%s} -400 %d 0 0 0.25 0.25 {}" % (n, -470 + 30 * k))
        self.label = 0
        self.port_y = -400 + 30 * max(0, len(notes) - 2)
        self.x = 0
        self.y = 0
        self.col = 0

    def ports(self, items):
        for kind, name in items:
            self.label += 1
            self.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, self.port_y, self.label, name))
            self.port_y += 20

    def row(self):
        self.col = 0
        self.x = 0
        self.y += 200

    def heading(self, text):
        if self.col:
            self.row()
        self.lines.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (text, -100, self.y - 80))

    def dev(self, kind, name, pins, note, **param):
        symbol, shape, model = SYM[kind]
        x, y = self.x, self.y
        attrs = "name=%s" % name
        if shape in ("nmos", "pmos"):
            attrs += " l=%s w=%s ng=%s m=1 model=%s spiceprefix=X" % (
                param["l"], param["w"], param.get("ng", 1), model)
        elif shape == "cmim":
            attrs += " model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (param["w"], param["l"])
        else:
            attrs += " value=%s m=1" % param["value"]
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (symbol, x, y, attrs))
        for pin, net in pins.items():
            dx, dy = PINS[shape][pin]
            self.label += 1
            self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x + dx, y + dy, self.label, net))
        self.lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (note, x + 40, y + 40))
        self.col += 1
        self.x += 300
        if self.col == 8:
            self.row()

    def write(self, path):
        self.lines.append("T {Drawn by xschem/draw/pump.py. Change the circuit there and rerun it.} -400 -600 0 0 0.25 0.25 {}")
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


def mos(s, kind, name, d, g, src, b, w, l, ng, note):
    s.dev(kind, name, {"D": d, "G": g, "S": src, "B": b}, note, w=w, l=l, ng=ng)


# cp_core sizes
CORE = dict(
    n1_w="20u", n1_ng=4,
    p1_w="40u", p1_ng=4,
    p2_w="40u", p2_ng=4,
    p3_w="30u", p3_ng=3,
    pd_w="4u", pu_w="10u", pu3_w="16u",
    sel_w="12u",
    pair="18.26u", npair="23.1u",
    unit="51.64u",
    pre_w="200u", pre_ng=20, prev_w="20u", prev_ng=2,
)

# cp_drv sizes
DRIVER = dict(
    pl1_n="24u", pl1_p="60u", pl1_ngn=4, pl1_ngp=10,
    pl2_n="30u", pl2_p="72u", pl2_ngn=5, pl2_ngp=12,
    s3_n="6u", s3_p="15u", s2_n="1.5u", s2_p="4u",
    g_n="6u", g_p="15u", g2_n="1.5u", g2_p="4u",
    dly="5.16u", dec="258.2u",
)


def core(S):
    s = Sheet("Charge pump core", [
        "Two stages, two branches in antiphase. X1 and Y2 plates follow CKA, Y1 and X2 plates follow CKB.",
        "Every PMOS switch gate is pulled to VSS while it conducts and to its own rail or node while off, so the drive does not depend on the load.",
        "The pull-ups are gated by small coupled pairs timed from PHA and PHB, so every switch is off before the plates move.",
        "Flying capacitors are 4 pF cap_cmim units, bottom plate on the plate drive. Plain capacitors are parasitic estimates.",
        "While PRE is high, MPO charges VOUT from VDD and MPV charges V1 from VDD. PV is shifted to V1, so MPV stays off when V1 runs ahead of VOUT at start-up.",
    ])
    s.ports([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VOUT"), ("ipin", "PRE"),
             ("ipin", "PLA1"), ("ipin", "PLB1"), ("ipin", "PLA2"), ("ipin", "PLB2"),
             ("ipin", "GA"), ("ipin", "GAN"), ("ipin", "GB"), ("ipin", "GBN"), ("ipin", "PREB")])

    # branch description: (suffix, stage-1 node, stage-2 node, plate1, plate2, charge-phase clock for stage-1 gate,
    #   phase in which stage-1 delivers (clock), its V1 pair node, other phase clock, VOUT pair node of stage-2 delivery)
    branches = [
        dict(b="A", n1="X1", n2="X2", pl1="PLA1", pl2="PLA2", on1="GA", p1="PA", on2="GB", po="OB", gi1="GIX1", gi1o="GIY1"),
        dict(b="B", n1="Y1", n2="Y2", pl1="PLB1", pl2="PLB2", on1="GB", p1="PB", on2="GA", po="OA", gi1="GIY1", gi1o="GIX1"),
    ]

    for br in branches:
        b, n1, n2 = br["b"], br["n1"], br["n2"]
        s.heading("Branch %s switches" % b)
        mos(s, "hvn", "MN1" + b, "VDD", br["gi1"], n1, "VSS", S["n1_w"], "0.45u", S["n1_ng"],
            "W %s: stage-1 input, about 250 Ohm at ss_cold" % S["n1_w"])
        mos(s, "hvp", "MP1" + b, "V1", "GO" + n1, n1, "W" + n1, S["p1_w"], "0.4u", S["p1_ng"],
            "W %s: stage-1 output, gate to VSS, about 300 Ohm at ss_cold" % S["p1_w"])
        mos(s, "hvp", "MP2" + b, n2, "GI" + n2, "V1", "WI" + n2, S["p2_w"], "0.4u", S["p2_ng"],
            "W %s: stage-2 input, gate to VSS, about 300 Ohm at ss_cold" % S["p2_w"])
        mos(s, "hvp", "MP3" + b, "VOUT", "GO" + n2, n2, "WO" + n2, S["p3_w"], "0.4u", S["p3_ng"],
            "W %s: stage-2 output, gate to VSS, about 250 Ohm at ss_cold" % S["p3_w"])

        s.heading("Branch %s gate drivers" % b)
        mos(s, "hvn", "MD1" + b, "GO" + n1, br["on1"], "VSS", "VSS", S["pd_w"], "0.45u", 1,
            "W %s: pulls the gate down in 0.3 ns" % S["pd_w"])
        mos(s, "hvp", "MU1" + b, "GO" + n1, br["p1"], "V1", "V1", S["pu_w"], "0.4u", 1,
            "W %s: lifts the gate to V1 inside the dead time" % S["pu_w"])
        mos(s, "hvn", "MD2" + b, "GI" + n2, br["on1"], "VSS", "VSS", S["pd_w"], "0.45u", 1,
            "W %s: pulls the gate down in 0.3 ns" % S["pd_w"])
        mos(s, "hvp", "MU2" + b, "GI" + n2, br["p1"], n2, "WI" + n2, S["pu_w"], "0.4u", 1,
            "W %s: ties the gate to its node before the plates move" % S["pu_w"])
        mos(s, "hvn", "MD3" + b, "GO" + n2, br["on2"], "VSS", "VSS", S["pd_w"], "0.45u", 1,
            "W %s: pulls the gate down in 0.3 ns" % S["pd_w"])
        mos(s, "hvp", "MU3" + b, "GO" + n2, br["po"], "VOUT", "VOUT", S["pu3_w"], "0.4u", 2,
            "W %s: lifts the gate to VOUT inside the dead time" % S["pu3_w"])

        s.heading("Branch %s well selectors" % b)
        for tag, well, a, c in (("1", "W" + n1, n1, "V1"), ("2", "WI" + n2, "V1", n2), ("3", "WO" + n2, n2, "VOUT")):
            mos(s, "hvp", "MS%s%s1" % (tag, b), well, c, a, well, S["sel_w"], "0.4u", 1,
                "W %s: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V" % S["sel_w"])
            mos(s, "hvp", "MS%s%s2" % (tag, b), well, a, c, well, S["sel_w"], "0.4u", 1,
                "W %s: well follows the higher terminal" % S["sel_w"])

        s.heading("Branch %s flying capacitors, 4 pF units" % b)
        for k in range(3):
            s.dev("cmim", "C1%s%d" % (b, k + 1), {"P": n1, "M": br["pl1"]},
                  "3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF", w=S["unit"], l=S["unit"])
        for k in range(4):
            s.dev("cmim", "C2%s%d" % (b, k + 1), {"P": n2, "M": br["pl2"]},
                  "4 units, 16 pF", w=S["unit"], l=S["unit"])

    s.heading("Stage-1 input gate pair on V1, swings V1 to V1 + VDD")
    s.dev("cmim", "CGX", {"P": "GIX1", "M": "GB"}, "0.8 pF: 10 times the gate load", w=S["npair"], l=S["npair"])
    s.dev("cmim", "CGY", {"P": "GIY1", "M": "GA"}, "0.8 pF: 10 times the gate load", w=S["npair"], l=S["npair"])
    mos(s, "hvn", "MKX", "GIX1", "GIY1", "V1", "VSS", "2u", "0.45u", 1, "W 2u: clamps the low level to V1")
    mos(s, "hvn", "MKY", "GIY1", "GIX1", "V1", "VSS", "2u", "0.45u", 1, "W 2u: clamps the low level to V1")

    s.heading("Pull-up timing pairs on V1 and VOUT, swing rail - VDD to rail")
    for node, other, clk, oclk, rail in (("PA", "QA", "GA", "GAN", "V1"), ("QA", "PA", "GAN", "GA", "V1"),
                                         ("PB", "QB", "GB", "GBN", "V1"), ("QB", "PB", "GBN", "GB", "V1"),
                                         ("OA", "RA", "GA", "GAN", "VOUT"), ("RA", "OA", "GAN", "GA", "VOUT"),
                                         ("OB", "RB", "GB", "GBN", "VOUT"), ("RB", "OB", "GBN", "GB", "VOUT")):
        s.dev("cmim", "CT" + node, {"P": node, "M": clk}, "0.5 pF: 8 times the node load", w=S["pair"], l=S["pair"])
        mos(s, "hvp", "MT" + node, node, other, rail, rail, "1u", "0.4u", 1, "W 1u: clamps the high level to the rail")

    s.heading("Precharge while PRE is high")
    mos(s, "hvp", "MPO", "VOUT", "PG", "VDD", "WPO", S["pre_w"], "0.4u", S["pre_ng"],
        "W %s: charges 500 pF to VDD - 0.15 V in 640 ns against 200 uA at tt" % S["pre_w"])
    mos(s, "hvp", "MPV", "V1", "PV", "VDD", "WPV", S["prev_w"], "0.4u", S["prev_ng"],
        "W %s: V1 to VDD - 0.1 V in 300 ns at ss_cold, fed from VDD, not VOUT" % S["prev_w"])
    for tag, well, a, c in (("O", "WPO", "VDD", "VOUT"), ("V", "WPV", "VDD", "V1")):
        mos(s, "hvp", "MSP%s1" % tag, well, c, a, well, S["sel_w"], "0.4u", 1, "W %s: well follows the higher terminal" % S["sel_w"])
        mos(s, "hvp", "MSP%s2" % tag, well, a, c, well, S["sel_w"], "0.4u", 1, "W %s: well follows the higher terminal" % S["sel_w"])
    mos(s, "hvn", "MLN1", "PG", "PRE", "VSS", "VSS", "4u", "0.45u", 1, "W 4u: level shifter to VOUT, wins against 1u")
    mos(s, "hvn", "MLN2", "PGN", "PREB", "VSS", "VSS", "4u", "0.45u", 1, "W 4u: level shifter to VOUT, wins against 1u")
    mos(s, "hvp", "MLP1", "PG", "PGN", "VOUT", "VOUT", "1u", "0.4u", 1, "W 1u: weaker than the pull-down, lifts PG in 20 ns")
    mos(s, "hvp", "MLP2", "PGN", "PG", "VOUT", "VOUT", "1u", "0.4u", 1, "W 1u: weaker than the pull-down")
    mos(s, "hvn", "MLN3", "PV", "PRE", "VSS", "VSS", "4u", "0.45u", 1, "W 4u: level shifter to V1, wins against 1u")
    mos(s, "hvn", "MLN4", "PVN", "PREB", "VSS", "VSS", "4u", "0.45u", 1, "W 4u: level shifter to V1, wins against 1u")
    mos(s, "hvp", "MLP3", "PV", "PVN", "V1", "V1", "1u", "0.4u", 1,
        "W 1u: holds PV at V1, so MPV stays off while V1 runs ahead of VOUT")
    mos(s, "hvp", "MLP4", "PVN", "PV", "V1", "V1", "1u", "0.4u", 1, "W 1u: weaker than the pull-down")

    s.heading("Parasitic estimates, to VSS")
    est = [
        ("CEPA1", "PLA1", "0.6p", "estimate: bottom plate, 5% of 12 pF"),
        ("CEPB1", "PLB1", "0.6p", "estimate: bottom plate, 5% of 12 pF"),
        ("CEPA2", "PLA2", "0.8p", "estimate: bottom plate, 5% of 16 pF"),
        ("CEPB2", "PLB2", "0.8p", "estimate: bottom plate, 5% of 16 pF"),
        ("CEX1", "X1", "0.15p", "estimate: top plate 1% of 12 pF and wire"),
        ("CEY1", "Y1", "0.15p", "estimate: top plate 1% of 12 pF and wire"),
        ("CEX2", "X2", "0.19p", "estimate: top plate 1% of 16 pF and wire"),
        ("CEY2", "Y2", "0.19p", "estimate: top plate 1% of 16 pF and wire"),
        ("CEV1", "V1", "50f", "estimate: V1 wiring"),
        ("CEGA", "GA", "0.15p", "estimate: bottom plates of three pair caps and wire"),
        ("CEGB", "GB", "0.15p", "estimate: bottom plates of three pair caps and wire"),
        ("CEGAN", "GAN", "0.08p", "estimate: bottom plates of two pair caps and wire"),
        ("CEGBN", "GBN", "0.08p", "estimate: bottom plates of two pair caps and wire"),
    ]
    for name, net, value, note in est:
        s.dev("capa", name, {"P": net, "M": "VSS"}, note, value=value)

    return s


def driver(D):
    s = Sheet("Plate and gate clock drivers", [
        "PRE forces the rest state (phase B) on every output, whatever the inputs do.",
        "The plate clocks pass a delay line of about 0.5 ns, so the switches of the outgoing phase are off before any plate moves.",
        "The gate clocks of the incoming phase wait for a plate of that phase to rise, so no switch turns on before the plates have moved.",
    ])
    s.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PHA"), ("ipin", "PHB"), ("ipin", "CKA"), ("ipin", "CKB"),
             ("ipin", "PRE"),
             ("opin", "PLA1"), ("opin", "PLB1"), ("opin", "PLA2"), ("opin", "PLB2"),
             ("opin", "GA"), ("opin", "GAN"), ("opin", "GB"), ("opin", "GBN"), ("opin", "PREB")])


    def inv(name, a, y, wn, wp, note, ngn=1, ngp=1):
        mos(s, "lvp", "MP" + name, y, a, "VDD", "VDD", wp, "0.13u", ngp, note)
        mos(s, "lvn", "MN" + name, y, a, "VSS", "VSS", wn, "0.13u", ngn, note)


    def nand(name, a, b, y, note):
        mos(s, "lvp", "MP%sA" % name, y, a, "VDD", "VDD", "1u", "0.13u", 1, note)
        mos(s, "lvp", "MP%sB" % name, y, b, "VDD", "VDD", "1u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sA" % name, y, a, name.lower() + "_n", "VSS", "1u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sB" % name, name.lower() + "_n", b, "VSS", "VSS", "1u", "0.13u", 1, note)


    def nor(name, a, b, y, note):
        mos(s, "lvp", "MP%sA" % name, name.lower() + "_p", a, "VDD", "VDD", "2u", "0.13u", 1, note)
        mos(s, "lvp", "MP%sB" % name, y, b, name.lower() + "_p", "VDD", "2u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sA" % name, y, a, "VSS", "VSS", "0.5u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sB" % name, y, b, "VSS", "VSS", "0.5u", "0.13u", 1, note)


    s.heading("Supply decoupling")
    s.dev("cmim", "CDEC", {"P": "VDD", "M": "VSS"},
          "100 pF: holds VDD while the switches stop drawing in the dead time, bottom plate on VSS", w=D["dec"], l=D["dec"])

    s.heading("PRE")
    inv("PRE", "PRE", "PREB", "1u", "2u", "W 1u/2u: drives the level shifter and four gates")


    def delay(name, a, y, note):
        nodes = [a] + ["%s_%d" % (name.lower(), k + 1) for k in range(3)] + [y]
        for k in range(4):
            inv("%s%d" % (name, k + 1), nodes[k], nodes[k + 1], "0.5u", "1u", note)
            s.dev("cmim", "C%s%d" % (name, k + 1), {"P": nodes[k + 1], "M": "VSS"}, "40 fF: sets the stage delay",
                  w=D["dly"], l=D["dly"])


    def nand3(name, a, b, c, y, note):
        for pin, net in (("A", a), ("B", b), ("C", c)):
            mos(s, "lvp", "MP%s%s" % (name, pin), y, net, "VDD", "VDD", "1u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sA" % name, y, a, name.lower() + "_n1", "VSS", "1.5u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sB" % name, name.lower() + "_n1", b, name.lower() + "_n2", "VSS", "1.5u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sC" % name, name.lower() + "_n2", c, "VSS", "VSS", "1.5u", "0.13u", 1, note)


    def aoi21(name, a, b, c, y, note):
        # y = !((a & b) | c)
        mos(s, "lvp", "MP%sA" % name, name.lower() + "_p", a, "VDD", "VDD", "2u", "0.13u", 1, note)
        mos(s, "lvp", "MP%sB" % name, name.lower() + "_p", b, "VDD", "VDD", "2u", "0.13u", 1, note)
        mos(s, "lvp", "MP%sC" % name, y, c, name.lower() + "_p", "VDD", "2u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sA" % name, y, a, name.lower() + "_n", "VSS", "1u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sB" % name, name.lower() + "_n", b, "VSS", "VSS", "1u", "0.13u", 1, note)
        mos(s, "lvn", "MN%sC" % name, y, c, "VSS", "VSS", "0.5u", "0.13u", 1, note)


    s.heading("Plate clock delay")
    delay("DA", "CKA", "cka_d", "delays the plates so that every switch is off before they move")
    delay("DB", "CKB", "ckb_d", "delays the plates so that every switch is off before they move")

    for out, src, gate, stage2 in (("PLA1", "cka_d", "nand", "pl1"), ("PLB2", "cka_d", "nand", "pl2"),
                                   ("PLB1", "ckb_d", "nor", "pl1"), ("PLA2", "ckb_d", "nor", "pl2")):
        s.heading("Plate driver " + out)
        t = out.lower()
        if gate == "nand":
            nand("G" + out, src, "PREB", t + "_1", "small: light load on the delay line")
        else:
            nor("G" + out, src, "PRE", t + "_1", "small: light load on the delay line")
        inv(out + "2", t + "_1", t + "_2", D["s2_n"], D["s2_p"], "taper of four")
        inv(out + "3", t + "_2", t + "_3", D["s3_n"], D["s3_p"], "taper of four")
        n, p = D[stage2 + "_n"], D[stage2 + "_p"]
        inv(out + "4", t + "_3", out, n, p, "W %s/%s: edge under 1 ns, 40 Ohm against the switches" % (n, p),
            D[stage2 + "_ngn"], D[stage2 + "_ngp"])

    s.heading("Gate clocks of phase A, on only after PLB2 has risen")
    nand3("GGA", "PHA", "PLB2", "PREB", "ga_1", "small: light load on PHA and the plate")
    s.heading("Gate clocks of phase B, on only after PLA2 has risen")
    aoi21("GGB", "PHB", "PLA2", "PRE", "gb_1", "small: light load on PHB and the plate")
    for ph in ("A", "B"):
        s.heading("Gate clock buffers of phase " + ph)
        t = "g" + ph.lower()
        inv("G%s2" % ph, t + "_1", t + "_2", D["g2_n"], D["g2_p"], "taper of four")
        inv("G%s3" % ph, t + "_2", t + "_3", D["g2_n"], D["g2_p"], "matches the complement path delay")
        inv("G%s4" % ph, t + "_3", "G" + ph, D["g_n"], D["g_p"], "W %s/%s: 0.3 pF of pair caps and pull-downs" % (D["g_n"], D["g_p"]))
        inv("G%sN" % ph, t + "_2", "G%sN" % ph, D["g_n"], D["g_p"], "W %s/%s: same load as the true clock" % (D["g_n"], D["g_p"]))

    return s


def main():
    for name, sheet in (("cp_core", core(CORE)), ("cp_drv", driver(DRIVER))):
        path = "xschem/%s.sch" % name
        sheet.write(path)
        print("wrote", path)


if __name__ == "__main__":
    main()
