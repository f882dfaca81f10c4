"""Sense-path schematics"""
import os

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sch:
    def __init__(self):
        self.out = [HEAD]
        self.count = 0

    def text(self, x, y, s, size=0.2):
        self.out.append("T {%s} %d %d 0 0 %s %s {}\n" % (s, x, y, size, size))

    def lab(self, x, y, net):
        self.count += 1
        self.out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}\n" % (x, y, self.count, net))

    def port(self, kind, x, y, net):
        self.count += 1
        self.out.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}\n" % (kind, x, y, self.count, net))

    def mos(self, kind, x, y, name, d, g, s, b, w, l, ng=1, note=None):
        self.out.append("C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 "
                        "model=sg13_lv_%s spiceprefix=X}\n" % (kind, x, y, name, l, w, ng, kind))
        dy = -30 if kind == "nmos" else 30
        self.lab(x + 20, y + dy, d)
        self.lab(x + 20, y - dy, s)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y, b)
        if note:
            self.text(x + 60, y - 10, note)

    def res(self, model, x, y, name, p, m, w, l, b=0, note=None):
        self.out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=VSS "
                        "spiceprefix=X b=%d m=1}\n" % (model, x, y, name, w, l, model, b))
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        if note:
            self.text(x + 40, y - 10, note)

    def mim(self, x, y, name, top, bottom, w, l, note=None):
        self.out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 "
                        "spiceprefix=X}\n" % (x, y, name, w, l))
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bottom)
        if note:
            self.text(x + 40, y - 10, note)

    def cap(self, x, y, name, p, m, value, note=None):
        self.out.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}\n"
                        % (x, y, name, value))
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        if note:
            self.text(x + 40, y - 10, note)

    def write(self, path):
        self.text(-600, -600, "Drawn by xschem/draw/sense.py. Change the circuit there and rerun it.")
        with open(path, "w") as out:
            out.write("".join(self.out))


TGN, TGP = "0.15u", "0.5u"


