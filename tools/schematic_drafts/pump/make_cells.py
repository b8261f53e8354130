import sys
from pathlib import Path
sys.path.insert(0, ".")
from schgen import Sheet

CELLS = Path(__file__).resolve().parents[3] / "cells"
F = dict(
    ref_base=4, ref_unit=1, ref_diode=16,
    int_feed=4, int_diode=12, int_sink=11, int_copy=2, int_trim=4, int_switch=8,
    prop_feed=10, prop_diode=8, prop_sink=8, prop_copy=7, prop_trim=6, prop_switch=16,
    amp_pair=2, amp_load=2, amp_tail=1,
    centre=40, hold_switch=40,
    c_rep_int="0.1p", c_rep_prop="0.2p", c_trim_int="3p", c_trim_prop="2p",
)
F.update(eval(sys.argv[1]) if len(sys.argv) > 1 else {})


def pump():
    s = Sheet("pump", "offset-cancelled pump pair with hold switch",
              [("i", "up"), ("i", "upb"), ("i", "dn"), ("i", "dnb"), ("io", "vctl"), ("io", "vbp"),
               ("i", "vbn"), ("i", "hold"), ("i", "band0"), ("i", "band1"), ("i", "band2"),
               ("io", "vdd"), ("io", "vss")])
    s.outputs = {"vctl", "vbp"}
    u = F["ref_unit"]

    s.section("band reference legs")
    s.fet("n", "MN1", "nmos_lvt", F["ref_base"], "leg0", "vbn", "vss",
          "base leg, ring tail device at the ring's base-to-unit ratio", l="40n")
    s.fet("n", "MN2", "nmos_lvt", u, "leg1", "vbn", "vss", "1x band leg", l="40n")
    s.fet("n", "MN3", "nmos_lvt", 2 * u, "leg2", "vbn", "vss", "2x band leg", l="40n")
    s.fet("n", "MN4", "nmos_lvt", 4 * u, "leg4", "vbn", "vss", "4x band leg", l="40n")
    s.fet("n", "MN5", "nmos_lvt", 2 * F["ref_base"], "pref", "vdd", "leg0",
          "always on, same drop as a band switch")
    s.fet("n", "MN6", "nmos_lvt", 2 * u, "pref", "band0", "leg1", "band0 switch, twice the leg")
    s.fet("n", "MN7", "nmos_lvt", 4 * u, "pref", "band1", "leg2", "band1 switch, twice the leg")
    s.fet("n", "MN8", "nmos_lvt", 8 * u, "pref", "band2", "leg4", "band2 switch, twice the leg")
    s.fet("p", "MP1", "pmos_lvt", F["ref_diode"], "pref", "pref", "vdd",
          "reference diode, 0.4 V drive at band code 4", l="40n")

    for tag, out, Q in (("int", "vctl", "i"), ("prop", "vbp", "p")):
        base = 10 if tag == "int" else 30
        n = lambda k: f"MN{base + k}"
        p = lambda k: f"MP{base + k}"
        s.section(f"{'integrating' if tag == 'int' else 'proportional'} pump")
        s.fet("p", p(1), "pmos_lvt", F[f"{tag}_feed"], f"nref_{tag}", "pref", "vdd",
              f"feeds the sink diode, sets I_{Q} with the sink ratio", l="40n")
        s.fet("n", n(1), "nmos_lvt", F[f"{tag}_diode"], f"nref_{tag}", f"nref_{tag}", "vss",
              "sink mirror diode", l="40n")
        s.fet("n", n(2), "nmos_lvt", F[f"{tag}_sink"], f"sink_{tag}", f"nref_{tag}", "vss",
              f"sink, I_{Q} = feed x {F[f'{tag}_sink']}/{F[f'{tag}_diode']}", l="40n")
        s.fet("n", n(3), "nmos_slvt", F[f"{tag}_switch"], out, "up", f"sink_{tag}",
              "up sinks, since a lower vctl speeds the ring")
        s.fet("n", n(4), "nmos_slvt", F[f"{tag}_switch"], f"rep_{tag}", "upb", f"sink_{tag}",
              "steers idle sink current into the replica node")
        s.fet("p", p(2), "pmos_lvt", F[f"{tag}_copy"], f"source_{tag}", "pref", "vdd",
              "fixed source share, kept below the sink at every corner", l="40n")
        s.fet("p", p(3), "pmos_lvt", F[f"{tag}_trim"], f"source_{tag}", f"trim_{tag}", "vdd",
              "trim share, amplifier closes the gap to the sink", l="40n")
        s.fet("p", p(4), "pmos_slvt", F[f"{tag}_switch"], out, "dnb", f"source_{tag}",
              "dn sources, slvt for drive at the window bottom")
        s.fet("p", p(5), "pmos_slvt", F[f"{tag}_switch"], f"rep_{tag}", "dn", f"source_{tag}",
              "steers idle source current into the replica node")
        s.fet("n", n(5), "nmos_slvt", F["amp_pair"], f"mirror_{tag}", f"rep_{tag}", f"tail_{tag}",
              "amplifier input, slvt to work at a 0.25 V input", l="40n")
        s.fet("n", n(6), "nmos_slvt", F["amp_pair"], f"trim_{tag}", out, f"tail_{tag}",
              "amplifier input, matched", l="40n")
        s.fet("p", p(6), "pmos_lvt", F["amp_load"], f"mirror_{tag}", f"mirror_{tag}", "vdd",
              "load diode, long for gain", l="40n")
        s.fet("p", p(7), "pmos_lvt", F["amp_load"], f"trim_{tag}", f"mirror_{tag}", "vdd",
              "load mirror", l="40n")
        s.fet("n", n(7), "nmos_lvt", F["amp_tail"], f"tail_{tag}", "nref_int", "vss",
              "tail of about 2 uA, slow on purpose", l="40n")
        s.cap(f"C{base + 1}", f"{F[f'c_trim_{tag}']}*cap_scale", f"trim_{tag}",
              note="dominant pole, slews slowly through one-sided pulses")
        s.cap(f"C{base + 2}", f"{F[f'c_rep_{tag}']}*cap_scale", f"rep_{tag}",
              note="replica node, keeps its pole above crossover")

    s.section("hold switch and centre generator")
    s.fet("p", "MP50", "pmos_lvt", 2, "holdb", "hold", "vdd", "hold inverter")
    s.fet("n", "MN50", "nmos_lvt", 2, "holdb", "hold", "vss", "hold inverter")
    s.fet("n", "MN51", "nmos_lvt", F["centre"], "vdd", "hold", "centre",
          "upper half, gate at vdd acts as a diode", )
    s.fet("n", "MN52", "nmos_lvt", F["centre"], "centre", "centre_gate", "vss",
          "lower half, mirror image of MN51")
    s.fet("n", "MN53", "nmos_lvt", 2, "centre", "hold", "centre_gate",
          "closes the lower half's diode while holding")
    s.fet("n", "MN54", "nmos_lvt", 1, "centre_gate", "holdb", "vss",
          "turns the lower half off after hold")
    s.fet("n", "MN55", "nmos_lvt", 1, "rep_int", "holdb", "centre",
          "parks the idle centre at vctl, so the switch leaks nothing")
    s.fet("n", "MN56", "nmos_slvt", F["hold_switch"], "vctl", "hold", "centre",
          "hold switch, sized with MN51 for 64 ns settling")
    s.fet("p", "MP56", "pmos_slvt", F["hold_switch"], "vctl", "holdb", "centre",
          "hold switch, matched to MN56")

    s.wire_loads()
    s.write(f"{CELLS}/pump.sch")


