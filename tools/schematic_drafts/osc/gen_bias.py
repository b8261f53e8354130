import sys, json
from schgen import Sheet

S = dict(nl=4, np=12, nt=12, nswp=16, nswn=20, y=4, rep=2, ninv=2,
         nref=4, lref="100n", nrefn=1, ntail=4, npair=48, nmir=2, ncs=4, cc="400e-15",
         ndec=0)
S.update(json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
out = sys.argv[1]

sh = Sheet("biasgen", "replica bias with vbp half-buffer and start-up")
sh.ports([("i", "vctl"), ("o", "vbp"), ("o", "vbn"), ("i", "band0"), ("i", "band1"), ("i", "band2"),
          ("i", "en"), ("io", "vdd"), ("io", "vss")])

sh.xscale = 1.6
local = ["vbp", "vbn", "rep"]
slices = [("B", 4, None), ("1", 1, "band0"), ("2", 2, "band1"), ("4", 4, "band2")]


def half(prefix, out_net, gate_net, scale, y0, title, reason):
    """One side of a ring stage at 1/scale, every slice switched as in vco_cell."""
    sh.section(0, y0 - 120, title)
    for col, (tag, w, bit) in enumerate(slices):
        x0 = col * 700
        if bit is None:
            top, cs, tl = "vdd", f"{prefix.lower()}cs_b", f"{prefix.lower()}cs_b"
            local.append(cs)
        else:
            top, cs, tl = (f"{prefix.lower()}top_{tag}", f"{prefix.lower()}cs_{tag}",
                           f"{prefix.lower()}tl_{tag}")
            sh.fet(x0 + 440, y0, f"M{prefix}SP_{tag}", "pmos_lvt", "20n", w * S["nswp"] // scale,
                   top, f"{bit}b", "vdd", "vdd", f"load switch, {reason}")
            sh.fet(x0 + 440, y0 + 320, f"M{prefix}SN_{tag}", "nmos_lvt", "20n", w * S["nswn"] // scale,
                   cs, bit, tl, "vss", f"tail switch, {reason}")
            local.extend([top, cs, tl])
        sh.fet(x0 + 40, y0 + 160, f"M{prefix}LD_{tag}", "pmos_slvt", "40n", w * S["nl"] // scale,
               out_net, out_net, top, "vdd", f"diode load, {reason}")
        sh.fet(x0 + 240, y0 + 160, f"M{prefix}LB_{tag}", "pmos_slvt", "40n", w * S["nl"] // scale,
               out_net, gate_net, top, "vdd", f"bias load, {reason}")
        sh.fet(x0 + 40, y0 + 320, f"M{prefix}IN_{tag}", "nmos_lvt", "20n", w * S["np"] // scale,
               out_net, "vdd", cs, "vss", f"input held on, {reason}")
        sh.fet(x0 + 240, y0 + 480, f"M{prefix}T_{tag}", "nmos_lvt", "40n", w * S["nt"] // scale,
               tl, "vbn", "vss", "vss", f"tail, {reason}")


half("R", "rep", "vctl", S["rep"], 120, "replica half-stage, loads gated by vctl",
     f"ring stage at 1/{S['rep']}")
half("H", "vbp", "vbp", S["y"], 860, "vbp half-buffer, output resistance y/gm",
     f"ring stage at 1/{S['y']} sets y")

y0 = 1600
sh.section(0, y0 - 120, "amplifier, PMOS input takes 0.25 V to vdd - 0.25 V, symmetric mirrors to vbn")
sh.fet(40, y0, "MRP", "pmos_lvt", "40n", S["nref"], "pb", "pb", "vdd", "vdd",
       "reference diode, mirrors to the amplifier")
sh.fet(40, y0 + 160, "MRN", "nmos_lvt", S["lref"], S["nrefn"], "pb", "en", "vss", "vss",
       "reference and enable, long for a few uA")
sh.fet(240, y0, "MPB", "pmos_lvt", "20n", 2, "pb", "en", "vdd", "vdd",
       "start-up clamp, holds pb off while en is low")
sh.fet(440, y0, "MAT", "pmos_lvt", "40n", S["ntail"], "at", "pb", "vdd", "vdd",
       "input tail, equals the reference")
sh.fet(640, y0 + 160, "MA1", "pmos_slvt", "40n", S["npair"], "am", "vctl", "at", "vdd",
       "input, slvt and wide for headroom at 0.415 V")
sh.fet(840, y0 + 160, "MA2", "pmos_slvt", "40n", S["npair"], "o1", "rep", "at", "vdd",
       "input, matches MA1")
sh.fet(640, y0 + 320, "MAM1", "nmos_lvt", "40n", S["nmir"], "am", "am", "vss", "vss",
       "diode of the vctl branch")
sh.fet(840, y0 + 320, "MAM2", "nmos_lvt", "40n", S["nmir"], "o1", "o1", "vss", "vss",
       "diode of the rep branch, matches MAM1")
sh.fet(440, y0 + 320, "MAM3", "nmos_lvt", "40n", S["nmir"], "ap", "am", "vss", "vss",
       "turns the vctl branch up, matches MAM1")
sh.fet(240, y0 + 320, "MAP1", "pmos_lvt", "40n", S["nmir"], "ap", "ap", "vdd", "vdd",
       "diode of the turned branch")
sh.fet(1040, y0, "MA4", "pmos_lvt", "40n", S["ncs"], "vbn", "ap", "vdd", "vdd",
       "output source, k times MAP1")
sh.fet(1040, y0 + 320, "MA3", "nmos_lvt", "40n", S["ncs"], "vbn", "o1", "vss", "vss",
       "output sink, k times MAM2")
sh.cap(1240, y0 + 320, "CC", r"\{" + S["cc"] + r"*cap_scale\}", "vbn", "vss",
       "dominant pole at vbn, also holds off ring kickback")
local += ["pb", "at", "am", "o1", "ap"]
if S["ndec"]:
    sh.fet(1640, y0 + 160, "MDEC", "nmos_lvt", "100n", S["ndec"], "vss", "vbn", "vss", "vss",
           "vbn decoupling against ring kickback")

y0 = 2200
sh.section(0, y0 - 120, "enable, zero-current state while en is low")
sh.fet(40, y0, "MEP", "pmos_lvt", "20n", S["ninv"], "enb", "en", "vdd", "vdd", "enable complement")
sh.fet(40, y0 + 160, "MEN", "nmos_lvt", "20n", S["ninv"], "enb", "en", "vss", "vss", "enable complement")
sh.fet(240, y0 + 160, "MVN", "nmos_lvt", "20n", 4, "vbn", "enb", "vss", "vss", "pulls vbn low while disabled")
sh.fet(440, y0, "MVP", "pmos_lvt", "20n", 4, "vbp", "en", "vdd", "vdd", "pulls vbp high while disabled")
local.append("enb")
for index in range(3):
    x = 700 + index * 200
    bit = f"band{index}"
    sh.fet(x, y0, f"MBP{index}", "pmos_lvt", "20n", S["ninv"], f"{bit}b", bit, "vdd", "vdd",
           "band complement, static")
    sh.fet(x, y0 + 160, f"MBN{index}", "nmos_lvt", "20n", S["ninv"], f"{bit}b", bit, "vss", "vss",
           "band complement, static")
    local.append(f"{bit}b")

sh.section(0, y0 + 320, "wire loads")
sh.wires(40, y0 + 400, local, per_row=10)
sh.write(out)