def divider(cc_w="11.2u", cc_l="11.2u", ct_w="2u", ct_l="2u"):
    sch = Sch()
    for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VOUT"), ("ipin", "TRIM0"),
                                     ("ipin", "TRIM1"), ("ipin", "TRIM2"), ("ipin", "TRIM3"), ("ipin", "TRIM4"),
                                     ("opin", "TAP")]):
        sch.port(kind, -600, -400 + 20 * i, net)
    sch.text(-600, -560, "Feedback divider", 0.4)
    sch.text(-600, -500, "425 equal rhigh units, taps 138 to 169. Code k selects tap 169 - k.")

    # string
    unit = dict(w="1.8e-6", l="1.09e-6")
    sch.text(-200, -300, "Every unit is drawn as its own instance: merged runs would lump the string capacitance at",)
    sch.text(-200, -280, "their ends and change the head resistance share, so the ratio and the tap lag would be wrong.")
    sch.res("rhigh", 0, -160, "RTOP[255:0]", "VOUT,s[424:170]", "s[424:169]", note="units 425 to 170", **unit)
    sch.res("rhigh", 0, 0, "RTAP[30:0]", "s[169:139]", "s[168:138]",
            note="units 169 to 139, tapped. w 1.8u l 1.09u: 0.93 kOhm, 396 kOhm in all, 9.3 uA at ff_hot. Area set by the 1% ratio mismatch", **unit)
    sch.res("rhigh", 0, 160, "RBOT[137:0]", "s[138:1]", "s[137:1],VSS", note="units 138 to 1", **unit)
    sch.cap(0, 320, "CS[424:1]", "s[424:1]", "VSS", "0.1f", note="estimate: metal link between units")

    # compensation
    a1 = float(cc_w[:-1]) * float(cc_l[:-1]) * 1.5
    a2 = float(ct_w[:-1]) * float(ct_l[:-1]) * 1.5
    sch.text(400, -300, "The string current on a ramp is cancelled at s153 and the TAP load at TAP, so no ramp current")
    sch.text(400, -280, "flows through the selection tree, whose on-resistance would otherwise add lag.")
    sch.mim(500, -160, "CCS", "s[153]", "VOUT", cc_w, cc_l,
            note="cancels the string capacitance on a VOUT ramp; bottom plate on VOUT")
    sch.mim(800, -160, "CCT", "TAP", "VOUT", ct_w, ct_l, note="cancels the preamp and tree load on TAP, 6 fF: balances the lead at ff_hot against the lag at ss_cold")
    sch.cap(500, 0, "CBS", "VOUT", "VSS", "%.2ff" % (0.05 * a1), note="estimate: bottom plates, 5%")
    sch.cap(800, 0, "CBT", "VOUT", "VSS", "%.2ff" % (0.05 * a2))
    sch.cap(500, 160, "CTS", "s[153]", "VSS", "%.2ff" % (0.02 * a1), note="estimate: top plates, 2%")
    sch.cap(800, 160, "CTT", "TAP", "VSS", "%.2ff" % (0.02 * a2))

    # trim complements
    for i in range(5):
        x = 1200 + 200 * i
        sch.mos("pmos", x, -400, "MPI%d" % i, "T%dB" % i, "TRIM%d" % i, "VDD", "VDD", "0.6u", "0.13u",
                note="static" if i == 0 else None)
        sch.mos("nmos", x, -300, "MNI%d" % i, "T%dB" % i, "TRIM%d" % i, "VSS", "VSS", "0.3u", "0.13u")

    # selection tree
    levels = [
        ("s[169:139:2]", "s[168:138:2]", "a[0:15]", 16),
        ("a[0:14:2]", "a[1:15:2]", "b[0:7]", 8),
        ("b[0:6:2]", "b[1:7:2]", "c[0:3]", 4),
        ("c[0:2:2]", "c[1:3:2]", "d[0:1]", 2),
        ("d[0]", "d[1]", "TAP", 1),
    ]
    for k, (ina, inb, out, n) in enumerate(levels):
        x = 1200 + 300 * k
        arr = "[%d:0]" % (n - 1) if n > 1 else ""
        sel, selb = "TRIM%d" % k, "T%dB" % k
        sch.mos("nmos", x, -100, "MN%dA%s" % (k + 1, arr), ina, selb, out, "VSS", TGN, "0.13u")
        sch.mos("pmos", x, 0, "MP%dA%s" % (k + 1, arr), ina, sel, out, "VDD", TGP, "0.13u")
        sch.mos("nmos", x, 150, "MN%dB%s" % (k + 1, arr), inb, sel, out, "VSS", TGN, "0.13u")
        sch.mos("pmos", x, 250, "MP%dB%s" % (k + 1, arr), inb, selb, out, "VDD", TGP, "0.13u")
    sch.text(1200, -200, "TG n %s, p %s: small junctions, since every fF at the taps adds lag. The PMOS carries the 0.82 to 1.07 V taps. n-wells on VDD" % (TGN, TGP))
    sch.cap(1200, 450, "CWA[15:0]", "a[0:15]", "VSS", "0.5f", note="estimate: tree wiring")
    sch.cap(1400, 450, "CWB[7:0]", "b[0:7]", "VSS", "2f")
    sch.cap(1600, 450, "CWC[3:0]", "c[0:3]", "VSS", "2f")
    sch.cap(1800, 450, "CWD[1:0]", "d[0:1]", "VSS", "2f")
    sch.cap(2000, 450, "CWT", "TAP", "VSS", "5f", note="estimate: route to the preamp")
    return sch


