import sys
from pathlib import Path
from schgen import Cell


def inv(c, tag, a, y, size=1, why="static copy", psize=None):
    if size == 1:
        why += ", 1 fin"
    c.p(f"MP{tag}", "pmos_lvt", psize or size, y, a, "vdd", comment=why)
    c.n(f"MN{tag}", "nmos_lvt", size, y, a, "vss", comment=why)


def tg(c, tag, a, y, on, onb, why):
    c.n(f"MN{tag}", "nmos_lvt", 1, y, on, a, comment=f"{why}, 1 fin into one gate pair")
    c.p(f"MP{tag}", "pmos_lvt", 1, y, onb, a, comment=f"{why}, 1 fin into one gate pair")


def nand(c, tag, inputs, y, why):
    chain = [y] + [f"n{tag.lower()}{k}" for k in range(1, len(inputs))] + ["vss"]
    for k, a in enumerate(inputs):
        c.p(f"MP{tag}{k + 1}", "pmos_lvt", 1, y, a, "vdd", comment=f"{why}, 1 fin, slack at 3.5 GHz")
    for k, a in enumerate(inputs):
        c.n(f"MN{tag}{k + 1}", "nmos_lvt", 1, chain[k], a, chain[k + 1],
            comment=f"{why}, 1 fin, slack at 3.5 GHz")


def tspc(c, tag, d, ck, q, eval_size=2):
    t = tag.lower()
    c.p(f"MP{tag}1", "pmos_lvt", 1, f"a{t}", d, "vdd", comment="stage 1 data, 1 fin is enough at 3.5 GHz")
    c.p(f"MP{tag}2", "pmos_lvt", 1, f"x{t}", ck, f"a{t}", comment="stage 1 clock")
    c.n(f"MN{tag}1", "nmos_lvt", 1, f"x{t}", d, "vss", comment="stage 1 data")
    c.p(f"MP{tag}3", "pmos_lvt", 1, f"y{t}", ck, "vdd", comment="stage 2 precharge")
    c.n(f"MN{tag}2", "nmos_lvt", eval_size, f"y{t}", f"x{t}", f"b{t}",
        comment="stage 2 evaluate, 2 fins so y falls before stage 3 dips a held high")
    c.n(f"MN{tag}3", "nmos_lvt", eval_size, f"b{t}", ck, "vss", comment="stage 2 foot, as MN" + tag + "2")
    c.p(f"MP{tag}4", "pmos_lvt", 1, q, f"y{t}", "vdd", comment="stage 3 pull-up")
    c.n(f"MN{tag}4", "nmos_lvt", 1, q, ck, f"c{t}", comment="stage 3 clock, 1 fin against the dip")
    c.n(f"MN{tag}5", "nmos_lvt", 1, f"c{t}", f"y{t}", "vss", comment="stage 3 pull-down")


# ----------------------------------------------------------------------------
# div2
# ----------------------------------------------------------------------------

def div2():
    c = Cell("div2", "ring to CMOS stage and TSPC divide-by-2",
             [("inp", "in"), ("inn", "in"), ("out", "out"), ("outb", "out"), ("vdd", "io"), ("vss", "io")])
    c.section("ring to CMOS converter")
    c.n("MN1", "nmos_lvt", 2, "dia", "inn", "tail", comment="input pair, 2 fins keep the ring load light")
    c.n("MN2", "nmos_lvt", 2, "amp", "inp", "tail", comment="input pair, matches MN1")
    c.n("MN3", "nmos_lvt", 2, "tail", "vdd", "vss", comment="tail in triode, gate at vdd, no bias line")
    c.p("MP1", "pmos_lvt", 2, "dia", "dia", "vdd", comment="mirror diode, as strong as the pair")
    c.p("MP2", "pmos_lvt", 2, "amp", "dia", "vdd", comment="mirror output, matches MP1")
    c.p("MP3", "pmos_lvt", 2, "ck", "amp", "vdd", comment="restoring inverter, 2 fins for 4 clock gates")
    c.n("MN4", "nmos_lvt", 2, "ck", "amp", "vss", comment="restoring inverter")
    c.section("TSPC divide-by-2, qb fed back to the data input")
    c.p("MP4", "pmos_lvt", 1, "s1", "qb", "vdd", comment="stage 1 data, 1 fin passes 12 GHz")
    c.p("MP5", "pmos_lvt", 1, "x", "ck", "s1", comment="stage 1 clock")
    c.n("MN5", "nmos_lvt", 1, "x", "qb", "vss", comment="stage 1 data")
    c.p("MP6", "pmos_lvt", 1, "y", "ck", "vdd", comment="stage 2 precharge")
    c.n("MN6", "nmos_lvt", 1, "y", "x", "s2", comment="stage 2 evaluate")
    c.n("MN7", "nmos_lvt", 1, "s2", "ck", "vss", comment="stage 2 foot")
    c.p("MP7", "pmos_lvt", 1, "qb", "y", "vdd", comment="stage 3 pull-up")
    c.n("MN8", "nmos_lvt", 1, "qb", "ck", "s3", comment="stage 3 clock")
    c.n("MN9", "nmos_lvt", 1, "s3", "y", "vss", comment="stage 3 pull-down")
    c.section("outputs")
    c.p("MP8", "pmos_lvt", 2, "out", "qb", "vdd", comment="output, 2 fins for the divp clock buffer")
    c.n("MN10", "nmos_lvt", 2, "out", "qb", "vss", comment="output")
    c.p("MP9", "pmos_lvt", 1, "outb", "out", "vdd", comment="complement, 1 fin, no load in the loop")
    c.n("MN11", "nmos_lvt", 1, "outb", "out", "vss", comment="complement")
    return c


