v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {pump                offset-cancelled pump pair with hold switch} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=up}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=upb}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=dn}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=dnb}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vctl}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=vbp}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=vbn}
C {ipin.sym} 840 -120 0 0 {name=p8 lab=hold}
C {ipin.sym} 960 -120 0 0 {name=p9 lab=band0}
C {ipin.sym} 1080 -120 0 0 {name=p10 lab=band1}
C {ipin.sym} 1200 -120 0 0 {name=p11 lab=band2}
C {iopin.sym} 1320 -120 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1440 -120 0 0 {name=p13 lab=vss}
T {---- band reference legs ----} -40 10 0 0 0.25 0.25 {}
C {nfet.sym} 0 100 0 0 {name=MN1A model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=leg0}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=mn1_mid}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 0 160 0 0 {name=MN1B model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=mn1_mid2}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=vss}
T {base leg, 4 x 20 nm at 8 x the fins, 4 x the first current, 1.6 % of spread at tt} -40 205 0 0 0.15 0.15 {}
C {nfet.sym} 360 100 0 0 {name=MN2A model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 100 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 380 70 0 1 {name=l9 lab=leg1}
C {lab_pin.sym} 380 130 0 1 {name=l10 lab=mn2_mid}
C {lab_pin.sym} 380 100 0 1 {name=l11 lab=vss}
C {nfet.sym} 360 160 0 0 {name=MN2B model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 160 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 380 190 0 1 {name=l13 lab=mn2_mid2}
C {lab_pin.sym} 380 160 0 1 {name=l14 lab=vss}
T {1x band leg, 4 x 20 nm} 320 205 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=MN3A model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 100 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 740 70 0 1 {name=l16 lab=leg2}
C {lab_pin.sym} 740 130 0 1 {name=l17 lab=mn3_mid}
C {lab_pin.sym} 740 100 0 1 {name=l18 lab=vss}
C {nfet.sym} 720 160 0 0 {name=MN3B model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 160 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 740 190 0 1 {name=l20 lab=mn3_mid2}
C {lab_pin.sym} 740 160 0 1 {name=l21 lab=vss}
T {2x band leg, 4 x 20 nm} 680 205 0 0 0.15 0.15 {}
C {nfet.sym} 1080 100 0 0 {name=MN4A model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1060 100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1100 70 0 1 {name=l23 lab=leg4}
C {lab_pin.sym} 1100 130 0 1 {name=l24 lab=mn4_mid}
C {lab_pin.sym} 1100 100 0 1 {name=l25 lab=vss}
C {nfet.sym} 1080 160 0 0 {name=MN4B model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1060 160 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1100 190 0 1 {name=l27 lab=mn4_mid2}
C {lab_pin.sym} 1100 160 0 1 {name=l28 lab=vss}
T {4x band leg, 4 x 20 nm} 1040 205 0 0 0.15 0.15 {}
C {nfet.sym} 1440 100 0 0 {name=MN5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 100 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1460 70 0 1 {name=l30 lab=pref}
C {lab_pin.sym} 1460 130 0 1 {name=l31 lab=leg0}
C {lab_pin.sym} 1460 100 0 1 {name=l32 lab=vss}
T {always on, same drop as a band switch} 1400 145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 100 0 0 {name=MN6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1780 100 0 0 {name=l33 lab=band0}
C {lab_pin.sym} 1820 70 0 1 {name=l34 lab=pref}
C {lab_pin.sym} 1820 130 0 1 {name=l35 lab=leg1}
C {lab_pin.sym} 1820 100 0 1 {name=l36 lab=vss}
T {band0 switch, twice the leg} 1760 145 0 0 0.15 0.15 {}
C {nfet.sym} 0 340 0 0 {name=MN7 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -20 340 0 0 {name=l37 lab=band1}
C {lab_pin.sym} 20 310 0 1 {name=l38 lab=pref}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=leg2}
C {lab_pin.sym} 20 340 0 1 {name=l40 lab=vss}
T {band1 switch, twice the leg} -40 385 0 0 0.15 0.15 {}
C {nfet.sym} 360 340 0 0 {name=MN8 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 340 340 0 0 {name=l41 lab=band2}
C {lab_pin.sym} 380 310 0 1 {name=l42 lab=pref}
C {lab_pin.sym} 380 370 0 1 {name=l43 lab=leg4}
C {lab_pin.sym} 380 340 0 1 {name=l44 lab=vss}
T {band2 switch, twice the leg} 320 385 0 0 0.15 0.15 {}
C {pfet.sym} 720 340 0 0 {name=MP1A model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 700 340 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 740 310 0 1 {name=l46 lab=pref}
C {lab_pin.sym} 740 370 0 1 {name=l47 lab=mp1_mid}
C {lab_pin.sym} 740 340 0 1 {name=l48 lab=vdd}
C {pfet.sym} 720 400 0 0 {name=MP1B model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 700 400 0 0 {name=l49 lab=pref}
C {lab_pin.sym} 740 430 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l51 lab=vdd}
T {reference diode, 4 x the leg current at a quarter of the density, weak inversion for matching} 680 445 0 0 0.15 0.15 {}
T {---- integrating pump ----} -40 590 0 0 0.25 0.25 {}
C {pfet.sym} 0 680 0 0 {name=MP11A model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} -20 680 0 0 {name=l52 lab=pref}
C {lab_pin.sym} 20 650 0 1 {name=l53 lab=nref_int}
C {lab_pin.sym} 20 710 0 1 {name=l54 lab=mp11_mid}
C {lab_pin.sym} 20 680 0 1 {name=l55 lab=vdd}
C {pfet.sym} 0 740 0 0 {name=MP11B model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} -20 740 0 0 {name=l56 lab=pref}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l58 lab=vdd}
T {base feed for bands 4 to 7, about 6 x the first current, so that the wide diode matches} -40 785 0 0 0.15 0.15 {}
C {nfet.sym} 360 680 0 0 {name=MN11A model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 340 680 0 0 {name=l59 lab=nref_int}
C {lab_pin.sym} 380 650 0 1 {name=l60 lab=nref_int}
C {lab_pin.sym} 380 710 0 1 {name=l61 lab=mn11_mid}
C {lab_pin.sym} 380 680 0 1 {name=l62 lab=vss}
C {nfet.sym} 360 740 0 0 {name=MN11B model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 340 740 0 0 {name=l63 lab=nref_int}
C {lab_pin.sym} 380 770 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 380 740 0 1 {name=l65 lab=vss}
T {sink mirror diode, 128 x the fins, weak inversion, so spread falls as 1/sqrt(fins)} 320 785 0 0 0.15 0.15 {}
C {nfet.sym} 720 680 0 0 {name=MN12A model=nmos_lvt l=20n nfin=304}
C {lab_pin.sym} 700 680 0 0 {name=l66 lab=nref_int}
C {lab_pin.sym} 740 650 0 1 {name=l67 lab=sink_int_low}
C {lab_pin.sym} 740 710 0 1 {name=l68 lab=mn12_mid}
C {lab_pin.sym} 740 680 0 1 {name=l69 lab=vss}
C {nfet.sym} 720 740 0 0 {name=MN12B model=nmos_lvt l=20n nfin=304}
C {lab_pin.sym} 700 740 0 0 {name=l70 lab=nref_int}
C {lab_pin.sym} 740 770 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 740 0 1 {name=l72 lab=vss}
T {sink, 16 x the fins at I_i for its spread} 680 785 0 0 0.15 0.15 {}
C {nfet.sym} 1080 680 0 0 {name=MN13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1060 680 0 0 {name=l73 lab=up}
C {lab_pin.sym} 1100 650 0 1 {name=l74 lab=vctl}
C {lab_pin.sym} 1100 710 0 1 {name=l75 lab=sink_int}
C {lab_pin.sym} 1100 680 0 1 {name=l76 lab=vss}
T {up sinks, since a lower vctl speeds the ring} 1040 725 0 0 0.15 0.15 {}
C {nfet.sym} 1440 680 0 0 {name=MN14 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1420 680 0 0 {name=l77 lab=upb}
C {lab_pin.sym} 1460 650 0 1 {name=l78 lab=rep_int}
C {lab_pin.sym} 1460 710 0 1 {name=l79 lab=sink_int}
C {lab_pin.sym} 1460 680 0 1 {name=l80 lab=vss}
T {steers idle sink current into the replica node} 1400 725 0 0 0.15 0.15 {}
C {pfet.sym} 1800 680 0 0 {name=MP12A model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1780 680 0 0 {name=l81 lab=pref}
C {lab_pin.sym} 1820 650 0 1 {name=l82 lab=source_int}
C {lab_pin.sym} 1820 710 0 1 {name=l83 lab=mp12_mid}
C {lab_pin.sym} 1820 680 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1800 740 0 0 {name=MP12B model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1780 740 0 0 {name=l85 lab=pref}
C {lab_pin.sym} 1820 770 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 740 0 1 {name=l87 lab=vdd}
T {fixed source share, half the sink in bands 4 to 7, 0.4 of it in bands 0 to 3} 1760 785 0 0 0.15 0.15 {}
C {pfet.sym} 0 920 0 0 {name=MP13A model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 920 0 0 {name=l88 lab=trim_int}
C {lab_pin.sym} 20 890 0 1 {name=l89 lab=source_int}
C {lab_pin.sym} 20 950 0 1 {name=l90 lab=mp13_mid}
C {lab_pin.sym} 20 920 0 1 {name=l91 lab=vdd}
C {pfet.sym} 0 980 0 0 {name=MP13B model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 980 0 0 {name=l92 lab=trim_int}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l94 lab=vdd}
T {trim share, amplifier closes the gap to the sink} -40 1025 0 0 0.15 0.15 {}
C {pfet.sym} 360 920 0 0 {name=MP14 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 340 920 0 0 {name=l95 lab=dnb}
C {lab_pin.sym} 380 890 0 1 {name=l96 lab=vctl}
C {lab_pin.sym} 380 950 0 1 {name=l97 lab=source_int}
C {lab_pin.sym} 380 920 0 1 {name=l98 lab=vdd}
T {dn sources, slvt for drive at the window bottom} 320 965 0 0 0.15 0.15 {}
C {pfet.sym} 720 920 0 0 {name=MP15 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 700 920 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 740 890 0 1 {name=l100 lab=rep_int}
C {lab_pin.sym} 740 950 0 1 {name=l101 lab=source_int}
C {lab_pin.sym} 740 920 0 1 {name=l102 lab=vdd}
T {steers idle source current into the replica node} 680 965 0 0 0.15 0.15 {}
C {nfet.sym} 1080 920 0 0 {name=MN15A model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 920 0 0 {name=l103 lab=rep_int}
C {lab_pin.sym} 1100 890 0 1 {name=l104 lab=mirror_int}
C {lab_pin.sym} 1100 950 0 1 {name=l105 lab=mn15_mid}
C {lab_pin.sym} 1100 920 0 1 {name=l106 lab=vss}
C {nfet.sym} 1080 980 0 0 {name=MN15B model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 980 0 0 {name=l107 lab=rep_int}
C {lab_pin.sym} 1100 1010 0 1 {name=l108 lab=tail_int}
C {lab_pin.sym} 1100 980 0 1 {name=l109 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input, 16 fins for its offset} 1040 1025 0 0 0.15 0.15 {}
C {nfet.sym} 1440 920 0 0 {name=MN16A model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1420 920 0 0 {name=l110 lab=vctl}
C {lab_pin.sym} 1460 890 0 1 {name=l111 lab=trim_int}
C {lab_pin.sym} 1460 950 0 1 {name=l112 lab=mn16_mid}
C {lab_pin.sym} 1460 920 0 1 {name=l113 lab=vss}
C {nfet.sym} 1440 980 0 0 {name=MN16B model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1420 980 0 0 {name=l114 lab=vctl}
C {lab_pin.sym} 1460 1010 0 1 {name=l115 lab=tail_int}
C {lab_pin.sym} 1460 980 0 1 {name=l116 lab=vss}
T {amplifier input, matched, 16 fins} 1400 1025 0 0 0.15 0.15 {}
C {pfet.sym} 1800 920 0 0 {name=MP16A model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1780 920 0 0 {name=l117 lab=mirror_int}
C {lab_pin.sym} 1820 890 0 1 {name=l118 lab=mirror_int}
C {lab_pin.sym} 1820 950 0 1 {name=l119 lab=mp16_mid}
C {lab_pin.sym} 1820 920 0 1 {name=l120 lab=vdd}
C {pfet.sym} 1800 980 0 0 {name=MP16B model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1780 980 0 0 {name=l121 lab=mirror_int}
C {lab_pin.sym} 1820 1010 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1820 980 0 1 {name=l123 lab=vdd}
T {load diode, long for gain, 16 fins for its offset} 1760 1025 0 0 0.15 0.15 {}
C {pfet.sym} 0 1160 0 0 {name=MP17A model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} -20 1160 0 0 {name=l124 lab=mirror_int}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=trim_int}
C {lab_pin.sym} 20 1190 0 1 {name=l126 lab=mp17_mid}
C {lab_pin.sym} 20 1160 0 1 {name=l127 lab=vdd}
C {pfet.sym} 0 1220 0 0 {name=MP17B model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} -20 1220 0 0 {name=l128 lab=mirror_int}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1220 0 1 {name=l130 lab=vdd}
T {load mirror, 16 fins} -40 1265 0 0 0.15 0.15 {}
C {nfet.sym} 360 1160 0 0 {name=MN17A model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 1160 0 0 {name=l131 lab=nref_int}
C {lab_pin.sym} 380 1130 0 1 {name=l132 lab=tail_int}
C {lab_pin.sym} 380 1190 0 1 {name=l133 lab=mn17_mid}
C {lab_pin.sym} 380 1160 0 1 {name=l134 lab=vss}
C {nfet.sym} 360 1220 0 0 {name=MN17B model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 1220 0 0 {name=l135 lab=nref_int}
C {lab_pin.sym} 380 1250 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 380 1220 0 1 {name=l137 lab=vss}
T {tail near 0.4 uA, slow on purpose, fins follow the diode's density} 320 1265 0 0 0.15 0.15 {}
C {cap.sym} 720 1160 0 0 {name=C11 value=\{3p*cap_scale\}}
C {lab_pin.sym} 720 1130 0 1 {name=l138 lab=trim_int}
C {lab_pin.sym} 720 1190 0 1 {name=l139 lab=vdd}
T {dominant pole, on vdd since it sets PMOS sources on vdd} 680 1205 0 0 0.15 0.15 {}
C {cap.sym} 1080 1160 0 0 {name=C12 value=\{0.1p*cap_scale\}}
C {lab_pin.sym} 1080 1130 0 1 {name=l140 lab=rep_int}
C {lab_pin.sym} 1080 1190 0 1 {name=l141 lab=vss}
T {replica node, keeps its pole above crossover} 1040 1205 0 0 0.15 0.15 {}
T {---- integrating trim preset under hold ----} -40 1410 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=MP18A model=pmos_lvt l=20n nfin=160}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=pref}
C {lab_pin.sym} 20 1470 0 1 {name=l143 lab=preset_feed_int}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=mp18_mid}
C {lab_pin.sym} 20 1500 0 1 {name=l145 lab=vdd}
C {pfet.sym} 0 1560 0 0 {name=MP18B model=pmos_lvt l=20n nfin=160}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=pref}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
T {fixed share, 16 x MP12} -40 1605 0 0 0.15 0.15 {}
C {pfet.sym} 360 1500 0 0 {name=MP19A model=pmos_lvt l=20n nfin=144}
C {lab_pin.sym} 340 1500 0 0 {name=l149 lab=preset_int}
C {lab_pin.sym} 380 1470 0 1 {name=l150 lab=preset_feed_int}
C {lab_pin.sym} 380 1530 0 1 {name=l151 lab=mp19_mid}
C {lab_pin.sym} 380 1500 0 1 {name=l152 lab=vdd}
C {pfet.sym} 360 1560 0 0 {name=MP19B model=pmos_lvt l=20n nfin=144}
C {lab_pin.sym} 340 1560 0 0 {name=l153 lab=preset_int}
C {lab_pin.sym} 380 1590 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l155 lab=vdd}
T {trim share as a diode, 18 x MP13 to make up for its lower drain voltage} 320 1605 0 0 0.15 0.15 {}
C {pfet.sym} 720 1500 0 0 {name=MP21 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 700 1500 0 0 {name=l156 lab=holdb}
C {lab_pin.sym} 740 1470 0 1 {name=l157 lab=preset_int}
C {lab_pin.sym} 740 1530 0 1 {name=l158 lab=preset_feed_int}
C {lab_pin.sym} 740 1500 0 1 {name=l159 lab=vdd}
T {closes the diode only under hold} 680 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1500 0 0 {name=MN18A model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 1060 1500 0 0 {name=l160 lab=nref_preset_int}
C {lab_pin.sym} 1100 1470 0 1 {name=l161 lab=preset_sink_int}
C {lab_pin.sym} 1100 1530 0 1 {name=l162 lab=mn18_mid}
C {lab_pin.sym} 1100 1500 0 1 {name=l163 lab=vss}
C {nfet.sym} 1080 1560 0 0 {name=MN18B model=nmos_lvt l=20n nfin=312}
C {lab_pin.sym} 1060 1560 0 0 {name=l164 lab=nref_preset_int}
C {lab_pin.sym} 1100 1590 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1100 1560 0 1 {name=l166 lab=vss}
T {sink, 16 x I_i from its own diode, 3 % over to balance the cascoded pump sink (within 2 % at tt, ss, ff)} 1040 1605 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1500 0 0 {name=MN19 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1420 1500 0 0 {name=l167 lab=hold}
C {lab_pin.sym} 1460 1470 0 1 {name=l168 lab=preset_int}
C {lab_pin.sym} 1460 1530 0 1 {name=l169 lab=preset_sink_int}
C {lab_pin.sym} 1460 1500 0 1 {name=l170 lab=vss}
T {draws the replica current only under hold} 1400 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1500 0 0 {name=MN20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1500 0 0 {name=l171 lab=holdb}
C {lab_pin.sym} 1820 1470 0 1 {name=l172 lab=preset_int}
C {lab_pin.sym} 1820 1530 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l174 lab=vss}
T {parks the replica at vss after hold} 1760 1545 0 0 0.15 0.15 {}
C {pfet.sym} 0 1740 0 0 {name=MP20 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} -20 1740 0 0 {name=l175 lab=holdb}
C {lab_pin.sym} 20 1710 0 1 {name=l176 lab=trim_int}
C {lab_pin.sym} 20 1770 0 1 {name=l177 lab=preset_int}
C {lab_pin.sym} 20 1740 0 1 {name=l178 lab=vdd}
T {preset switch, a PMOS alone so that it sits at -0.28 V gate drive when off} -40 1785 0 0 0.15 0.15 {}
T {---- proportional pump ----} -40 1990 0 0 0.25 0.25 {}
C {pfet.sym} 0 2080 0 0 {name=MP31A model=pmos_lvt l=20n nfin=272}
C {lab_pin.sym} -20 2080 0 0 {name=l179 lab=pref}
C {lab_pin.sym} 20 2050 0 1 {name=l180 lab=nref_prop}
C {lab_pin.sym} 20 2110 0 1 {name=l181 lab=mp31_mid}
C {lab_pin.sym} 20 2080 0 1 {name=l182 lab=vdd}
C {pfet.sym} 0 2140 0 0 {name=MP31B model=pmos_lvt l=20n nfin=272}
C {lab_pin.sym} -20 2140 0 0 {name=l183 lab=pref}
C {lab_pin.sym} 20 2170 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 20 2140 0 1 {name=l185 lab=vdd}
T {base feed of the proportional legs, bands 4 to 7, 27 x the first fins at a quarter of the density} -40 2185 0 0 0.15 0.15 {}
C {nfet.sym} 360 2080 0 0 {name=MN31A model=nmos_lvt l=20n nfin=1200}
C {lab_pin.sym} 340 2080 0 0 {name=l186 lab=nref_prop}
C {lab_pin.sym} 380 2050 0 1 {name=l187 lab=nref_prop}
C {lab_pin.sym} 380 2110 0 1 {name=l188 lab=mn31_mid}
C {lab_pin.sym} 380 2080 0 1 {name=l189 lab=vss}
C {nfet.sym} 360 2140 0 0 {name=MN31B model=nmos_lvt l=20n nfin=1200}
C {lab_pin.sym} 340 2140 0 0 {name=l190 lab=nref_prop}
C {lab_pin.sym} 380 2170 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 380 2140 0 1 {name=l192 lab=vss}
T {sink mirror diode, density set for the 96-fin leg sinks} 320 2185 0 0 0.15 0.15 {}
C {nfet.sym} 720 2080 0 0 {name=MN33 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 700 2080 0 0 {name=l193 lab=up}
C {lab_pin.sym} 740 2050 0 1 {name=l194 lab=vbp}
C {lab_pin.sym} 740 2110 0 1 {name=l195 lab=sink_prop}
C {lab_pin.sym} 740 2080 0 1 {name=l196 lab=vss}
T {up sinks, since a lower vctl speeds the ring} 680 2125 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2080 0 0 {name=MN34 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 2080 0 0 {name=l197 lab=upb}
C {lab_pin.sym} 1100 2050 0 1 {name=l198 lab=rep_prop}
C {lab_pin.sym} 1100 2110 0 1 {name=l199 lab=sink_prop}
C {lab_pin.sym} 1100 2080 0 1 {name=l200 lab=vss}
T {steers idle sink current into the replica node} 1040 2125 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2080 0 0 {name=MP34 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1420 2080 0 0 {name=l201 lab=dnb}
C {lab_pin.sym} 1460 2050 0 1 {name=l202 lab=vbp}
C {lab_pin.sym} 1460 2110 0 1 {name=l203 lab=source_prop}
C {lab_pin.sym} 1460 2080 0 1 {name=l204 lab=vdd}
T {dn sources, slvt for drive at the window bottom} 1400 2125 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2080 0 0 {name=MP35 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1780 2080 0 0 {name=l205 lab=dn}
C {lab_pin.sym} 1820 2050 0 1 {name=l206 lab=rep_prop}
C {lab_pin.sym} 1820 2110 0 1 {name=l207 lab=source_prop}
C {lab_pin.sym} 1820 2080 0 1 {name=l208 lab=vdd}
T {steers idle source current into the replica node} 1760 2125 0 0 0.15 0.15 {}
C {nfet.sym} 0 2320 0 0 {name=MN35A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -20 2320 0 0 {name=l209 lab=rep_prop}
C {lab_pin.sym} 20 2290 0 1 {name=l210 lab=mirror_prop}
C {lab_pin.sym} 20 2350 0 1 {name=l211 lab=mn35_mid}
C {lab_pin.sym} 20 2320 0 1 {name=l212 lab=vss}
C {nfet.sym} 0 2380 0 0 {name=MN35B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -20 2380 0 0 {name=l213 lab=rep_prop}
C {lab_pin.sym} 20 2410 0 1 {name=l214 lab=tail_prop}
C {lab_pin.sym} 20 2380 0 1 {name=l215 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input} -40 2425 0 0 0.15 0.15 {}
C {nfet.sym} 360 2320 0 0 {name=MN36A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 340 2320 0 0 {name=l216 lab=vbp}
C {lab_pin.sym} 380 2290 0 1 {name=l217 lab=trim_prop}
C {lab_pin.sym} 380 2350 0 1 {name=l218 lab=mn36_mid}
C {lab_pin.sym} 380 2320 0 1 {name=l219 lab=vss}
C {nfet.sym} 360 2380 0 0 {name=MN36B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 340 2380 0 0 {name=l220 lab=vbp}
C {lab_pin.sym} 380 2410 0 1 {name=l221 lab=tail_prop}
C {lab_pin.sym} 380 2380 0 1 {name=l222 lab=vss}
T {amplifier input, matched} 320 2425 0 0 0.15 0.15 {}
C {pfet.sym} 720 2320 0 0 {name=MP36A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2320 0 0 {name=l223 lab=mirror_prop}
C {lab_pin.sym} 740 2290 0 1 {name=l224 lab=mirror_prop}
C {lab_pin.sym} 740 2350 0 1 {name=l225 lab=mp36_mid}
C {lab_pin.sym} 740 2320 0 1 {name=l226 lab=vdd}
C {pfet.sym} 720 2380 0 0 {name=MP36B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2380 0 0 {name=l227 lab=mirror_prop}
C {lab_pin.sym} 740 2410 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 740 2380 0 1 {name=l229 lab=vdd}
T {load diode, long for gain} 680 2425 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2320 0 0 {name=MP37A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2320 0 0 {name=l230 lab=mirror_prop}
C {lab_pin.sym} 1100 2290 0 1 {name=l231 lab=trim_prop}
C {lab_pin.sym} 1100 2350 0 1 {name=l232 lab=mp37_mid}
C {lab_pin.sym} 1100 2320 0 1 {name=l233 lab=vdd}
C {pfet.sym} 1080 2380 0 0 {name=MP37B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2380 0 0 {name=l234 lab=mirror_prop}
C {lab_pin.sym} 1100 2410 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1100 2380 0 1 {name=l236 lab=vdd}
T {load mirror} 1040 2425 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2320 0 0 {name=MN37A model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 2320 0 0 {name=l237 lab=nref_int}
C {lab_pin.sym} 1460 2290 0 1 {name=l238 lab=tail_prop}
C {lab_pin.sym} 1460 2350 0 1 {name=l239 lab=mn37_mid}
C {lab_pin.sym} 1460 2320 0 1 {name=l240 lab=vss}
C {nfet.sym} 1440 2380 0 0 {name=MN37B model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 2380 0 0 {name=l241 lab=nref_int}
C {lab_pin.sym} 1460 2410 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1460 2380 0 1 {name=l243 lab=vss}
T {tail near 0.4 uA, slow on purpose, fins follow the diode's density} 1400 2425 0 0 0.15 0.15 {}
C {cap.sym} 1800 2320 0 0 {name=C31 value=\{2p*cap_scale\}}
C {lab_pin.sym} 1800 2290 0 1 {name=l244 lab=trim_prop}
C {lab_pin.sym} 1800 2350 0 1 {name=l245 lab=vdd}
T {dominant pole, on vdd since it sets PMOS sources on vdd} 1760 2365 0 0 0.15 0.15 {}
C {cap.sym} 0 2560 0 0 {name=C32 value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 0 2530 0 1 {name=l246 lab=rep_prop}
C {lab_pin.sym} 0 2590 0 1 {name=l247 lab=vss}
T {replica node, keeps its pole above crossover} -40 2605 0 0 0.15 0.15 {}
T {---- proportional pump legs, five of three first legs each ----} -40 2810 0 0 0.25 0.25 {}
C {nfet.sym} 0 2900 0 0 {name=MN32_1A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 2900 0 0 {name=l248 lab=nref_prop}
C {lab_pin.sym} 20 2870 0 1 {name=l249 lab=sink_prop_low}
C {lab_pin.sym} 20 2930 0 1 {name=l250 lab=mn32_1_mid}
C {lab_pin.sym} 20 2900 0 1 {name=l251 lab=vss}
C {nfet.sym} 0 2960 0 0 {name=MN32_1B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 2960 0 0 {name=l252 lab=nref_prop}
C {lab_pin.sym} 20 2990 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 20 2960 0 1 {name=l254 lab=vss}
T {leg 1 sink, 96 fins for its spread} -40 3005 0 0 0.15 0.15 {}
C {pfet.sym} 360 2900 0 0 {name=MP32_1A model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 2900 0 0 {name=l255 lab=pref}
C {lab_pin.sym} 380 2870 0 1 {name=l256 lab=source_prop}
C {lab_pin.sym} 380 2930 0 1 {name=l257 lab=mp32_1_mid}
C {lab_pin.sym} 380 2900 0 1 {name=l258 lab=vdd}
C {pfet.sym} 360 2960 0 0 {name=MP32_1B model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 2960 0 0 {name=l259 lab=pref}
C {lab_pin.sym} 380 2990 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 380 2960 0 1 {name=l261 lab=vdd}
T {leg 1 fixed source, half the sink} 320 3005 0 0 0.15 0.15 {}
C {pfet.sym} 720 2900 0 0 {name=MP33_1A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 2900 0 0 {name=l262 lab=trim_prop}
C {lab_pin.sym} 740 2870 0 1 {name=l263 lab=source_prop}
C {lab_pin.sym} 740 2930 0 1 {name=l264 lab=mp33_1_mid}
C {lab_pin.sym} 740 2900 0 1 {name=l265 lab=vdd}
C {pfet.sym} 720 2960 0 0 {name=MP33_1B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 2960 0 0 {name=l266 lab=trim_prop}
C {lab_pin.sym} 740 2990 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 740 2960 0 1 {name=l268 lab=vdd}
T {leg 1 trim source} 680 3005 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2900 0 0 {name=MN32_2A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 2900 0 0 {name=l269 lab=nref_prop}
C {lab_pin.sym} 1100 2870 0 1 {name=l270 lab=sink_prop_low}
C {lab_pin.sym} 1100 2930 0 1 {name=l271 lab=mn32_2_mid}
C {lab_pin.sym} 1100 2900 0 1 {name=l272 lab=vss}
C {nfet.sym} 1080 2960 0 0 {name=MN32_2B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 2960 0 0 {name=l273 lab=nref_prop}
C {lab_pin.sym} 1100 2990 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1100 2960 0 1 {name=l275 lab=vss}
T {leg 2 sink, 96 fins for its spread} 1040 3005 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2900 0 0 {name=MP32_2A model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 2900 0 0 {name=l276 lab=pref}
C {lab_pin.sym} 1460 2870 0 1 {name=l277 lab=source_prop}
C {lab_pin.sym} 1460 2930 0 1 {name=l278 lab=mp32_2_mid}
C {lab_pin.sym} 1460 2900 0 1 {name=l279 lab=vdd}
C {pfet.sym} 1440 2960 0 0 {name=MP32_2B model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 2960 0 0 {name=l280 lab=pref}
C {lab_pin.sym} 1460 2990 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1460 2960 0 1 {name=l282 lab=vdd}
T {leg 2 fixed source, half the sink} 1400 3005 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2900 0 0 {name=MP33_2A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 2900 0 0 {name=l283 lab=trim_prop}
C {lab_pin.sym} 1820 2870 0 1 {name=l284 lab=source_prop}
C {lab_pin.sym} 1820 2930 0 1 {name=l285 lab=mp33_2_mid}
C {lab_pin.sym} 1820 2900 0 1 {name=l286 lab=vdd}
C {pfet.sym} 1800 2960 0 0 {name=MP33_2B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 2960 0 0 {name=l287 lab=trim_prop}
C {lab_pin.sym} 1820 2990 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 1820 2960 0 1 {name=l289 lab=vdd}
T {leg 2 trim source} 1760 3005 0 0 0.15 0.15 {}
C {nfet.sym} 0 3140 0 0 {name=MN32_3A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 3140 0 0 {name=l290 lab=nref_prop}
C {lab_pin.sym} 20 3110 0 1 {name=l291 lab=sink_prop_low}
C {lab_pin.sym} 20 3170 0 1 {name=l292 lab=mn32_3_mid}
C {lab_pin.sym} 20 3140 0 1 {name=l293 lab=vss}
C {nfet.sym} 0 3200 0 0 {name=MN32_3B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 3200 0 0 {name=l294 lab=nref_prop}
C {lab_pin.sym} 20 3230 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l296 lab=vss}
T {leg 3 sink, 96 fins for its spread} -40 3245 0 0 0.15 0.15 {}
C {pfet.sym} 360 3140 0 0 {name=MP32_3A model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 3140 0 0 {name=l297 lab=pref}
C {lab_pin.sym} 380 3110 0 1 {name=l298 lab=source_prop}
C {lab_pin.sym} 380 3170 0 1 {name=l299 lab=mp32_3_mid}
C {lab_pin.sym} 380 3140 0 1 {name=l300 lab=vdd}
C {pfet.sym} 360 3200 0 0 {name=MP32_3B model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 3200 0 0 {name=l301 lab=pref}
C {lab_pin.sym} 380 3230 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 380 3200 0 1 {name=l303 lab=vdd}
T {leg 3 fixed source, half the sink} 320 3245 0 0 0.15 0.15 {}
C {pfet.sym} 720 3140 0 0 {name=MP33_3A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 3140 0 0 {name=l304 lab=trim_prop}
C {lab_pin.sym} 740 3110 0 1 {name=l305 lab=source_prop}
C {lab_pin.sym} 740 3170 0 1 {name=l306 lab=mp33_3_mid}
C {lab_pin.sym} 740 3140 0 1 {name=l307 lab=vdd}
C {pfet.sym} 720 3200 0 0 {name=MP33_3B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 3200 0 0 {name=l308 lab=trim_prop}
C {lab_pin.sym} 740 3230 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 740 3200 0 1 {name=l310 lab=vdd}
T {leg 3 trim source} 680 3245 0 0 0.15 0.15 {}
C {nfet.sym} 1080 3140 0 0 {name=MN32_4A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 3140 0 0 {name=l311 lab=nref_prop}
C {lab_pin.sym} 1100 3110 0 1 {name=l312 lab=sink_prop_low}
C {lab_pin.sym} 1100 3170 0 1 {name=l313 lab=mn32_4_mid}
C {lab_pin.sym} 1100 3140 0 1 {name=l314 lab=vss}
C {nfet.sym} 1080 3200 0 0 {name=MN32_4B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 3200 0 0 {name=l315 lab=nref_prop}
C {lab_pin.sym} 1100 3230 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1100 3200 0 1 {name=l317 lab=vss}
T {leg 4 sink, 96 fins for its spread} 1040 3245 0 0 0.15 0.15 {}
C {pfet.sym} 1440 3140 0 0 {name=MP32_4A model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 3140 0 0 {name=l318 lab=pref}
C {lab_pin.sym} 1460 3110 0 1 {name=l319 lab=source_prop}
C {lab_pin.sym} 1460 3170 0 1 {name=l320 lab=mp32_4_mid}
C {lab_pin.sym} 1460 3140 0 1 {name=l321 lab=vdd}
C {pfet.sym} 1440 3200 0 0 {name=MP32_4B model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 3200 0 0 {name=l322 lab=pref}
C {lab_pin.sym} 1460 3230 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1460 3200 0 1 {name=l324 lab=vdd}
T {leg 4 fixed source, half the sink} 1400 3245 0 0 0.15 0.15 {}
C {pfet.sym} 1800 3140 0 0 {name=MP33_4A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 3140 0 0 {name=l325 lab=trim_prop}
C {lab_pin.sym} 1820 3110 0 1 {name=l326 lab=source_prop}
C {lab_pin.sym} 1820 3170 0 1 {name=l327 lab=mp33_4_mid}
C {lab_pin.sym} 1820 3140 0 1 {name=l328 lab=vdd}
C {pfet.sym} 1800 3200 0 0 {name=MP33_4B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 3200 0 0 {name=l329 lab=trim_prop}
C {lab_pin.sym} 1820 3230 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1820 3200 0 1 {name=l331 lab=vdd}
T {leg 4 trim source} 1760 3245 0 0 0.15 0.15 {}
C {nfet.sym} 0 3380 0 0 {name=MN32_5A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 3380 0 0 {name=l332 lab=nref_prop}
C {lab_pin.sym} 20 3350 0 1 {name=l333 lab=sink_prop_low}
C {lab_pin.sym} 20 3410 0 1 {name=l334 lab=mn32_5_mid}
C {lab_pin.sym} 20 3380 0 1 {name=l335 lab=vss}
C {nfet.sym} 0 3440 0 0 {name=MN32_5B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 3440 0 0 {name=l336 lab=nref_prop}
C {lab_pin.sym} 20 3470 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 20 3440 0 1 {name=l338 lab=vss}
T {leg 5 sink, 96 fins for its spread} -40 3485 0 0 0.15 0.15 {}
C {pfet.sym} 360 3380 0 0 {name=MP32_5A model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 3380 0 0 {name=l339 lab=pref}
C {lab_pin.sym} 380 3350 0 1 {name=l340 lab=source_prop}
C {lab_pin.sym} 380 3410 0 1 {name=l341 lab=mp32_5_mid}
C {lab_pin.sym} 380 3380 0 1 {name=l342 lab=vdd}
C {pfet.sym} 360 3440 0 0 {name=MP32_5B model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 3440 0 0 {name=l343 lab=pref}
C {lab_pin.sym} 380 3470 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 380 3440 0 1 {name=l345 lab=vdd}
T {leg 5 fixed source, half the sink} 320 3485 0 0 0.15 0.15 {}
C {pfet.sym} 720 3380 0 0 {name=MP33_5A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 3380 0 0 {name=l346 lab=trim_prop}
C {lab_pin.sym} 740 3350 0 1 {name=l347 lab=source_prop}
C {lab_pin.sym} 740 3410 0 1 {name=l348 lab=mp33_5_mid}
C {lab_pin.sym} 740 3380 0 1 {name=l349 lab=vdd}
C {pfet.sym} 720 3440 0 0 {name=MP33_5B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 3440 0 0 {name=l350 lab=trim_prop}
C {lab_pin.sym} 740 3470 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 740 3440 0 1 {name=l352 lab=vdd}
T {leg 5 trim source} 680 3485 0 0 0.15 0.15 {}
T {---- proportional trim preset under hold ----} -40 4350 0 0 0.25 0.25 {}
C {pfet.sym} 0 4440 0 0 {name=MP38A model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} -20 4440 0 0 {name=l500 lab=pref}
C {lab_pin.sym} 20 4410 0 1 {name=l501 lab=preset_feed_prop}
C {lab_pin.sym} 20 4470 0 1 {name=l502 lab=mp38_mid}
C {lab_pin.sym} 20 4440 0 1 {name=l503 lab=vdd}
C {pfet.sym} 0 4500 0 0 {name=MP38B model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} -20 4500 0 0 {name=l504 lab=pref}
C {lab_pin.sym} 20 4530 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 20 4500 0 1 {name=l506 lab=vdd}
T {fixed share, 16 legs} -40 4545 0 0 0.15 0.15 {}
C {pfet.sym} 360 4440 0 0 {name=MP39A model=pmos_lvt l=20n nfin=50}
C {lab_pin.sym} 340 4440 0 0 {name=l507 lab=preset_prop}
C {lab_pin.sym} 380 4410 0 1 {name=l508 lab=preset_feed_prop}
C {lab_pin.sym} 380 4470 0 1 {name=l509 lab=mp39_mid}
C {lab_pin.sym} 380 4440 0 1 {name=l510 lab=vdd}
C {pfet.sym} 360 4500 0 0 {name=MP39B model=pmos_lvt l=20n nfin=50}
C {lab_pin.sym} 340 4500 0 0 {name=l511 lab=preset_prop}
C {lab_pin.sym} 380 4530 0 1 {name=l512 lab=vdd}
C {lab_pin.sym} 380 4500 0 1 {name=l513 lab=vdd}
T {trim share as a diode, 16 legs and 2 fins more for its lower drain voltage} 320 4545 0 0 0.15 0.15 {}
C {pfet.sym} 720 4440 0 0 {name=MP41 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 700 4440 0 0 {name=l514 lab=holdb}
C {lab_pin.sym} 740 4410 0 1 {name=l515 lab=preset_prop}
C {lab_pin.sym} 740 4470 0 1 {name=l516 lab=preset_feed_prop}
C {lab_pin.sym} 740 4440 0 1 {name=l517 lab=vdd}
T {closes the diode only under hold} 680 4485 0 0 0.15 0.15 {}
C {nfet.sym} 1080 4440 0 0 {name=MN38A model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1060 4440 0 0 {name=l518 lab=nref_prop}
C {lab_pin.sym} 1100 4410 0 1 {name=l519 lab=preset_sink_prop}
C {lab_pin.sym} 1100 4470 0 1 {name=l520 lab=mn38_mid}
C {lab_pin.sym} 1100 4440 0 1 {name=l521 lab=vss}
C {nfet.sym} 1080 4500 0 0 {name=MN38B model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1060 4500 0 0 {name=l522 lab=nref_prop}
C {lab_pin.sym} 1100 4530 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 1100 4500 0 1 {name=l524 lab=vss}
T {sink, 16 legs} 1040 4545 0 0 0.15 0.15 {}
C {nfet.sym} 1440 4440 0 0 {name=MN39 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1420 4440 0 0 {name=l525 lab=hold}
C {lab_pin.sym} 1460 4410 0 1 {name=l526 lab=preset_prop}
C {lab_pin.sym} 1460 4470 0 1 {name=l527 lab=preset_sink_prop}
C {lab_pin.sym} 1460 4440 0 1 {name=l528 lab=vss}
T {draws the replica current only under hold} 1400 4485 0 0 0.15 0.15 {}
C {nfet.sym} 1800 4440 0 0 {name=MN40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 4440 0 0 {name=l529 lab=holdb}
C {lab_pin.sym} 1820 4410 0 1 {name=l530 lab=preset_prop}
C {lab_pin.sym} 1820 4470 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 1820 4440 0 1 {name=l532 lab=vss}
T {parks the replica at vss after hold} 1760 4485 0 0 0.15 0.15 {}
C {pfet.sym} 0 4680 0 0 {name=MP40 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} -20 4680 0 0 {name=l533 lab=holdb}
C {lab_pin.sym} 20 4650 0 1 {name=l534 lab=trim_prop}
C {lab_pin.sym} 20 4710 0 1 {name=l535 lab=preset_prop}
C {lab_pin.sym} 20 4680 0 1 {name=l536 lab=vdd}
T {preset switch, a PMOS alone so that it sits at -0.28 V gate drive when off} -40 4725 0 0 0.15 0.15 {}
T {---- hold switch and centre generator ----} -40 4930 0 0 0.25 0.25 {}
C {pfet.sym} 0 5020 0 0 {name=MP50 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 5020 0 0 {name=l537 lab=hold}
C {lab_pin.sym} 20 4990 0 1 {name=l538 lab=holdb}
C {lab_pin.sym} 20 5050 0 1 {name=l539 lab=vdd}
C {lab_pin.sym} 20 5020 0 1 {name=l540 lab=vdd}
T {hold inverter} -40 5065 0 0 0.15 0.15 {}
C {nfet.sym} 360 5020 0 0 {name=MN50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 5020 0 0 {name=l541 lab=hold}
C {lab_pin.sym} 380 4990 0 1 {name=l542 lab=holdb}
C {lab_pin.sym} 380 5050 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 380 5020 0 1 {name=l544 lab=vss}
T {hold inverter} 320 5065 0 0 0.15 0.15 {}
C {nfet.sym} 720 5020 0 0 {name=MN51 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 700 5020 0 0 {name=l545 lab=hold}
C {lab_pin.sym} 740 4990 0 1 {name=l546 lab=vdd}
C {lab_pin.sym} 740 5050 0 1 {name=l547 lab=centre}
C {lab_pin.sym} 740 5020 0 1 {name=l548 lab=vss}
T {upper half, gate at vdd acts as a diode, 80 fins for 64 ns at ss} 680 5065 0 0 0.15 0.15 {}
C {nfet.sym} 1080 5020 0 0 {name=MN52 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 1060 5020 0 0 {name=l549 lab=centre_gate}
C {lab_pin.sym} 1100 4990 0 1 {name=l550 lab=centre}
C {lab_pin.sym} 1100 5050 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 1100 5020 0 1 {name=l552 lab=vss}
T {lower half, mirror image of MN51} 1040 5065 0 0 0.15 0.15 {}
C {nfet.sym} 1440 5020 0 0 {name=MN53 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 5020 0 0 {name=l553 lab=hold}
C {lab_pin.sym} 1460 4990 0 1 {name=l554 lab=centre}
C {lab_pin.sym} 1460 5050 0 1 {name=l555 lab=centre_gate}
C {lab_pin.sym} 1460 5020 0 1 {name=l556 lab=vss}
T {closes the lower half's diode while holding} 1400 5065 0 0 0.15 0.15 {}
C {nfet.sym} 1800 5020 0 0 {name=MN54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 5020 0 0 {name=l557 lab=holdb}
C {lab_pin.sym} 1820 4990 0 1 {name=l558 lab=centre_gate}
C {lab_pin.sym} 1820 5050 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 1820 5020 0 1 {name=l560 lab=vss}
T {turns the lower half off after hold} 1760 5065 0 0 0.15 0.15 {}
C {nfet.sym} 0 5260 0 0 {name=MN55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 5260 0 0 {name=l561 lab=holdb}
C {lab_pin.sym} 20 5230 0 1 {name=l562 lab=vbp}
C {lab_pin.sym} 20 5290 0 1 {name=l563 lab=centre}
C {lab_pin.sym} 20 5260 0 1 {name=l564 lab=vss}
T {parks the idle centre at vbp, which biasgen holds at vctl, so the switch leaks nothing and the centre generator's leakage stays out of rep_int} -40 5305 0 0 0.15 0.15 {}
C {nfet.sym} 360 5260 0 0 {name=MN56 model=nmos_slvt l=20n nfin=80}
C {lab_pin.sym} 340 5260 0 0 {name=l565 lab=hold}
C {lab_pin.sym} 380 5230 0 1 {name=l566 lab=vctl}
C {lab_pin.sym} 380 5290 0 1 {name=l567 lab=centre}
C {lab_pin.sym} 380 5260 0 1 {name=l568 lab=vss}
T {hold switch, sized with MN51} 320 5305 0 0 0.15 0.15 {}
C {pfet.sym} 720 5260 0 0 {name=MP56 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 700 5260 0 0 {name=l569 lab=holdb}
C {lab_pin.sym} 740 5230 0 1 {name=l570 lab=vctl}
C {lab_pin.sym} 740 5290 0 1 {name=l571 lab=centre}
C {lab_pin.sym} 740 5260 0 1 {name=l572 lab=vdd}
T {hold switch, matched to MN56} 680 5305 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 5510 0 0 0.25 0.25 {}
C {cap.sym} 0 5600 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 5570 0 1 {name=l573 lab=vbp}
C {lab_pin.sym} 0 5630 0 1 {name=l574 lab=vss}
C {cap.sym} 360 5600 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 5570 0 1 {name=l575 lab=vctl}
C {lab_pin.sym} 360 5630 0 1 {name=l576 lab=vss}
C {cap.sym} 720 5600 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 5570 0 1 {name=l577 lab=centre}
C {lab_pin.sym} 720 5630 0 1 {name=l578 lab=vss}
C {cap.sym} 1080 5600 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 5570 0 1 {name=l579 lab=centre_gate}
C {lab_pin.sym} 1080 5630 0 1 {name=l580 lab=vss}
C {cap.sym} 1440 5600 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 5570 0 1 {name=l581 lab=holdb}
C {lab_pin.sym} 1440 5630 0 1 {name=l582 lab=vss}
C {cap.sym} 1800 5600 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 5570 0 1 {name=l583 lab=leg0}
C {lab_pin.sym} 1800 5630 0 1 {name=l584 lab=vss}
C {cap.sym} 0 5840 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 5810 0 1 {name=l585 lab=leg1}
C {lab_pin.sym} 0 5870 0 1 {name=l586 lab=vss}
C {cap.sym} 360 5840 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 5810 0 1 {name=l587 lab=leg2}
C {lab_pin.sym} 360 5870 0 1 {name=l588 lab=vss}
C {cap.sym} 720 5840 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 5810 0 1 {name=l589 lab=leg4}
C {lab_pin.sym} 720 5870 0 1 {name=l590 lab=vss}
C {cap.sym} 1080 5840 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 5810 0 1 {name=l591 lab=mirror_int}
C {lab_pin.sym} 1080 5870 0 1 {name=l592 lab=vss}
C {cap.sym} 1440 5840 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 5810 0 1 {name=l593 lab=mirror_prop}
C {lab_pin.sym} 1440 5870 0 1 {name=l594 lab=vss}
C {cap.sym} 1800 5840 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 5810 0 1 {name=l595 lab=nref_int}
C {lab_pin.sym} 1800 5870 0 1 {name=l596 lab=vss}
C {cap.sym} 0 6080 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 6050 0 1 {name=l597 lab=nref_prop}
C {lab_pin.sym} 0 6110 0 1 {name=l598 lab=vss}
C {cap.sym} 360 6080 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 6050 0 1 {name=l599 lab=pref}
C {lab_pin.sym} 360 6110 0 1 {name=l600 lab=vss}
C {cap.sym} 720 6080 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 6050 0 1 {name=l601 lab=rep_int}
C {lab_pin.sym} 720 6110 0 1 {name=l602 lab=vss}
C {cap.sym} 1080 6080 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 6050 0 1 {name=l603 lab=rep_prop}
C {lab_pin.sym} 1080 6110 0 1 {name=l604 lab=vss}
C {cap.sym} 1440 6080 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 6050 0 1 {name=l605 lab=sink_int}
C {lab_pin.sym} 1440 6110 0 1 {name=l606 lab=vss}
C {cap.sym} 1800 6080 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 6050 0 1 {name=l607 lab=sink_prop}
C {lab_pin.sym} 1800 6110 0 1 {name=l608 lab=vss}
C {cap.sym} 0 6320 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 6290 0 1 {name=l609 lab=source_int}
C {lab_pin.sym} 0 6350 0 1 {name=l610 lab=vss}
C {cap.sym} 360 6320 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 6290 0 1 {name=l611 lab=source_prop}
C {lab_pin.sym} 360 6350 0 1 {name=l612 lab=vss}
C {cap.sym} 720 6320 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 6290 0 1 {name=l613 lab=tail_int}
C {lab_pin.sym} 720 6350 0 1 {name=l614 lab=vss}
C {cap.sym} 1080 6320 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 6290 0 1 {name=l615 lab=tail_prop}
C {lab_pin.sym} 1080 6350 0 1 {name=l616 lab=vss}
C {cap.sym} 1440 6320 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 6290 0 1 {name=l617 lab=trim_int}
C {lab_pin.sym} 1440 6350 0 1 {name=l618 lab=vss}
C {cap.sym} 1800 6320 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 6290 0 1 {name=l619 lab=trim_prop}
C {lab_pin.sym} 1800 6350 0 1 {name=l620 lab=vss}
C {cap.sym} 0 6560 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 0 6530 0 1 {name=l621 lab=preset_int}
C {lab_pin.sym} 0 6590 0 1 {name=l622 lab=vss}
C {cap.sym} 360 6560 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 360 6530 0 1 {name=l623 lab=preset_prop}
C {lab_pin.sym} 360 6590 0 1 {name=l624 lab=vss}
C {cap.sym} 720 6560 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 720 6530 0 1 {name=l625 lab=preset_feed_int}
C {lab_pin.sym} 720 6590 0 1 {name=l626 lab=vss}
C {cap.sym} 1080 6560 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 1080 6530 0 1 {name=l627 lab=preset_feed_prop}
C {lab_pin.sym} 1080 6590 0 1 {name=l628 lab=vss}
C {cap.sym} 1440 6560 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 1440 6530 0 1 {name=l629 lab=preset_sink_int}
C {lab_pin.sym} 1440 6590 0 1 {name=l630 lab=vss}
C {cap.sym} 1800 6560 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1800 6530 0 1 {name=l631 lab=preset_sink_prop}
C {lab_pin.sym} 1800 6590 0 1 {name=l632 lab=vss}
C {nfet.sym} 2200 100 0 0 {name=MN1C model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2180 100 0 0 {name=l700 lab=vbn}
C {lab_pin.sym} 2220 70 0 1 {name=l701 lab=mn1_mid2}
C {lab_pin.sym} 2220 130 0 1 {name=l702 lab=mn1_mid3}
C {lab_pin.sym} 2220 100 0 1 {name=l703 lab=vss}
C {nfet.sym} 2200 160 0 0 {name=MN1D model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2180 160 0 0 {name=l704 lab=vbn}
C {lab_pin.sym} 2220 190 0 1 {name=l706 lab=vss}
C {lab_pin.sym} 2220 160 0 1 {name=l707 lab=vss}
T {MN1 stack continued, 4 x 20 nm} 2160 205 0 0 0.15 0.15 {}
C {nfet.sym} 2560 100 0 0 {name=MN2C model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2540 100 0 0 {name=l708 lab=vbn}
C {lab_pin.sym} 2580 70 0 1 {name=l709 lab=mn2_mid2}
C {lab_pin.sym} 2580 130 0 1 {name=l710 lab=mn2_mid3}
C {lab_pin.sym} 2580 100 0 1 {name=l711 lab=vss}
C {nfet.sym} 2560 160 0 0 {name=MN2D model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2540 160 0 0 {name=l712 lab=vbn}
C {lab_pin.sym} 2580 190 0 1 {name=l714 lab=vss}
C {lab_pin.sym} 2580 160 0 1 {name=l715 lab=vss}
T {MN2 stack continued, 4 x 20 nm} 2520 205 0 0 0.15 0.15 {}
C {nfet.sym} 2920 100 0 0 {name=MN3C model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2900 100 0 0 {name=l716 lab=vbn}
C {lab_pin.sym} 2940 70 0 1 {name=l717 lab=mn3_mid2}
C {lab_pin.sym} 2940 130 0 1 {name=l718 lab=mn3_mid3}
C {lab_pin.sym} 2940 100 0 1 {name=l719 lab=vss}
C {nfet.sym} 2920 160 0 0 {name=MN3D model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2900 160 0 0 {name=l720 lab=vbn}
C {lab_pin.sym} 2940 190 0 1 {name=l722 lab=vss}
C {lab_pin.sym} 2940 160 0 1 {name=l723 lab=vss}
T {MN3 stack continued, 4 x 20 nm} 2880 205 0 0 0.15 0.15 {}
C {nfet.sym} 3280 100 0 0 {name=MN4C model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3260 100 0 0 {name=l724 lab=vbn}
C {lab_pin.sym} 3300 70 0 1 {name=l725 lab=mn4_mid2}
C {lab_pin.sym} 3300 130 0 1 {name=l726 lab=mn4_mid3}
C {lab_pin.sym} 3300 100 0 1 {name=l727 lab=vss}
C {nfet.sym} 3280 160 0 0 {name=MN4D model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3260 160 0 0 {name=l728 lab=vbn}
C {lab_pin.sym} 3300 190 0 1 {name=l730 lab=vss}
C {lab_pin.sym} 3300 160 0 1 {name=l731 lab=vss}
T {MN4 stack continued, 4 x 20 nm} 3240 205 0 0 0.15 0.15 {}
C {pfet.sym} 2200 680 0 0 {name=MP25A model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2180 680 0 0 {name=l732 lab=pref}
C {lab_pin.sym} 2220 650 0 1 {name=l733 lab=feed_int}
C {lab_pin.sym} 2220 710 0 1 {name=l734 lab=mp25_mid}
C {lab_pin.sym} 2220 680 0 1 {name=l735 lab=vdd}
C {pfet.sym} 2200 740 0 0 {name=MP25B model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2180 740 0 0 {name=l736 lab=pref}
C {lab_pin.sym} 2220 770 0 1 {name=l737 lab=vdd}
C {lab_pin.sym} 2220 740 0 1 {name=l738 lab=vdd}
T {extra feed, I_i 1.25 x in bands 0 to 3 where k_p and K_VCO are low} 2160 785 0 0 0.15 0.15 {}
C {pfet.sym} 2560 680 0 0 {name=MP26 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2540 680 0 0 {name=l739 lab=band2}
C {lab_pin.sym} 2580 710 0 1 {name=l740 lab=feed_int}
C {lab_pin.sym} 2580 650 0 1 {name=l741 lab=nref_int}
C {lab_pin.sym} 2580 680 0 1 {name=l742 lab=vdd}
T {band switch on the drain side, so its drop leaves the mirror's gate drive alone} 2520 725 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2080 0 0 {name=MP45A model=pmos_lvt l=20n nfin=68}
C {lab_pin.sym} 2180 2080 0 0 {name=l743 lab=pref}
C {lab_pin.sym} 2220 2050 0 1 {name=l744 lab=feed_prop}
C {lab_pin.sym} 2220 2110 0 1 {name=l745 lab=mp45_mid}
C {lab_pin.sym} 2220 2080 0 1 {name=l746 lab=vdd}
C {pfet.sym} 2200 2140 0 0 {name=MP45B model=pmos_lvt l=20n nfin=68}
C {lab_pin.sym} 2180 2140 0 0 {name=l747 lab=pref}
C {lab_pin.sym} 2220 2170 0 1 {name=l748 lab=vdd}
C {lab_pin.sym} 2220 2140 0 1 {name=l749 lab=vdd}
T {extra feed, I_p 1.25 x in bands 0 to 3, so omega_c holds over N} 2160 2185 0 0 0.15 0.15 {}
C {pfet.sym} 2560 2080 0 0 {name=MP46 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2540 2080 0 0 {name=l750 lab=band2}
C {lab_pin.sym} 2580 2110 0 1 {name=l751 lab=feed_prop}
C {lab_pin.sym} 2580 2050 0 1 {name=l752 lab=nref_prop}
C {lab_pin.sym} 2580 2080 0 1 {name=l753 lab=vdd}
T {band switch on the drain side, as MP26} 2520 2125 0 0 0.15 0.15 {}
C {cap.sym} 0 6800 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 0 6770 0 1 {name=l754 lab=feed_int}
C {lab_pin.sym} 0 6830 0 1 {name=l755 lab=vss}
C {cap.sym} 360 6800 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 360 6770 0 1 {name=l756 lab=feed_prop}
C {lab_pin.sym} 360 6830 0 1 {name=l757 lab=vss}
C {pfet.sym} 2200 1500 0 0 {name=MP27A model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 2180 1500 0 0 {name=l760 lab=pref}
C {lab_pin.sym} 2220 1470 0 1 {name=l761 lab=nref_preset_int}
C {lab_pin.sym} 2220 1530 0 1 {name=l762 lab=mp27_mid}
C {lab_pin.sym} 2220 1500 0 1 {name=l763 lab=vdd}
C {pfet.sym} 2200 1560 0 0 {name=MP27B model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 2180 1560 0 0 {name=l764 lab=pref}
C {lab_pin.sym} 2220 1590 0 1 {name=l766 lab=vdd}
C {lab_pin.sym} 2220 1560 0 1 {name=l767 lab=vdd}
T {preset feed, a copy of MP11} 2160 1605 0 0 0.15 0.15 {}
C {pfet.sym} 2560 1500 0 0 {name=MP28A model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2540 1500 0 0 {name=l768 lab=pref}
C {lab_pin.sym} 2580 1470 0 1 {name=l769 lab=feed_preset_int}
C {lab_pin.sym} 2580 1530 0 1 {name=l770 lab=mp28_mid}
C {lab_pin.sym} 2580 1500 0 1 {name=l771 lab=vdd}
C {pfet.sym} 2560 1560 0 0 {name=MP28B model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2540 1560 0 0 {name=l772 lab=pref}
C {lab_pin.sym} 2580 1590 0 1 {name=l774 lab=vdd}
C {lab_pin.sym} 2580 1560 0 1 {name=l775 lab=vdd}
T {preset extra feed, a copy of MP25} 2520 1605 0 0 0.15 0.15 {}
C {pfet.sym} 2920 1500 0 0 {name=MP29 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2900 1500 0 0 {name=l776 lab=band2}
C {lab_pin.sym} 2940 1470 0 1 {name=l777 lab=nref_preset_int}
C {lab_pin.sym} 2940 1530 0 1 {name=l778 lab=feed_preset_int}
C {lab_pin.sym} 2940 1500 0 1 {name=l779 lab=vdd}
T {band switch, as MP26} 2880 1545 0 0 0.15 0.15 {}
C {nfet.sym} 3280 1500 0 0 {name=MN27A model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 3260 1500 0 0 {name=l780 lab=nref_preset_int}
C {lab_pin.sym} 3300 1470 0 1 {name=l781 lab=nref_preset_int}
C {lab_pin.sym} 3300 1530 0 1 {name=l782 lab=mn27_mid}
C {lab_pin.sym} 3300 1500 0 1 {name=l783 lab=vss}
C {nfet.sym} 3280 1560 0 0 {name=MN27B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 3260 1560 0 0 {name=l784 lab=nref_preset_int}
C {lab_pin.sym} 3300 1590 0 1 {name=l786 lab=vss}
C {lab_pin.sym} 3300 1560 0 1 {name=l787 lab=vss}
T {preset diode at a sixteenth of MN11's fins, so the hold release kicks this node and not nref_int} 3240 1605 0 0 0.15 0.15 {}
C {cap.sym} 720 6800 0 0 {name=CW33 value=\{cwire\}}
C {lab_pin.sym} 720 6770 0 1 {name=l788 lab=nref_preset_int}
C {lab_pin.sym} 720 6830 0 1 {name=l789 lab=vss}
C {cap.sym} 1080 6800 0 0 {name=CW34 value=\{cwire\}}
C {lab_pin.sym} 1080 6770 0 1 {name=l790 lab=feed_preset_int}
C {lab_pin.sym} 1080 6830 0 1 {name=l791 lab=vss}
C {nfet.sym} 2920 680 0 0 {name=MN9 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2900 680 0 0 {name=l800 lab=vbn}
C {lab_pin.sym} 2940 650 0 1 {name=l801 lab=sink_int}
C {lab_pin.sym} 2940 710 0 1 {name=l802 lab=sink_int_low}
C {lab_pin.sym} 2940 680 0 1 {name=l803 lab=vss}
T {cascode on vbn, so MN12's 304-fin drain stays off the switched node} 2880 725 0 0 0.15 0.15 {}
C {nfet.sym} 2920 2080 0 0 {name=MN30 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2900 2080 0 0 {name=l804 lab=vbn}
C {lab_pin.sym} 2940 2050 0 1 {name=l805 lab=sink_prop}
C {lab_pin.sym} 2940 2110 0 1 {name=l806 lab=sink_prop_low}
C {lab_pin.sym} 2940 2080 0 1 {name=l807 lab=vss}
T {cascode on vbn, so the legs' 480 fins of drain stay off the switched node; 32 slvt fins keep its own drain small, since sink_prop swings with rep_prop - vbp at every up edge, and leave the legs 0.13 V} 2880 2125 0 0 0.15 0.15 {}
C {cap.sym} 1440 6800 0 0 {name=CW35 value=\{cwire\}}
C {lab_pin.sym} 1440 6770 0 1 {name=l808 lab=sink_int_low}
C {lab_pin.sym} 1440 6830 0 1 {name=l809 lab=vss}
C {cap.sym} 1800 6800 0 0 {name=CW36 value=\{cwire\}}
C {lab_pin.sym} 1800 6770 0 1 {name=l810 lab=sink_prop_low}
C {lab_pin.sym} 1800 6830 0 1 {name=l811 lab=vss}