def preamp():
    sch = Sch()
    for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                                     ("opin", "OUTP"), ("opin", "OUTN")]):
        sch.port(kind, -600, -300 + 20 * i, net)
    sch.text(-600, -460, "Comparator preamplifier", 0.4)

    # bias
    sch.res("rppd", -300, -100, "RB", "VDD", "NB", "0.5e-6", "29.4e-6", b=7,
            note="240 um of rppd: 3.8 uA reference at tt")
    sch.mos("nmos", -320, 60, "MB", "NB", "NB", "VSS", "VSS", "0.5u", "6u",
            note="long diode at high overdrive: its Vgs rises at ff_hot, which holds the rise to 23%")
    sch.mos("nmos", 0, 200, "MT1", "TL", "NB", "VSS", "VSS", "0.5u", "6u", note="MT1, MT2: tail, twice the reference")
    sch.mos("nmos", 200, 200, "MT2", "TL", "NB", "VSS", "VSS", "0.5u", "6u")

    # load bias, a quarter of the reference from four stacked units
    sch.mos("nmos", -700, 60, "MT3A", "PB", "NB", "S1", "VSS", "0.5u", "6u",
            note="MT3A to MT3D: four stacked units, a quarter of the reference")
    sch.mos("nmos", -700, 160, "MT3B", "S1", "NB", "S2", "VSS", "0.5u", "6u")
    sch.mos("nmos", -700, 260, "MT3C", "S2", "NB", "S3", "VSS", "0.5u", "6u")
    sch.mos("nmos", -700, 360, "MT3D", "S3", "NB", "VSS", "VSS", "0.5u", "6u")
    sch.mos("pmos", -700, -120, "MPB", "PB", "PB", "VDD", "VDD", "3u", "6u",
            note="MPB, MP1A to MP2B: 3u/6u, low overdrive so they stay saturated with 0.3 V across them")
    sch.mos("pmos", 0, -280, "MP1A", "OUTN", "PB", "VDD", "VDD", "3u", "6u",
            note="two units a side carry half of each input device current, so the loads can be twice as large")
    sch.mos("pmos", 150, -280, "MP1B", "OUTN", "PB", "VDD", "VDD", "3u", "6u")
    sch.mos("pmos", 300, -280, "MP2A", "OUTP", "PB", "VDD", "VDD", "3u", "6u")
    sch.mos("pmos", 450, -280, "MP2B", "OUTP", "PB", "VDD", "VDD", "3u", "6u")

    # input pair and loads
    sch.mos("nmos", 0, 40, "M1", "OUTN", "INP", "TL", "VSS", "12u", "0.5u", ng=2,
            note="M1, M2: W/L 24 for gm/I near 17. Short and narrow, so little latch kick reaches TAP through Cgd")
    sch.mos("nmos", 300, 40, "M2", "OUTP", "INN", "TL", "VSS", "12u", "0.5u", ng=2)
    sch.res("rppd", 20, -120, "RL1", "VDD", "OUTN", "0.5e-6", "36e-6", b=7,
            note="RL1, RL2: 290 um, gain 7.2 at ff_hot and 9.2 at ss_cold")
    sch.res("rppd", 320, -120, "RL2", "VDD", "OUTP", "0.5e-6", "36e-6", b=7)

    # wiring estimates
    sch.text(600, -200, "No filter capacitors on the outputs: the kick must decay within the 10 ns reset phase.")
    sch.cap(600, -120, "CWP", "OUTP", "VSS", "2f", note="estimate: output wiring to the latch")
    sch.cap(700, -120, "CWN", "OUTN", "VSS", "2f")
    sch.cap(600, 100, "CWT", "TL", "VSS", "1f", note="estimate: tail wiring")
    sch.cap(800, 100, "CWB", "PB", "VSS", "1f", note="estimate: load bias wiring")
    return sch


