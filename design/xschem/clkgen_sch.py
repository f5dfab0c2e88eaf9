#!/usr/bin/env python3
"""Types out the clock generator's schematic"""
import sys


PORTS = [("clk", "ipin"), ("hold", "ipin"), ("tsel", "ipin"), ("vbn", "ipin"), ("vbp", "ipin"),
         ("p1a", "opin"), ("p1a_b", "opin"), ("p1", "opin"), ("p1_b", "opin"), ("p1s", "opin"),
         ("p1s_b", "opin"), ("p1t", "opin"), ("p1t_b", "opin"), ("p2", "opin"), ("p2_b", "opin"),
         ("vdd", "iopin"), ("vss", "iopin")]

groups = []   # (title, note, [devices])
cur = None

def group(title, note=""):
    global cur
    cur = (title, note, [])
    groups.append(cur)

def mos(kind, name, d, g, s, w, l=0.15, why="", b=None):
    model = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}[kind]
    if b is None:
        b = "vss" if kind.startswith("n") else "vdd"
    cur[2].append(("mos", model, name, dict(D=d, G=g, S=s, B=b), w, l, why))

def mim(name, top, bot, w, l, why=""):
    cur[2].append(("mim", "cap_mim_m3_1", name, dict(c0=top, c1=bot), w, l, why))

def wire(name, net, value, why="estimate"):
    cur[2].append(("wire", "capa", name, dict(p=net, m="vss"), value, None, why))

# ---- gate helpers ----
def inv(name, a, y, wn, wp, why="", l=0.15, lvt=False):
    ratio = f"{wp / wn:g}"
    pull_up = why or f"pull-up {ratio}x the pull-down's width, for a threshold near mid-rail"
    pull_down = f"pull-down, {ratio}x narrower than the pull-up"
    if lvt:
        mos("pl", name + "p", y, a, "vdd", wp, 0.35, pull_up)
        mos("nl", name + "n", y, a, "vss", wn, 0.15, pull_down)
        return
    mos("p", name + "p", y, a, "vdd", wp, l, pull_up)
    mos("n", name + "n", y, a, "vss", wn, l, pull_down)

def stacked(name, ins, y, series, shunt, why):
    """A NOR (series is the PMOS side) or a NAND (series is the NMOS side): (kind, rail, width) per side"""
    kind, node, width = series
    for k, a in enumerate(ins):
        nxt = y if k == len(ins) - 1 else f"{name}_s{k+1}"
        reason = (why or f"{len(ins)} in series, each {width} um") if k == 0 else f"in the stack of {len(ins)}: same width"
        mos(kind, f"{name}{kind}{k+1}", nxt, a, node, width, 0.15, reason)
        node = nxt
    kind, rail, width = shunt
    for k, a in enumerate(ins):
        mos(kind, f"{name}{kind}{k+1}", y, a, rail, width, 0.15, f"{len(ins)} in parallel: each alone switches {y}")

def nor(name, ins, y, wn, wp, why=""):
    stacked(name, ins, y, ("p", "vdd", wp), ("n", "vss", wn), why)

def nand(name, ins, y, wn, wp, why=""):
    stacked(name, ins, y, ("n", "vss", wn), ("p", "vdd", wp), why)

def tg_on(name, a, y, wn, wp, why=""):
    mos("n", name + "n", y, "vdd", a, wn, 0.15, why)
    mos("p", name + "p", y, "vss", a, wp, 0.15, "in parallel with the NMOS, so the pass gate passes both rails")


