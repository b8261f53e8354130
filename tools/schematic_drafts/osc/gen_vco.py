import sys, json
from schgen import Sheet

S = dict(nl=4, np=12, nt=12, nswp=16, nswn=20, ncapn=72, ncapp=144, lcap="100n", ninv=2)
S.update(json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
out = sys.argv[1]

sh = Sheet("vco_cell", "symmetric-load delay stage with band slices")
sh.ports([("i", "inp"), ("i", "inn"), ("o", "outp"), ("o", "outn"), ("i", "vbp"), ("i", "vbn"),
          ("i", "band0"), ("i", "band1"), ("i", "band2"), ("io", "vdd"), ("io", "vss")])

slices = [("B", 4, None), ("1", 1, "band0"), ("2", 2, "band1"), ("4", 4, "band2")]
local = ["outp", "outn"]
for col, (tag, w, bit) in enumerate(slices):
    x0 = col * 1300
    if bit is None:
        sh.section(x0, -20, "base slice, 4 units, always on")
        top, cs, tl = "vdd", "cs_b", "cs_b"
        local.append("cs_b")
    else:
        sh.section(x0, -20, f"{w}x slice, on with {bit}")
        top, cs, tl = f"top_{tag}", f"cs_{tag}", f"tl_{tag}"
        sh.fet(x0 + 460, 100, f"MSP_{tag}", "pmos_lvt", "20n", w * S["nswp"],
               top, f"{bit}b", "vdd", "vdd",
               f"load switch, {S['nswp']} fins a unit, small drop")
        sh.fet(x0 + 460, 580, f"MSN_{tag}", "nmos_lvt", "20n", w * S["nswn"],
               cs, bit, tl, "vss",
               f"tail switch, {S['nswn']} fins a unit, small drop")
        local += [top, cs, tl]
    nl = w * S["nl"]
    note = f"{S['nl']} fins a unit, slvt for drive at 0.25 V"
    sh.fet(x0 + 40, 260, f"MLDP_{tag}", "pmos_slvt", "40n", nl, "outp", "outp", top, "vdd", "diode load, " + note)
    sh.fet(x0 + 340, 260, f"MLBP_{tag}", "pmos_slvt", "40n", nl, "outp", "vbp", top, "vdd", "bias load, l=40n for flicker")
    sh.fet(x0 + 640, 260, f"MLBN_{tag}", "pmos_slvt", "40n", nl, "outn", "vbp", top, "vdd", "bias load, l=40n for flicker")
    sh.fet(x0 + 940, 260, f"MLDN_{tag}", "pmos_slvt", "40n", nl, "outn", "outn", top, "vdd", "diode load, matches MLDP")
    npair = w * S["np"]
    sh.fet(x0 + 190, 420, f"MINN_{tag}", "nmos_lvt", "20n", npair, "outp", "inn", cs, "vss",
           f"input, {S['np']} fins a unit keep cs high")
    sh.fet(x0 + 790, 420, f"MINP_{tag}", "nmos_lvt", "20n", npair, "outn", "inp", cs, "vss", "input, matches MINN")
    sh.fet(x0 + 460, 740, f"MT_{tag}", "nmos_lvt", "40n", w * S["nt"], tl, "vbn", "vss", "vss",
           f"tail, {S['nt']} fins a unit, l=40n as pump mirror")

x0 = 4 * 1300
sh.section(x0, -20, "load capacitors and band complements")
sh.fet(x0 + 40, 260, "MCNP", "nmos_lvt", S["lcap"], S["ncapn"], "vss", "outp", "vss", "vss",
       "NMOS load cap, with MCPP sets the range")
sh.fet(x0 + 340, 260, "MCNN", "nmos_lvt", S["lcap"], S["ncapn"], "vss", "outn", "vss", "vss",
       "matches MCNP")
sh.fet(x0 + 640, 260, "MCPP", "pmos_lvt", S["lcap"], S["ncapp"], "vdd", "outp", "vdd", "vdd",
       "PMOS load cap, narrows the bands at ff")
sh.fet(x0 + 940, 260, "MCPN", "pmos_lvt", S["lcap"], S["ncapp"], "vdd", "outn", "vdd", "vdd",
       "matches MCPP")
for index in range(3):
    x = x0 + 40 + index * 300
    bit = f"band{index}"
    sh.fet(x, 420, f"MBP{index}", "pmos_lvt", "20n", S["ninv"], f"{bit}b", bit, "vdd", "vdd",
           "complement, static, minimum drive")
    sh.fet(x, 580, f"MBN{index}", "nmos_lvt", "20n", S["ninv"], f"{bit}b", bit, "vss", "vss",
           "complement, static, minimum drive")
    local.append(f"{bit}b")

sh.section(0, 880, "wire loads")
sh.wires(40, 960, local, per_row=10)
sh.write(out)