def salatch():
    sch = Sch()
    for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                                     ("ipin", "CKC"), ("opin", "DEC")]):
        sch.port(kind, -600, -300 + 20 * i, net)
    sch.text(-600, -460, "StrongARM latch with NOR SR latch", 0.4)
    sch.text(-600, -420, "Evaluates while CKC is high. ON falls when INP is above INN, which sets DEC. DEC holds while CKC is low.")

    # StrongARM core
    sch.mos("nmos", 100, 300, "M0", "TS", "CKC", "VSS", "VSS", "2u", "0.13u", note="tail, 2u: fast first discharge")
    sch.mos("nmos", 0, 180, "M1", "DN", "INP", "TS", "VSS", "1u", "0.13u",
            note="M1, M2: 1u/0.13u, small gate charge for little kick; the preamp gain covers their offset")
    sch.mos("nmos", 300, 180, "M2", "DP", "INN", "TS", "VSS", "1u", "0.13u")
    sch.mos("nmos", 0, 40, "M3", "ON", "OP", "DN", "VSS", "1u", "0.13u", note="M3 to M6: 1u regeneration pair")
    sch.mos("nmos", 300, 40, "M4", "OP", "ON", "DP", "VSS", "1u", "0.13u")
    sch.mos("pmos", 0, -100, "M5", "ON", "OP", "VDD", "VDD", "1u", "0.13u")
    sch.mos("pmos", 300, -100, "M6", "OP", "ON", "VDD", "VDD", "1u", "0.13u")
    sch.mos("pmos", -200, -100, "M7", "ON", "CKC", "VDD", "VDD", "0.5u", "0.13u", note="M7 to M10: reset, 0.5u")
    sch.mos("pmos", 500, -100, "M8", "OP", "CKC", "VDD", "VDD", "0.5u", "0.13u")
    sch.mos("pmos", -200, 120, "M9", "DN", "CKC", "VDD", "VDD", "0.5u", "0.13u")
    sch.mos("pmos", 500, 120, "M10", "DP", "CKC", "VDD", "VDD", "0.5u", "0.13u")

    # output inverters, equal loads on ON and OP whatever the held state
    x0 = 900
    sch.mos("pmos", x0, -100, "MI1", "SET", "ON", "VDD", "VDD", "0.5u", "0.13u",
            note="MI1 to MI4: inverters give ON and OP the same load in either DEC state, so the SR latch adds no hysteresis")
    sch.mos("nmos", x0, 40, "MI2", "SET", "ON", "VSS", "VSS", "0.3u", "0.13u")
    sch.mos("pmos", x0 + 200, -100, "MI3", "RST", "OP", "VDD", "VDD", "0.5u", "0.13u")
    sch.mos("nmos", x0 + 200, 40, "MI4", "RST", "OP", "VSS", "VSS", "0.3u", "0.13u")

    # NOR SR latch: DEC = NOR(RST, DECB), DECB = NOR(SET, DEC)
    x1 = 1500
    sch.mos("pmos", x1, -140, "MS1", "NS1", "RST", "VDD", "VDD", "1u", "0.13u", note="NOR stacks 1u")
    sch.mos("pmos", x1, -20, "MS2", "DEC", "DECB", "NS1", "VDD", "1u", "0.13u")
    sch.mos("nmos", x1, 120, "MS3", "DEC", "RST", "VSS", "VSS", "0.3u", "0.13u", note="NOR pull-downs 0.3u")
    sch.mos("nmos", x1 + 200, 120, "MS4", "DEC", "DECB", "VSS", "VSS", "0.3u", "0.13u")
    sch.mos("pmos", x1 + 500, -140, "MS5", "NS2", "SET", "VDD", "VDD", "1u", "0.13u")
    sch.mos("pmos", x1 + 500, -20, "MS6", "DECB", "DEC", "NS2", "VDD", "1u", "0.13u")
    sch.mos("nmos", x1 + 500, 120, "MS7", "DECB", "SET", "VSS", "VSS", "0.3u", "0.13u")
    sch.mos("nmos", x1 + 700, 120, "MS8", "DECB", "DEC", "VSS", "VSS", "0.3u", "0.13u")

    # wiring estimates
    sch.cap(100, 460, "CWON", "ON", "VSS", "1f", note="estimate: latch output wiring")
    sch.cap(250, 460, "CWOP", "OP", "VSS", "1f")
    sch.cap(400, 460, "CWDN", "DN", "VSS", "0.5f", note="estimate: internal nodes")
    sch.cap(550, 460, "CWDP", "DP", "VSS", "0.5f")
    sch.cap(700, 460, "CWTS", "TS", "VSS", "0.5f")
    sch.cap(x1, 300, "CWDEC", "DEC", "VSS", "1f", note="estimate: SR latch wiring")
    sch.cap(x1 + 150, 300, "CWDECB", "DECB", "VSS", "1f")
    sch.cap(x1 + 300, 300, "CWSET", "SET", "VSS", "0.5f")
    sch.cap(x1 + 450, 300, "CWRST", "RST", "VSS", "0.5f")
    sch.cap(x1 + 600, 300, "CWNS1", "NS1", "VSS", "0.5f", note="estimate: contacts and metal between the stacked PMOS")
    sch.cap(x1 + 750, 300, "CWNS2", "NS2", "VSS", "0.5f")
    return sch


def main():
    cells = {"divider": divider(), "preamp": preamp(), "salatch": salatch()}
    for name, sch in cells.items():
        path = os.path.join("xschem", name + ".sch")
        print("writing", path)
        sch.write(path)


if __name__ == "__main__":
    main()