# ----------------------------------------------------------------------------
# divp
# ----------------------------------------------------------------------------
# The flip-flops hold the complement of the down count, so the state counts
# up from ~P and terminates at 14.

def divp():
    c = Cell("divp", "synchronous divide by 5 to 10",
             [("in", "in"), ("p0", "in"), ("p1", "in"), ("p2", "in"), ("p3", "in"), ("rstb", "in"),
              ("out", "out"), ("vdd", "io"), ("vss", "io")], columns=6)
    c.section("clock buffer")
    inv(c, "CK1", "in", "ckb", 2, "clock buffer, light load on div2")
    inv(c, "CK2", "ckb", "ck", 4, "clock buffer, 4 fins for 30 clock fins")
    for i in range(4):
        c.section(f"state bit {i}, TSPC flip-flop and static copies")
        tspc(c, f"F{i}", f"d{i}", "ck", f"s{i}")
        inv(c, f"SB{i}", f"s{i}", f"sb{i}", why="static complement, keeps pass gates off the dynamic node")
        inv(c, f"ST{i}", f"sb{i}", f"st{i}", why="static true copy")
    c.section("increment, carries and pass-gate XNORs")
    nand(c, "C2", ["st0", "st1"], "c2b", "carry into bit 2")
    inv(c, "C2", "c2b", "c2", why="carry into bit 2")
    nand(c, "C3", ["st0", "st1", "st2"], "c3b", "carry into bit 3")
    inv(c, "C3", "c3b", "c3", why="carry into bit 3")
    tg(c, "X1A", "st1", "x1", "st0", "sb0", "XNOR, passes s1 while s0")
    tg(c, "X1B", "sb1", "x1", "sb0", "st0", "XNOR, passes s1 bar while s0 bar")
    tg(c, "X2A", "st2", "x2", "c2", "c2b", "XNOR with carry")
    tg(c, "X2B", "sb2", "x2", "c2b", "c2", "XNOR with carry")
    tg(c, "X3A", "st3", "x3", "c3", "c3b", "XNOR with carry")
    tg(c, "X3B", "sb3", "x3", "c3b", "c3", "XNOR with carry")
    c.section("terminal count, synchronised reset and load select")
    nand(c, "TC", ["sb0", "st1", "st2", "st3"], "tcb", "state 14 decode")
    tspc(c, "S", "rstb", "ck", "rsn")
    inv(c, "RS", "rsn", "rsync", why="reset release on a clock edge")
    nand(c, "LD", ["tcb", "rsync"], "ld", "load on terminal count or reset")
    inv(c, "LD", "ld", "ldb", why="load complement")
    c.section("load multiplexers")
    for i, x in enumerate(["st0", "x1", "x2", "x3"]):
        tg(c, f"M{i}L", f"p{i}", f"d{i}", "ld", "ldb", "loads p")
        tg(c, f"M{i}C", x, f"d{i}", "ldb", "ld", "counts")
    c.section("output retiming, out rises one clock after state 14")
    tspc(c, "R", "tcb", "ck", "sr")
    inv(c, "O1", "sr", "srb", 1, "output buffer, light on the dynamic node")
    inv(c, "O2", "srb", "out", 2, "output, 2 fins for the pfd input")
    return c


# ----------------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------------

def ota(c, side, drive, mirror, out):
    c.n(f"MN{side}1", "nmos_lvt", 10, f"d{side.lower()}", mirror, f"t{side.lower()}",
        comment="10 fins hold the duty spread from offset near 0.5 %")
    c.n(f"MN{side}2", "nmos_lvt", 10, out, drive, f"t{side.lower()}", comment="input pair, matches the other half")
    c.n(f"MN{side}3", "nmos_lvt", 8, f"t{side.lower()}", "vdd", "vss", comment="tail in triode, gate at vdd")
    c.p(f"MP{side}1", "pmos_lvt", 10, f"d{side.lower()}", f"d{side.lower()}", "vdd",
        comment="mirror diode, 10 fins for matching")
    c.p(f"MP{side}2", "pmos_lvt", 10, out, f"d{side.lower()}", "vdd", comment="mirror output, matches the diode")


def buffer():
    c = Cell("buffer", "ring to CMOS converter and 20 fF driver",
             [("inp", "in"), ("inn", "in"), ("out", "out"), ("vdd", "io"), ("vss", "io")])
    c.section("converter A, na follows inn")
    ota(c, "A", "inp", "inn", "na")
    c.section("converter B, nb follows inp")
    ota(c, "B", "inn", "inp", "nb")
    c.section("restoring inverters and cross-coupled pair that averages the two edges")
    inv(c, "1A", "na", "pa", 4, "restoring, 4 fins outdrive the cross pair")
    inv(c, "1B", "nb", "pb", 4, "restoring, matches side A")
    inv(c, "XA", "pa", "pb", 3, "cross pair, 3 fins, stronger raises mismatch")
    inv(c, "XB", "pb", "pa", 3, "cross pair, matches XA")
    c.section("taper and driver for 20 fF")
    inv(c, "2A", "pa", "qa", 8, "taper, fan-out near 8")
    inv(c, "2B", "pb", "qb", 8, "twin of the taper, balances pb against pa")
    c.p("MP3A", "pmos_lvt", 34, "out", "qa", "vdd", comment="driver, 34 to 28 fins sets 50 % duty at tt")
    c.n("MN3A", "nmos_lvt", 28, "out", "qa", "vss", comment="driver for 20 fF")
    return c


CELLS = {"div2": div2, "divp": divp, "buffer": buffer}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]().write(Path(__file__).resolve().parents[3] / "cells" / f"{name}.sch")
