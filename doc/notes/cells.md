# Leaf cell notes

## 1. Junction terms

The ASAP7 model cards leave the junction section empty, so a device carries only its overlap capacitance
unless the instance gives its junction area and perimeter. The nfet and pfet symbols print ASEJ, ADEJ, PSEJ
and PDEJ on every device as expressions of nfin, and BSIM-CMG prices them with its default junction
parameters (CJS 5e-4 F/m², CJSWS 5e-10 F/m, PBS 1 V, MJS 0.5). Every schematic that uses the two symbols
gets them, and a bench that writes a device line of its own takes the same text from the symbols through
`junction_terms` in benches/junction.py.

Each source and drain is taken as one contacted diffusion between the device's gate and its neighbouring
gate, one fin pitch wide for each fin. The geometry comes from the kit's design rule manual (ASAP7 PDK
design rule manual, release 1p7, docs/asap7_drm.pdf under the kit) and its extracted cell netlists, as
listed in this table.

| Quantity | Value | Source |
|---|---|---|
| fin pitch | 27 nm | FIN.S.1, exact vertical fin pitch; the kit's cell netlists give W = 27 nm a fin |
| gate length | 20 nm | GATE.W.1, exact horizontal gate width |
| contacted gate pitch | 54 nm | GATE.S.1, exact horizontal gate pitch; GATE.S.3 places a neighbouring gate within one pitch |
| least diffusion past a gate | 25 nm | GATE.ACTIVE.EX.2 |
| junction length | 34 nm | gate pitch less gate length |

The 25 nm extension is too short for a source-drain contact (LISD.W.1, 24 nm, plus the 5 nm of
SDT.GATE.S.2), so a contacted diffusion fills the gap to the next gate. The symbols therefore give, for
nfin fins:

    ASEJ = ADEJ = nfin × 27 nm × 34 nm
    PSEJ = PDEJ = nfin × 27 nm + 2 × 34 nm

The perimeter leaves out the gate edge, which BSIM-CMG prices separately through CJSWGS (zero by
default). The sidewall term dominates, about 13.5 aF a fin at zero bias against 0.5 aF from the area.
Note that the internal node of a series stack is one shared diffusion in a layout but is counted on both
devices here, and a wide device drawn as several fingers would share its inner diffusions. Both make the
figures slightly pessimistic.

## 2. Capacitance added

The junction bench (`BAUSEL_CORNER=tt python3 benches/junction.py`) runs an AC analysis at 1 GHz on single
off devices with the drain at vdd/2, with and without the junction terms. Its figures at tt follow. The ss
and ff runs agree within 2 %, and pmos_lvt gives the same figures as nmos_lvt at this bias.

| Device | nfin | Without junctions | With junctions | Added | Added a fin |
|---|---|---|---|---|---|
| nmos_lvt | 2 | 0.0226 fF | 0.0786 fF | 0.0560 fF | 0.0280 fF |
| nmos_lvt | 12 | 0.135 fF | 0.318 fF | 0.182 fF | 0.0152 fF |
| nmos_lvt | 48 | 0.541 fF | 1.178 fF | 0.637 fF | 0.0133 fF |

The junctions add 2.2 to 3.5 times the overlap capacitance of the drain. The oscillator bench at tt
(`BAUSEL_CORNER=tt python3 benches/osc.py`, cells otherwise unchanged) moved from 1.265 to 9.373 GHz
without them to 1.158 to 8.935 GHz with them, about 5 % slower, because the MOS load capacitors and the
next stage's gates carry most of each ring node's charge.