def emit(path, header):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out += header
    # ports first, in the architecture's order
    for i, (p, kind) in enumerate(PORTS):
        flip = 1 if kind == "iopin" else 0
        out.append(f"C {{devices/{kind}.sym}} 60 {-2600 + 30*i} 0 {flip} {{name=p{i+1} lab={p}}}")
    lab = [0]
    def label(x, y, net, flip):
        lab[0] += 1
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}")
    col = 0
    for title, note, devs in groups:
        x0 = 400 + col * 420
        y = -2600
        out.append(f"T {{{title}}} {x0-60} {y-120} 0 0 0.3 0.3 {{}}")
        if note:
            out.append(f"T {{{note}}} {x0-60} {y-80} 0 0 0.15 0.15 {{}}")
        n = 0
        for dev in devs:
            if n == 14:
                col += 1; x0 = 400 + col * 420; y = -2600; n = 0
            kind, model, name, pins, w, l, why = dev
            X, Y = x0, y
            if kind == "mos":
                out.append(f"C {{sky130_fd_pr/{model}.sym}} {X} {Y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 model={model} spiceprefix=X}}")
                label(X-20, Y, pins["G"], 0)
                top, bot = ("S", "D") if model.startswith("pfet") else ("D", "S")
                label(X+20, Y-30, pins[top], 1)
                label(X+20, Y+30, pins[bot], 1)
                label(X+20, Y, pins["B"], 1)
            elif kind == "mim":
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {X} {Y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
                label(X, Y-30, pins["c0"], 0)
                label(X, Y+30, pins["c1"], 0)
            else:
                out.append(f"C {{devices/capa.sym}} {X} {Y} 0 0 {{name={name} m=1 value={w} footprint=1206 device=\"wire load\"}}")
                label(X, Y-30, pins["p"], 0)
                label(X, Y+30, pins["m"], 0)
            if why:
                out.append(f"T {{{why}}} {X+70} {Y-50} 0 0 0.12 0.12 {{}}")
            y += 150; n += 1
        col += 1
    open(path, "w").write("\n".join(out) + "\n")


S = dict(
    c1=5.2,
    c2=5.0,
    cd=2.0,
)

# ---- bias detector ----
group("bias-present detector", "vbn at 0 V leaves det pulled high: every phase is held low")
mos("n", "MDN", "det", "vbn", "vss", 8, 1, "8/1 at vbn: sinks 38 uA, 3.5x the pull-up at ff_cold")
mos("pl", "MDP", "det", "vss", "vdd", 0.42, 4, "lvt 0.42/4 always on: 3.5 to 11 uA; lvt so that it still pulls up at a low supply")
mim("CDT", "det", "vdd", 4, 4, "det follows a fast supply ramp")
inv("IOK", "det", "ok", 0.5, 1.0, "")
inv("IOKB", "ok", "okb", 1, 2, "drives the phase gates and resets")

# ---- clock input and hold ----
group("clock input", "hold holds clk in its p1 half")
nor("NCK", ["clk", "hold"], "ckb", 0.5, 2, "squares the 1 ns input edge")
inv("ICK", "ckb", "ck", 0.5, 1.2, "")

# ---- cross-coupled NOR pair ----
group("NOR pair", "each NOR waits for the other group's gated outputs at the loads")
nor("NR1", ["ckb", "p2"], "n1", 0.5, 2, "p1 side")
nor("NR2", ["ck", "p1", "p1s", "p1t"], "n2", 0.5, 5, "p2 side, four in series: 5 um each")

def chain(j):
    group(f"delay chain {j}", "only the rising edge is starved: the fall returns through plain devices")
    n, a, u, w, b, c = f"n{j}", f"a{j}", f"u{j}", f"w{j}", f"b{j}", f"c{j}b"
    # A stage: fall of a starved by the vbn mirror
    mos("p", f"MA{j}P", a, n, "vdd", 1, 0.15, "plain pull-up")
    mos("n", f"MA{j}S", a, n, f"xa{j}", 2, 0.15, "switch")
    mos("n", f"MA{j}C", f"xa{j}", "vbn", "vss", 8, 1, "8/1 at vbn: 38 uA")
    mos("p", f"MA{j}R", a, "ok", "vdd", 0.42, 0.15, "holds a high with no bias")
    mim(f"CA{j}", a, "vss", S[f"c{j}"], S[f"c{j}"], "C V / I sets the delay")
    wire(f"CWA{j}", a, "2f")
    inv(f"IU{j}", a, u, 1, 4, "lvt: at ss_cold Vtn + |Vtp| of the standard pair is about vdd, too slow on a ramp", lvt=True)
    inv(f"IW{j}", u, w, 0.5, 1.0)
    # B stage: rise of b starved by the vbp mirror
    mos("p", f"MB{j}C", f"xb{j}", "vbp", "vdd", 16, 1, "16/1 at vbp: 38 uA")
    mos("p", f"MB{j}S", b, w, f"xb{j}", 4, 0.15, "switch")
    mos("n", f"MB{j}N", b, w, "vss", 1, 0.15, "plain pull-down")
    mim(f"CB{j}", b, "vss", S[f"c{j}"], S[f"c{j}"], "equal to CA: the two thresholds cancel")
    wire(f"CWB{j}", b, "2f")
    inv(f"IC{j}", b, c, 1, 4, "same as IU, so that the two thresholds cancel", lvt=True)

chain(1)
chain(2)

group("advance", "starves only the fall of p1, p1s and p1t; p1a falls from the early tap c1b")
mos("p", "MDP1", "d1", "c1b", "vdd", 3, 0.15, "plain pull-up")
mos("n", "MDS1", "d1", "c1b", "xd1", 1, 0.15, "switch")
mos("n", "MDC1", "xd1", "vbn", "vss", 4, 1, "4/1 at vbn: 19 uA")
mos("n", "MDR1", "d1", "okb", "vss", 0.42, 0.15, "holds d1 low with no bias")
mim("CD1", "d1", "vss", S["cd"], S["cd"], "about 1 ns of advance")
wire("CWD1", "d1", "2f")

# ---- test-select latch, open while p2 is high ----
group("tsel latch", "open during p2, closed otherwise")
mos("p", "MTI1", "ti_a", "tsel", "vdd", 0.5, 0.15, "clocked input stage: small, it drives one inverter")
mos("p", "MTI2", "tlb", "p2_b", "ti_a", 0.5, 0.15, "as MTI1")
mos("n", "MTI3", "tlb", "p2", "ti_b", 0.5, 0.15, "as MTI1")
mos("n", "MTI4", "ti_b", "tsel", "vss", 0.5, 0.15, "as MTI1")
inv("ITL", "tlb", "tl", 0.5, 1.0)
mos("p", "MTF1", "tf_a", "tl", "vdd", 0.42, 0.15, "keeper")
mos("p", "MTF2", "tlb", "p2", "tf_a", 0.42, 0.15, "keeper stack at minimum width: the input stage overrides it")
mos("n", "MTF3", "tlb", "p2_b", "tf_b", 0.42, 0.15, "as MTF2")
mos("n", "MTF4", "tf_b", "tl", "vss", 0.42, 0.15, "as MTF2")

# ---- first turn-on latch ----
group("first turn-on latch", "reset while the bias is absent, set by p2: p1s waits for one p2")
nor("NFK", ["okb", "fokb"], "fok", 0.5, 0.42, "weak pull-up: powers up low")
nor("NFB", ["p2", "fok"], "fokb", 0.5, 1)
mim("CFK", "fok", "vss", 2, 2, "holds fok low at power-up")
mim("CFB", "fokb", "vdd", 2, 2, "pulls fokb up with the supply")

# ---- phase gates and drivers ----
def out(name, g, ins, wng, wpg, pre, drv, tg, drvb, why, kind="nor"):
    group(f"{name} gate and drivers", why)
    u = name.upper()
    if kind == "nor":
        nor(f"N{u}", ins, g, wng, wpg, "")
        inv(f"I{u}H", g, f"h_{name}", pre[0], pre[1], "pre-driver")
        inv(f"I{u}D", f"h_{name}", name, drv[0], drv[1], "driver")
        tg_on(f"T{u}", g, f"k_{name}", tg[0], tg[1], "always on: matches the pre-driver delay")
        inv(f"I{u}B", f"k_{name}", f"{name}_b", drvb[0], drvb[1], "complement driver")
    else:
        nand(f"N{u}", ins, g, wng, wpg, "")
        tg_on(f"T{u}", g, f"k_{name}", tg[0], tg[1], "always on: matches the pre-driver delay")
        inv(f"I{u}D", f"k_{name}", name, drv[0], drv[1], "driver")
        inv(f"I{u}H", g, f"h_{name}", pre[0], pre[1], "pre-driver")
        inv(f"I{u}B", f"h_{name}", f"{name}_b", drvb[0], drvb[1], "complement driver")

out("p2", "g2", ["c2b", "okb"], 1, 4, (0.7, 1.5), (2, 4), (1, 2), (4, 8), "12 tgate units")
out("p1", "g1", ["ok", "d1"], 1, 1, (0.7, 1.4), (1, 2), (1, 1), (2, 4), "2 tgate units", "nand")
out("p1s", "gs", ["fok", "tlb", "ok", "d1"], 2, 1, (1, 2), (3, 6), (1.5, 1.5), (3, 6), "bootswitch ck and ck_b", "nand")
out("p1t", "gt", ["tl", "ok", "d1"], 1.5, 1, (0.7, 1.4), (1, 2), (1, 1), (2, 4), "2 tgate units", "nand")
out("p1a", "ga", ["c1b", "p1_b"], 0.5, 2, (0.5, 1), (1.5, 3), (0.7, 1.4), (2, 4), "4 tgate units")

header = ["T {clkgen: non-overlapping clock generator} 40 -2900 0 0 0.5 0.5 {}",
          "T {Typed out by clkgen_sch.py (make clkgen-schematic) from its device list: edit the script, not this file.} 40 -2830 0 0 0.2 0.2 {}"]
emit(sys.argv[1], header)