def pfd():
    s = Sheet("pfd", "TSPC phase-frequency detector with delayed reset",
              [("i", "ref"), ("i", "fb"), ("i", "hold"), ("o", "up"), ("o", "upb"),
               ("o", "dn"), ("o", "dnb"), ("io", "vdd"), ("io", "vss")])
    s.outputs = {"up", "upb", "dn", "dnb"}
    for tag, clock, out, base in (("up", "ref", "up", 0), ("dn", "fb", "dn", 20)):
        n = lambda k: f"MN{base + k}"
        p = lambda k: f"MP{base + k}"
        s.section(f"{clock} flip-flop")
        s.fet("p", p(1), "pmos_lvt", 2, f"stack_{tag}", "rst", "vdd", "precharge, off in reset")
        s.fet("p", p(2), "pmos_lvt", 2, f"pre_{tag}", clock, f"stack_{tag}", "precharge while the clock is low")
        s.fet("n", n(1), "nmos_lvt", 2, f"pre_{tag}", "rst", "vss", "reset discharge")
        s.fet("p", p(3), "pmos_lvt", 2, f"latch_{tag}", f"pre_{tag}", "vdd", "restores the latch node in reset")
        s.fet("n", n(2), "nmos_lvt", 2, f"latch_{tag}", f"pre_{tag}", f"foot_{tag}", "evaluate")
        s.fet("n", n(3), "nmos_lvt", 2, f"foot_{tag}", clock, "vss", "clocked foot")
        s.section(f"{out} drivers")
        s.fet("n", n(4), "nmos_lvt", 2, f"delay_{tag}", "vdd", f"latch_{tag}",
              "pass gate, matches one inverter delay")
        s.fet("p", p(4), "pmos_lvt", 2, f"delay_{tag}", "vss", f"latch_{tag}", "pass gate")
        s.fet("p", p(5), "pmos_lvt", 4, out, f"delay_{tag}", "vdd", "drives pump switches and reset")
        s.fet("n", n(5), "nmos_lvt", 3, out, f"delay_{tag}", "vss", "drives pump switches and reset")
        s.fet("p", p(6), "pmos_lvt", 2, f"buffer_{tag}", f"latch_{tag}", "vdd", "complement path, first stage")
        s.fet("n", n(6), "nmos_lvt", 2, f"buffer_{tag}", f"latch_{tag}", "vss", "complement path, first stage")
        s.fet("p", p(7), "pmos_lvt", 4, f"{out}b", f"buffer_{tag}", "vdd", "drives pump switches")
        s.fet("n", n(7), "nmos_lvt", 3, f"{out}b", f"buffer_{tag}", "vss", "drives pump switches")

    s.section("reset")
    s.fet("n", "MN41", "nmos_lvt", 2, "rstb", "up", "and_mid", "up and dn both high")
    s.fet("n", "MN42", "nmos_lvt", 2, "and_mid", "dn", "vss", "up and dn both high")
    s.fet("n", "MN43", "nmos_lvt", 2, "rstb", "hold", "vss", "hold forces reset")
    s.fet("p", "MP41", "pmos_lvt", 2, "or_mid", "hold", "vdd", "pull-up, hold low")
    s.fet("p", "MP42", "pmos_lvt", 2, "rstb", "up", "or_mid", "pull-up, up low")
    s.fet("p", "MP43", "pmos_lvt", 2, "rstb", "dn", "or_mid", "pull-up, dn low")
    s.fet("p", "MP44", "pmos_lvt", F.get("rst_p", 4), "rst", "rstb", "vdd", "reset driver, sets the 30 ps pulse")
    s.fet("n", "MN44", "nmos_lvt", F.get("rst_n", 3), "rst", "rstb", "vss", "reset driver")

    s.wire_loads()
    s.write(f"{CELLS}/pfd.sch")


pump()
pfd()
