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
C {nfet.sym} 0 100 0 0 {name=MN1A model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=leg0}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=mn1_mid}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 0 160 0 0 {name=MN1B model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=vss}
T {base leg, ring tail device at the ring's base-to-unit ratio} -40 205 0 0 0.15 0.15 {}
C {nfet.sym} 360 100 0 0 {name=MN2A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 100 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 380 70 0 1 {name=l9 lab=leg1}
C {lab_pin.sym} 380 130 0 1 {name=l10 lab=mn2_mid}
C {lab_pin.sym} 380 100 0 1 {name=l11 lab=vss}
C {nfet.sym} 360 160 0 0 {name=MN2B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 160 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 380 190 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 380 160 0 1 {name=l14 lab=vss}
T {1x band leg} 320 205 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=MN3A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 100 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 740 70 0 1 {name=l16 lab=leg2}
C {lab_pin.sym} 740 130 0 1 {name=l17 lab=mn3_mid}
C {lab_pin.sym} 740 100 0 1 {name=l18 lab=vss}
C {nfet.sym} 720 160 0 0 {name=MN3B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 160 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 740 190 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=l21 lab=vss}
T {2x band leg} 680 205 0 0 0.15 0.15 {}
C {nfet.sym} 1080 100 0 0 {name=MN4A model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1100 70 0 1 {name=l23 lab=leg4}
C {lab_pin.sym} 1100 130 0 1 {name=l24 lab=mn4_mid}
C {lab_pin.sym} 1100 100 0 1 {name=l25 lab=vss}
C {nfet.sym} 1080 160 0 0 {name=MN4B model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 160 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1100 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1100 160 0 1 {name=l28 lab=vss}
T {4x band leg} 1040 205 0 0 0.15 0.15 {}
C {nfet.sym} 1440 100 0 0 {name=MN5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 100 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1460 70 0 1 {name=l30 lab=pref}
C {lab_pin.sym} 1460 130 0 1 {name=l31 lab=leg0}
C {lab_pin.sym} 1460 100 0 1 {name=l32 lab=vss}
T {always on, same drop as a band switch} 1400 145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 100 0 0 {name=MN6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 100 0 0 {name=l33 lab=band0}
C {lab_pin.sym} 1820 70 0 1 {name=l34 lab=pref}
C {lab_pin.sym} 1820 130 0 1 {name=l35 lab=leg1}
C {lab_pin.sym} 1820 100 0 1 {name=l36 lab=vss}
T {band0 switch, twice the leg} 1760 145 0 0 0.15 0.15 {}
C {nfet.sym} 0 340 0 0 {name=MN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 340 0 0 {name=l37 lab=band1}
C {lab_pin.sym} 20 310 0 1 {name=l38 lab=pref}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=leg2}
C {lab_pin.sym} 20 340 0 1 {name=l40 lab=vss}
T {band1 switch, twice the leg} -40 385 0 0 0.15 0.15 {}
C {nfet.sym} 360 340 0 0 {name=MN8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 340 0 0 {name=l41 lab=band2}
C {lab_pin.sym} 380 310 0 1 {name=l42 lab=pref}
C {lab_pin.sym} 380 370 0 1 {name=l43 lab=leg4}
C {lab_pin.sym} 380 340 0 1 {name=l44 lab=vss}
T {band2 switch, twice the leg} 320 385 0 0 0.15 0.15 {}
C {pfet.sym} 720 340 0 0 {name=MP1A model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 340 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 740 310 0 1 {name=l46 lab=pref}
C {lab_pin.sym} 740 370 0 1 {name=l47 lab=mp1_mid}
C {lab_pin.sym} 740 340 0 1 {name=l48 lab=vdd}
C {pfet.sym} 720 400 0 0 {name=MP1B model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 400 0 0 {name=l49 lab=pref}
C {lab_pin.sym} 740 430 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l51 lab=vdd}
T {reference diode, 0.4 V drive at band code 4} 680 445 0 0 0.15 0.15 {}
T {---- integrating pump ----} -40 590 0 0 0.25 0.25 {}
C {pfet.sym} 0 680 0 0 {name=MP11A model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 680 0 0 {name=l52 lab=pref}
C {lab_pin.sym} 20 650 0 1 {name=l53 lab=nref_int}
C {lab_pin.sym} 20 710 0 1 {name=l54 lab=mp11_mid}
C {lab_pin.sym} 20 680 0 1 {name=l55 lab=vdd}
C {pfet.sym} 0 740 0 0 {name=MP11B model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 740 0 0 {name=l56 lab=pref}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l58 lab=vdd}
T {feeds the sink diode, sets I_i with the sink ratio} -40 785 0 0 0.15 0.15 {}
C {nfet.sym} 360 680 0 0 {name=MN11A model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 680 0 0 {name=l59 lab=nref_int}
C {lab_pin.sym} 380 650 0 1 {name=l60 lab=nref_int}
C {lab_pin.sym} 380 710 0 1 {name=l61 lab=mn11_mid}
C {lab_pin.sym} 380 680 0 1 {name=l62 lab=vss}
C {nfet.sym} 360 740 0 0 {name=MN11B model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 740 0 0 {name=l63 lab=nref_int}
C {lab_pin.sym} 380 770 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 380 740 0 1 {name=l65 lab=vss}
T {sink mirror diode} 320 785 0 0 0.15 0.15 {}
C {nfet.sym} 720 680 0 0 {name=MN12A model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 700 680 0 0 {name=l66 lab=nref_int}
C {lab_pin.sym} 740 650 0 1 {name=l67 lab=sink_int}
C {lab_pin.sym} 740 710 0 1 {name=l68 lab=mn12_mid}
C {lab_pin.sym} 740 680 0 1 {name=l69 lab=vss}
C {nfet.sym} 720 740 0 0 {name=MN12B model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 700 740 0 0 {name=l70 lab=nref_int}
C {lab_pin.sym} 740 770 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 740 0 1 {name=l72 lab=vss}
T {sink, I_i = feed x 11/12} 680 785 0 0 0.15 0.15 {}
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
C {pfet.sym} 1800 680 0 0 {name=MP12A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 680 0 0 {name=l81 lab=pref}
C {lab_pin.sym} 1820 650 0 1 {name=l82 lab=source_int}
C {lab_pin.sym} 1820 710 0 1 {name=l83 lab=mp12_mid}
C {lab_pin.sym} 1820 680 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1800 740 0 0 {name=MP12B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 740 0 0 {name=l85 lab=pref}
C {lab_pin.sym} 1820 770 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 740 0 1 {name=l87 lab=vdd}
T {fixed source share, kept below the sink at every corner} 1760 785 0 0 0.15 0.15 {}
C {pfet.sym} 0 920 0 0 {name=MP13A model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 920 0 0 {name=l88 lab=trim_int}
C {lab_pin.sym} 20 890 0 1 {name=l89 lab=source_int}
C {lab_pin.sym} 20 950 0 1 {name=l90 lab=mp13_mid}
C {lab_pin.sym} 20 920 0 1 {name=l91 lab=vdd}
C {pfet.sym} 0 980 0 0 {name=MP13B model=pmos_lvt l=20n nfin=4}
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
C {nfet.sym} 1080 920 0 0 {name=MN15A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 920 0 0 {name=l103 lab=rep_int}
C {lab_pin.sym} 1100 890 0 1 {name=l104 lab=mirror_int}
C {lab_pin.sym} 1100 950 0 1 {name=l105 lab=mn15_mid}
C {lab_pin.sym} 1100 920 0 1 {name=l106 lab=vss}
C {nfet.sym} 1080 980 0 0 {name=MN15B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 980 0 0 {name=l107 lab=rep_int}
C {lab_pin.sym} 1100 1010 0 1 {name=l108 lab=tail_int}
C {lab_pin.sym} 1100 980 0 1 {name=l109 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input} 1040 1025 0 0 0.15 0.15 {}
C {nfet.sym} 1440 920 0 0 {name=MN16A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 920 0 0 {name=l110 lab=vctl}
C {lab_pin.sym} 1460 890 0 1 {name=l111 lab=trim_int}
C {lab_pin.sym} 1460 950 0 1 {name=l112 lab=mn16_mid}
C {lab_pin.sym} 1460 920 0 1 {name=l113 lab=vss}
C {nfet.sym} 1440 980 0 0 {name=MN16B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 980 0 0 {name=l114 lab=vctl}
C {lab_pin.sym} 1460 1010 0 1 {name=l115 lab=tail_int}
C {lab_pin.sym} 1460 980 0 1 {name=l116 lab=vss}
T {amplifier input, matched} 1400 1025 0 0 0.15 0.15 {}
C {pfet.sym} 1800 920 0 0 {name=MP16A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 920 0 0 {name=l117 lab=mirror_int}
C {lab_pin.sym} 1820 890 0 1 {name=l118 lab=mirror_int}
C {lab_pin.sym} 1820 950 0 1 {name=l119 lab=mp16_mid}
C {lab_pin.sym} 1820 920 0 1 {name=l120 lab=vdd}
C {pfet.sym} 1800 980 0 0 {name=MP16B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 980 0 0 {name=l121 lab=mirror_int}
C {lab_pin.sym} 1820 1010 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1820 980 0 1 {name=l123 lab=vdd}
T {load diode, long for gain} 1760 1025 0 0 0.15 0.15 {}
C {pfet.sym} 0 1160 0 0 {name=MP17A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1160 0 0 {name=l124 lab=mirror_int}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=trim_int}
C {lab_pin.sym} 20 1190 0 1 {name=l126 lab=mp17_mid}
C {lab_pin.sym} 20 1160 0 1 {name=l127 lab=vdd}
C {pfet.sym} 0 1220 0 0 {name=MP17B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1220 0 0 {name=l128 lab=mirror_int}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1220 0 1 {name=l130 lab=vdd}
T {load mirror} -40 1265 0 0 0.15 0.15 {}
C {nfet.sym} 360 1160 0 0 {name=MN17A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1160 0 0 {name=l131 lab=nref_int}
C {lab_pin.sym} 380 1130 0 1 {name=l132 lab=tail_int}
C {lab_pin.sym} 380 1190 0 1 {name=l133 lab=mn17_mid}
C {lab_pin.sym} 380 1160 0 1 {name=l134 lab=vss}
C {nfet.sym} 360 1220 0 0 {name=MN17B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1220 0 0 {name=l135 lab=nref_int}
C {lab_pin.sym} 380 1250 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 380 1220 0 1 {name=l137 lab=vss}
T {tail near 0.4 uA, slow on purpose} 320 1265 0 0 0.15 0.15 {}
C {cap.sym} 720 1160 0 0 {name=C11 value=\{3p*cap_scale\}}
C {lab_pin.sym} 720 1130 0 1 {name=l138 lab=trim_int}
C {lab_pin.sym} 720 1190 0 1 {name=l139 lab=vss}
T {dominant pole, slews slowly through one-sided pulses} 680 1205 0 0 0.15 0.15 {}
C {cap.sym} 1080 1160 0 0 {name=C12 value=\{0.1p*cap_scale\}}
C {lab_pin.sym} 1080 1130 0 1 {name=l140 lab=rep_int}
C {lab_pin.sym} 1080 1190 0 1 {name=l141 lab=vss}
T {replica node, keeps its pole above crossover} 1040 1205 0 0 0.15 0.15 {}
T {---- proportional pump ----} -40 1410 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=MP31A model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=pref}
C {lab_pin.sym} 20 1470 0 1 {name=l143 lab=nref_prop}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=mp31_mid}
C {lab_pin.sym} 20 1500 0 1 {name=l145 lab=vdd}
C {pfet.sym} 0 1560 0 0 {name=MP31B model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=pref}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
T {feeds the sink diode, one leg carries a fifth of it} -40 1605 0 0 0.15 0.15 {}
C {nfet.sym} 360 1500 0 0 {name=MN31A model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 340 1500 0 0 {name=l149 lab=nref_prop}
C {lab_pin.sym} 380 1470 0 1 {name=l150 lab=nref_prop}
C {lab_pin.sym} 380 1530 0 1 {name=l151 lab=mn31_mid}
C {lab_pin.sym} 380 1500 0 1 {name=l152 lab=vss}
C {nfet.sym} 360 1560 0 0 {name=MN31B model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 340 1560 0 0 {name=l153 lab=nref_prop}
C {lab_pin.sym} 380 1590 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 380 1560 0 1 {name=l155 lab=vss}
T {sink mirror diode} 320 1605 0 0 0.15 0.15 {}
C {nfet.sym} 720 1500 0 0 {name=MN33 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 700 1500 0 0 {name=l156 lab=up}
C {lab_pin.sym} 740 1470 0 1 {name=l157 lab=vbp}
C {lab_pin.sym} 740 1530 0 1 {name=l158 lab=sink_prop}
C {lab_pin.sym} 740 1500 0 1 {name=l159 lab=vss}
T {up sinks, sized for eight legs} 680 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1500 0 0 {name=MN34 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 1500 0 0 {name=l160 lab=upb}
C {lab_pin.sym} 1100 1470 0 1 {name=l161 lab=rep_prop}
C {lab_pin.sym} 1100 1530 0 1 {name=l162 lab=sink_prop}
C {lab_pin.sym} 1100 1500 0 1 {name=l163 lab=vss}
T {steers idle sink current into the replica node} 1040 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1500 0 0 {name=MP34 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1420 1500 0 0 {name=l164 lab=dnb}
C {lab_pin.sym} 1460 1470 0 1 {name=l165 lab=vbp}
C {lab_pin.sym} 1460 1530 0 1 {name=l166 lab=source_prop}
C {lab_pin.sym} 1460 1500 0 1 {name=l167 lab=vdd}
T {dn sources, sized for eight legs} 1400 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1500 0 0 {name=MP35 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1780 1500 0 0 {name=l168 lab=dn}
C {lab_pin.sym} 1820 1470 0 1 {name=l169 lab=rep_prop}
C {lab_pin.sym} 1820 1530 0 1 {name=l170 lab=source_prop}
C {lab_pin.sym} 1820 1500 0 1 {name=l171 lab=vdd}
T {steers idle source current into the replica node} 1760 1545 0 0 0.15 0.15 {}
C {nfet.sym} 0 1740 0 0 {name=MN35A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -20 1740 0 0 {name=l172 lab=rep_prop}
C {lab_pin.sym} 20 1710 0 1 {name=l173 lab=mirror_prop}
C {lab_pin.sym} 20 1770 0 1 {name=l174 lab=mn35_mid}
C {lab_pin.sym} 20 1740 0 1 {name=l175 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=MN35B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -20 1800 0 0 {name=l176 lab=rep_prop}
C {lab_pin.sym} 20 1830 0 1 {name=l177 lab=tail_prop}
C {lab_pin.sym} 20 1800 0 1 {name=l178 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input} -40 1845 0 0 0.15 0.15 {}
C {nfet.sym} 360 1740 0 0 {name=MN36A model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 340 1740 0 0 {name=l179 lab=vbp}
C {lab_pin.sym} 380 1710 0 1 {name=l180 lab=trim_prop}
C {lab_pin.sym} 380 1770 0 1 {name=l181 lab=mn36_mid}
C {lab_pin.sym} 380 1740 0 1 {name=l182 lab=vss}
C {nfet.sym} 360 1800 0 0 {name=MN36B model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 340 1800 0 0 {name=l183 lab=vbp}
C {lab_pin.sym} 380 1830 0 1 {name=l184 lab=tail_prop}
C {lab_pin.sym} 380 1800 0 1 {name=l185 lab=vss}
T {amplifier input, matched} 320 1845 0 0 0.15 0.15 {}
C {pfet.sym} 720 1740 0 0 {name=MP36A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1740 0 0 {name=l186 lab=mirror_prop}
C {lab_pin.sym} 740 1710 0 1 {name=l187 lab=mirror_prop}
C {lab_pin.sym} 740 1770 0 1 {name=l188 lab=mp36_mid}
C {lab_pin.sym} 740 1740 0 1 {name=l189 lab=vdd}
C {pfet.sym} 720 1800 0 0 {name=MP36B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1800 0 0 {name=l190 lab=mirror_prop}
C {lab_pin.sym} 740 1830 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l192 lab=vdd}
T {load diode, long for gain} 680 1845 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1740 0 0 {name=MP37A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1740 0 0 {name=l193 lab=mirror_prop}
C {lab_pin.sym} 1100 1710 0 1 {name=l194 lab=trim_prop}
C {lab_pin.sym} 1100 1770 0 1 {name=l195 lab=mp37_mid}
C {lab_pin.sym} 1100 1740 0 1 {name=l196 lab=vdd}
C {pfet.sym} 1080 1800 0 0 {name=MP37B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1800 0 0 {name=l197 lab=mirror_prop}
C {lab_pin.sym} 1100 1830 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l199 lab=vdd}
T {load mirror} 1040 1845 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1740 0 0 {name=MN37A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1740 0 0 {name=l200 lab=nref_int}
C {lab_pin.sym} 1460 1710 0 1 {name=l201 lab=tail_prop}
C {lab_pin.sym} 1460 1770 0 1 {name=l202 lab=mn37_mid}
C {lab_pin.sym} 1460 1740 0 1 {name=l203 lab=vss}
C {nfet.sym} 1440 1800 0 0 {name=MN37B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1800 0 0 {name=l204 lab=nref_int}
C {lab_pin.sym} 1460 1830 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1460 1800 0 1 {name=l206 lab=vss}
T {tail near 0.4 uA, slow on purpose} 1400 1845 0 0 0.15 0.15 {}
C {cap.sym} 1800 1740 0 0 {name=C31 value=\{2p*cap_scale\}}
C {lab_pin.sym} 1800 1710 0 1 {name=l207 lab=trim_prop}
C {lab_pin.sym} 1800 1770 0 1 {name=l208 lab=vss}
T {dominant pole, slews slowly through one-sided pulses} 1760 1785 0 0 0.15 0.15 {}
C {cap.sym} 0 1980 0 0 {name=C32 value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 0 1950 0 1 {name=l209 lab=rep_prop}
C {lab_pin.sym} 0 2010 0 1 {name=l210 lab=vss}
T {replica node, keeps its pole above crossover} -40 2025 0 0 0.15 0.15 {}
T {---- proportional pump legs, I_p scales with their count ----} -40 2230 0 0 0.25 0.25 {}
C {nfet.sym} 0 2320 0 0 {name=MN32_1A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2320 0 0 {name=l211 lab=nref_prop}
C {lab_pin.sym} 20 2290 0 1 {name=l212 lab=sink_prop}
C {lab_pin.sym} 20 2350 0 1 {name=l213 lab=mn32_1_mid}
C {lab_pin.sym} 20 2320 0 1 {name=l214 lab=vss}
C {nfet.sym} 0 2380 0 0 {name=MN32_1B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2380 0 0 {name=l215 lab=nref_prop}
C {lab_pin.sym} 20 2410 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 20 2380 0 1 {name=l217 lab=vss}
T {leg 1 sink} -40 2425 0 0 0.15 0.15 {}
C {pfet.sym} 360 2320 0 0 {name=MP32_1A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2320 0 0 {name=l218 lab=pref}
C {lab_pin.sym} 380 2290 0 1 {name=l219 lab=source_prop}
C {lab_pin.sym} 380 2350 0 1 {name=l220 lab=mp32_1_mid}
C {lab_pin.sym} 380 2320 0 1 {name=l221 lab=vdd}
C {pfet.sym} 360 2380 0 0 {name=MP32_1B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2380 0 0 {name=l222 lab=pref}
C {lab_pin.sym} 380 2410 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 380 2380 0 1 {name=l224 lab=vdd}
T {leg 1 fixed source, half the sink} 320 2425 0 0 0.15 0.15 {}
C {pfet.sym} 720 2320 0 0 {name=MP33_1A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2320 0 0 {name=l225 lab=trim_prop}
C {lab_pin.sym} 740 2290 0 1 {name=l226 lab=source_prop}
C {lab_pin.sym} 740 2350 0 1 {name=l227 lab=mp33_1_mid}
C {lab_pin.sym} 740 2320 0 1 {name=l228 lab=vdd}
C {pfet.sym} 720 2380 0 0 {name=MP33_1B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2380 0 0 {name=l229 lab=trim_prop}
C {lab_pin.sym} 740 2410 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 740 2380 0 1 {name=l231 lab=vdd}
T {leg 1 trim source} 680 2425 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2320 0 0 {name=MN32_2A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2320 0 0 {name=l232 lab=nref_prop}
C {lab_pin.sym} 1100 2290 0 1 {name=l233 lab=sink_prop}
C {lab_pin.sym} 1100 2350 0 1 {name=l234 lab=mn32_2_mid}
C {lab_pin.sym} 1100 2320 0 1 {name=l235 lab=vss}
C {nfet.sym} 1080 2380 0 0 {name=MN32_2B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2380 0 0 {name=l236 lab=nref_prop}
C {lab_pin.sym} 1100 2410 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1100 2380 0 1 {name=l238 lab=vss}
T {leg 2 sink} 1040 2425 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2320 0 0 {name=MP32_2A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2320 0 0 {name=l239 lab=pref}
C {lab_pin.sym} 1460 2290 0 1 {name=l240 lab=source_prop}
C {lab_pin.sym} 1460 2350 0 1 {name=l241 lab=mp32_2_mid}
C {lab_pin.sym} 1460 2320 0 1 {name=l242 lab=vdd}
C {pfet.sym} 1440 2380 0 0 {name=MP32_2B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2380 0 0 {name=l243 lab=pref}
C {lab_pin.sym} 1460 2410 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 1460 2380 0 1 {name=l245 lab=vdd}
T {leg 2 fixed source, half the sink} 1400 2425 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2320 0 0 {name=MP33_2A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2320 0 0 {name=l246 lab=trim_prop}
C {lab_pin.sym} 1820 2290 0 1 {name=l247 lab=source_prop}
C {lab_pin.sym} 1820 2350 0 1 {name=l248 lab=mp33_2_mid}
C {lab_pin.sym} 1820 2320 0 1 {name=l249 lab=vdd}
C {pfet.sym} 1800 2380 0 0 {name=MP33_2B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2380 0 0 {name=l250 lab=trim_prop}
C {lab_pin.sym} 1820 2410 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1820 2380 0 1 {name=l252 lab=vdd}
T {leg 2 trim source} 1760 2425 0 0 0.15 0.15 {}
C {nfet.sym} 0 2560 0 0 {name=MN32_3A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2560 0 0 {name=l253 lab=nref_prop}
C {lab_pin.sym} 20 2530 0 1 {name=l254 lab=sink_prop}
C {lab_pin.sym} 20 2590 0 1 {name=l255 lab=mn32_3_mid}
C {lab_pin.sym} 20 2560 0 1 {name=l256 lab=vss}
C {nfet.sym} 0 2620 0 0 {name=MN32_3B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2620 0 0 {name=l257 lab=nref_prop}
C {lab_pin.sym} 20 2650 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l259 lab=vss}
T {leg 3 sink} -40 2665 0 0 0.15 0.15 {}
C {pfet.sym} 360 2560 0 0 {name=MP32_3A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2560 0 0 {name=l260 lab=pref}
C {lab_pin.sym} 380 2530 0 1 {name=l261 lab=source_prop}
C {lab_pin.sym} 380 2590 0 1 {name=l262 lab=mp32_3_mid}
C {lab_pin.sym} 380 2560 0 1 {name=l263 lab=vdd}
C {pfet.sym} 360 2620 0 0 {name=MP32_3B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2620 0 0 {name=l264 lab=pref}
C {lab_pin.sym} 380 2650 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 380 2620 0 1 {name=l266 lab=vdd}
T {leg 3 fixed source, half the sink} 320 2665 0 0 0.15 0.15 {}
C {pfet.sym} 720 2560 0 0 {name=MP33_3A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2560 0 0 {name=l267 lab=trim_prop}
C {lab_pin.sym} 740 2530 0 1 {name=l268 lab=source_prop}
C {lab_pin.sym} 740 2590 0 1 {name=l269 lab=mp33_3_mid}
C {lab_pin.sym} 740 2560 0 1 {name=l270 lab=vdd}
C {pfet.sym} 720 2620 0 0 {name=MP33_3B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2620 0 0 {name=l271 lab=trim_prop}
C {lab_pin.sym} 740 2650 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 740 2620 0 1 {name=l273 lab=vdd}
T {leg 3 trim source} 680 2665 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2560 0 0 {name=MN32_4A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2560 0 0 {name=l274 lab=nref_prop}
C {lab_pin.sym} 1100 2530 0 1 {name=l275 lab=sink_prop}
C {lab_pin.sym} 1100 2590 0 1 {name=l276 lab=mn32_4_mid}
C {lab_pin.sym} 1100 2560 0 1 {name=l277 lab=vss}
C {nfet.sym} 1080 2620 0 0 {name=MN32_4B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2620 0 0 {name=l278 lab=nref_prop}
C {lab_pin.sym} 1100 2650 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1100 2620 0 1 {name=l280 lab=vss}
T {leg 4 sink} 1040 2665 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2560 0 0 {name=MP32_4A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2560 0 0 {name=l281 lab=pref}
C {lab_pin.sym} 1460 2530 0 1 {name=l282 lab=source_prop}
C {lab_pin.sym} 1460 2590 0 1 {name=l283 lab=mp32_4_mid}
C {lab_pin.sym} 1460 2560 0 1 {name=l284 lab=vdd}
C {pfet.sym} 1440 2620 0 0 {name=MP32_4B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2620 0 0 {name=l285 lab=pref}
C {lab_pin.sym} 1460 2650 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 1460 2620 0 1 {name=l287 lab=vdd}
T {leg 4 fixed source, half the sink} 1400 2665 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2560 0 0 {name=MP33_4A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2560 0 0 {name=l288 lab=trim_prop}
C {lab_pin.sym} 1820 2530 0 1 {name=l289 lab=source_prop}
C {lab_pin.sym} 1820 2590 0 1 {name=l290 lab=mp33_4_mid}
C {lab_pin.sym} 1820 2560 0 1 {name=l291 lab=vdd}
C {pfet.sym} 1800 2620 0 0 {name=MP33_4B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2620 0 0 {name=l292 lab=trim_prop}
C {lab_pin.sym} 1820 2650 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1820 2620 0 1 {name=l294 lab=vdd}
T {leg 4 trim source} 1760 2665 0 0 0.15 0.15 {}
C {nfet.sym} 0 2800 0 0 {name=MN32_5A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2800 0 0 {name=l295 lab=nref_prop}
C {lab_pin.sym} 20 2770 0 1 {name=l296 lab=sink_prop}
C {lab_pin.sym} 20 2830 0 1 {name=l297 lab=mn32_5_mid}
C {lab_pin.sym} 20 2800 0 1 {name=l298 lab=vss}
C {nfet.sym} 0 2860 0 0 {name=MN32_5B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2860 0 0 {name=l299 lab=nref_prop}
C {lab_pin.sym} 20 2890 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l301 lab=vss}
T {leg 5 sink} -40 2905 0 0 0.15 0.15 {}
C {pfet.sym} 360 2800 0 0 {name=MP32_5A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2800 0 0 {name=l302 lab=pref}
C {lab_pin.sym} 380 2770 0 1 {name=l303 lab=source_prop}
C {lab_pin.sym} 380 2830 0 1 {name=l304 lab=mp32_5_mid}
C {lab_pin.sym} 380 2800 0 1 {name=l305 lab=vdd}
C {pfet.sym} 360 2860 0 0 {name=MP32_5B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2860 0 0 {name=l306 lab=pref}
C {lab_pin.sym} 380 2890 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 380 2860 0 1 {name=l308 lab=vdd}
T {leg 5 fixed source, half the sink} 320 2905 0 0 0.15 0.15 {}
C {pfet.sym} 720 2800 0 0 {name=MP33_5A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2800 0 0 {name=l309 lab=trim_prop}
C {lab_pin.sym} 740 2770 0 1 {name=l310 lab=source_prop}
C {lab_pin.sym} 740 2830 0 1 {name=l311 lab=mp33_5_mid}
C {lab_pin.sym} 740 2800 0 1 {name=l312 lab=vdd}
C {pfet.sym} 720 2860 0 0 {name=MP33_5B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2860 0 0 {name=l313 lab=trim_prop}
C {lab_pin.sym} 740 2890 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 740 2860 0 1 {name=l315 lab=vdd}
T {leg 5 trim source} 680 2905 0 0 0.15 0.15 {}
T {---- hold switch and centre generator ----} -40 3050 0 0 0.25 0.25 {}
C {pfet.sym} 0 3140 0 0 {name=MP50 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3140 0 0 {name=l316 lab=hold}
C {lab_pin.sym} 20 3110 0 1 {name=l317 lab=holdb}
C {lab_pin.sym} 20 3170 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 20 3140 0 1 {name=l319 lab=vdd}
T {hold inverter} -40 3185 0 0 0.15 0.15 {}
C {nfet.sym} 360 3140 0 0 {name=MN50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 3140 0 0 {name=l320 lab=hold}
C {lab_pin.sym} 380 3110 0 1 {name=l321 lab=holdb}
C {lab_pin.sym} 380 3170 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 380 3140 0 1 {name=l323 lab=vss}
T {hold inverter} 320 3185 0 0 0.15 0.15 {}
C {nfet.sym} 720 3140 0 0 {name=MN51 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 700 3140 0 0 {name=l324 lab=hold}
C {lab_pin.sym} 740 3110 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 740 3170 0 1 {name=l326 lab=centre}
C {lab_pin.sym} 740 3140 0 1 {name=l327 lab=vss}
T {upper half, gate at vdd acts as a diode} 680 3185 0 0 0.15 0.15 {}
C {nfet.sym} 1080 3140 0 0 {name=MN52 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1060 3140 0 0 {name=l328 lab=centre_gate}
C {lab_pin.sym} 1100 3110 0 1 {name=l329 lab=centre}
C {lab_pin.sym} 1100 3170 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 1100 3140 0 1 {name=l331 lab=vss}
T {lower half, mirror image of MN51} 1040 3185 0 0 0.15 0.15 {}
C {nfet.sym} 1440 3140 0 0 {name=MN53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 3140 0 0 {name=l332 lab=hold}
C {lab_pin.sym} 1460 3110 0 1 {name=l333 lab=centre}
C {lab_pin.sym} 1460 3170 0 1 {name=l334 lab=centre_gate}
C {lab_pin.sym} 1460 3140 0 1 {name=l335 lab=vss}
T {closes the lower half's diode while holding} 1400 3185 0 0 0.15 0.15 {}
C {nfet.sym} 1800 3140 0 0 {name=MN54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 3140 0 0 {name=l336 lab=holdb}
C {lab_pin.sym} 1820 3110 0 1 {name=l337 lab=centre_gate}
C {lab_pin.sym} 1820 3170 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1820 3140 0 1 {name=l339 lab=vss}
T {turns the lower half off after hold} 1760 3185 0 0 0.15 0.15 {}
C {nfet.sym} 0 3380 0 0 {name=MN55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3380 0 0 {name=l340 lab=holdb}
C {lab_pin.sym} 20 3350 0 1 {name=l341 lab=rep_int}
C {lab_pin.sym} 20 3410 0 1 {name=l342 lab=centre}
C {lab_pin.sym} 20 3380 0 1 {name=l343 lab=vss}
T {parks the idle centre at vctl, so the switch leaks nothing} -40 3425 0 0 0.15 0.15 {}
C {nfet.sym} 360 3380 0 0 {name=MN56 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 340 3380 0 0 {name=l344 lab=hold}
C {lab_pin.sym} 380 3350 0 1 {name=l345 lab=vctl}
C {lab_pin.sym} 380 3410 0 1 {name=l346 lab=centre}
C {lab_pin.sym} 380 3380 0 1 {name=l347 lab=vss}
T {hold switch, sized with MN51 for 64 ns settling} 320 3425 0 0 0.15 0.15 {}
C {pfet.sym} 720 3380 0 0 {name=MP56 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 700 3380 0 0 {name=l348 lab=holdb}
C {lab_pin.sym} 740 3350 0 1 {name=l349 lab=vctl}
C {lab_pin.sym} 740 3410 0 1 {name=l350 lab=centre}
C {lab_pin.sym} 740 3380 0 1 {name=l351 lab=vdd}
T {hold switch, matched to MN56} 680 3425 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 3630 0 0 0.25 0.25 {}
C {cap.sym} 0 3720 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 3690 0 1 {name=l352 lab=vbp}
C {lab_pin.sym} 0 3750 0 1 {name=l353 lab=vss}
C {cap.sym} 360 3720 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 3690 0 1 {name=l354 lab=vctl}
C {lab_pin.sym} 360 3750 0 1 {name=l355 lab=vss}
C {cap.sym} 720 3720 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 3690 0 1 {name=l356 lab=centre}
C {lab_pin.sym} 720 3750 0 1 {name=l357 lab=vss}
C {cap.sym} 1080 3720 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 3690 0 1 {name=l358 lab=centre_gate}
C {lab_pin.sym} 1080 3750 0 1 {name=l359 lab=vss}
C {cap.sym} 1440 3720 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 3690 0 1 {name=l360 lab=holdb}
C {lab_pin.sym} 1440 3750 0 1 {name=l361 lab=vss}
C {cap.sym} 1800 3720 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 3690 0 1 {name=l362 lab=leg0}
C {lab_pin.sym} 1800 3750 0 1 {name=l363 lab=vss}
C {cap.sym} 0 3960 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 3930 0 1 {name=l364 lab=leg1}
C {lab_pin.sym} 0 3990 0 1 {name=l365 lab=vss}
C {cap.sym} 360 3960 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 3930 0 1 {name=l366 lab=leg2}
C {lab_pin.sym} 360 3990 0 1 {name=l367 lab=vss}
C {cap.sym} 720 3960 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 3930 0 1 {name=l368 lab=leg4}
C {lab_pin.sym} 720 3990 0 1 {name=l369 lab=vss}
C {cap.sym} 1080 3960 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 3930 0 1 {name=l370 lab=mirror_int}
C {lab_pin.sym} 1080 3990 0 1 {name=l371 lab=vss}
C {cap.sym} 1440 3960 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 3930 0 1 {name=l372 lab=mirror_prop}
C {lab_pin.sym} 1440 3990 0 1 {name=l373 lab=vss}
C {cap.sym} 1800 3960 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 3930 0 1 {name=l374 lab=nref_int}
C {lab_pin.sym} 1800 3990 0 1 {name=l375 lab=vss}
C {cap.sym} 0 4200 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 4170 0 1 {name=l376 lab=nref_prop}
C {lab_pin.sym} 0 4230 0 1 {name=l377 lab=vss}
C {cap.sym} 360 4200 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 4170 0 1 {name=l378 lab=pref}
C {lab_pin.sym} 360 4230 0 1 {name=l379 lab=vss}
C {cap.sym} 720 4200 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 4170 0 1 {name=l380 lab=rep_int}
C {lab_pin.sym} 720 4230 0 1 {name=l381 lab=vss}
C {cap.sym} 1080 4200 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 4170 0 1 {name=l382 lab=rep_prop}
C {lab_pin.sym} 1080 4230 0 1 {name=l383 lab=vss}
C {cap.sym} 1440 4200 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 4170 0 1 {name=l384 lab=sink_int}
C {lab_pin.sym} 1440 4230 0 1 {name=l385 lab=vss}
C {cap.sym} 1800 4200 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 4170 0 1 {name=l386 lab=sink_prop}
C {lab_pin.sym} 1800 4230 0 1 {name=l387 lab=vss}
C {cap.sym} 0 4440 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 4410 0 1 {name=l388 lab=source_int}
C {lab_pin.sym} 0 4470 0 1 {name=l389 lab=vss}
C {cap.sym} 360 4440 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 4410 0 1 {name=l390 lab=source_prop}
C {lab_pin.sym} 360 4470 0 1 {name=l391 lab=vss}
C {cap.sym} 720 4440 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 4410 0 1 {name=l392 lab=tail_int}
C {lab_pin.sym} 720 4470 0 1 {name=l393 lab=vss}
C {cap.sym} 1080 4440 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 4410 0 1 {name=l394 lab=tail_prop}
C {lab_pin.sym} 1080 4470 0 1 {name=l395 lab=vss}
C {cap.sym} 1440 4440 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 4410 0 1 {name=l396 lab=trim_int}
C {lab_pin.sym} 1440 4470 0 1 {name=l397 lab=vss}
C {cap.sym} 1800 4440 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 4410 0 1 {name=l398 lab=trim_prop}
C {lab_pin.sym} 1800 4470 0 1 {name=l399 lab=vss}
