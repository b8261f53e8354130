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
T {---- integrating trim preset under hold ----} -40 1410 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=MP18A model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=pref}
C {lab_pin.sym} 20 1470 0 1 {name=l143 lab=preset_feed_int}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=mp18_mid}
C {lab_pin.sym} 20 1500 0 1 {name=l145 lab=vdd}
C {pfet.sym} 0 1560 0 0 {name=MP18B model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=pref}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
T {fixed share, 24 x MP12} -40 1605 0 0 0.15 0.15 {}
C {pfet.sym} 360 1500 0 0 {name=MP19A model=pmos_lvt l=20n nfin=104}
C {lab_pin.sym} 340 1500 0 0 {name=l149 lab=preset_int}
C {lab_pin.sym} 380 1470 0 1 {name=l150 lab=preset_feed_int}
C {lab_pin.sym} 380 1530 0 1 {name=l151 lab=mp19_mid}
C {lab_pin.sym} 380 1500 0 1 {name=l152 lab=vdd}
C {pfet.sym} 360 1560 0 0 {name=MP19B model=pmos_lvt l=20n nfin=104}
C {lab_pin.sym} 340 1560 0 0 {name=l153 lab=preset_int}
C {lab_pin.sym} 380 1590 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l155 lab=vdd}
T {trim share as a diode, 26 x MP13 to make up for its lower drain voltage} 320 1605 0 0 0.15 0.15 {}
C {pfet.sym} 720 1500 0 0 {name=MP21 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 700 1500 0 0 {name=l156 lab=holdb}
C {lab_pin.sym} 740 1470 0 1 {name=l157 lab=preset_int}
C {lab_pin.sym} 740 1530 0 1 {name=l158 lab=preset_feed_int}
C {lab_pin.sym} 740 1500 0 1 {name=l159 lab=vdd}
T {closes the diode only under hold} 680 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1500 0 0 {name=MN18A model=nmos_lvt l=20n nfin=264}
C {lab_pin.sym} 1060 1500 0 0 {name=l160 lab=nref_int}
C {lab_pin.sym} 1100 1470 0 1 {name=l161 lab=preset_sink_int}
C {lab_pin.sym} 1100 1530 0 1 {name=l162 lab=mn18_mid}
C {lab_pin.sym} 1100 1500 0 1 {name=l163 lab=vss}
C {nfet.sym} 1080 1560 0 0 {name=MN18B model=nmos_lvt l=20n nfin=264}
C {lab_pin.sym} 1060 1560 0 0 {name=l164 lab=nref_int}
C {lab_pin.sym} 1100 1590 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1100 1560 0 1 {name=l166 lab=vss}
T {sink, 24 x MN12} 1040 1605 0 0 0.15 0.15 {}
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
C {pfet.sym} 0 2080 0 0 {name=MP31A model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -20 2080 0 0 {name=l179 lab=pref}
C {lab_pin.sym} 20 2050 0 1 {name=l180 lab=nref_prop}
C {lab_pin.sym} 20 2110 0 1 {name=l181 lab=mp31_mid}
C {lab_pin.sym} 20 2080 0 1 {name=l182 lab=vdd}
C {pfet.sym} 0 2140 0 0 {name=MP31B model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -20 2140 0 0 {name=l183 lab=pref}
C {lab_pin.sym} 20 2170 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 20 2140 0 1 {name=l185 lab=vdd}
T {feeds the sink diode, one leg carries a fifth of it} -40 2185 0 0 0.15 0.15 {}
C {nfet.sym} 360 2080 0 0 {name=MN31A model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 340 2080 0 0 {name=l186 lab=nref_prop}
C {lab_pin.sym} 380 2050 0 1 {name=l187 lab=nref_prop}
C {lab_pin.sym} 380 2110 0 1 {name=l188 lab=mn31_mid}
C {lab_pin.sym} 380 2080 0 1 {name=l189 lab=vss}
C {nfet.sym} 360 2140 0 0 {name=MN31B model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 340 2140 0 0 {name=l190 lab=nref_prop}
C {lab_pin.sym} 380 2170 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 380 2140 0 1 {name=l192 lab=vss}
T {sink mirror diode} 320 2185 0 0 0.15 0.15 {}
C {nfet.sym} 720 2080 0 0 {name=MN33 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 700 2080 0 0 {name=l193 lab=up}
C {lab_pin.sym} 740 2050 0 1 {name=l194 lab=vbp}
C {lab_pin.sym} 740 2110 0 1 {name=l195 lab=sink_prop}
C {lab_pin.sym} 740 2080 0 1 {name=l196 lab=vss}
T {up sinks, sized for eight legs} 680 2125 0 0 0.15 0.15 {}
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
T {dn sources, sized for eight legs} 1400 2125 0 0 0.15 0.15 {}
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
C {nfet.sym} 1440 2320 0 0 {name=MN37A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2320 0 0 {name=l237 lab=nref_int}
C {lab_pin.sym} 1460 2290 0 1 {name=l238 lab=tail_prop}
C {lab_pin.sym} 1460 2350 0 1 {name=l239 lab=mn37_mid}
C {lab_pin.sym} 1460 2320 0 1 {name=l240 lab=vss}
C {nfet.sym} 1440 2380 0 0 {name=MN37B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2380 0 0 {name=l241 lab=nref_int}
C {lab_pin.sym} 1460 2410 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1460 2380 0 1 {name=l243 lab=vss}
T {tail near 0.4 uA, slow on purpose} 1400 2425 0 0 0.15 0.15 {}
C {cap.sym} 1800 2320 0 0 {name=C31 value=\{2p*cap_scale\}}
C {lab_pin.sym} 1800 2290 0 1 {name=l244 lab=trim_prop}
C {lab_pin.sym} 1800 2350 0 1 {name=l245 lab=vss}
T {dominant pole, slews slowly through one-sided pulses} 1760 2365 0 0 0.15 0.15 {}
C {cap.sym} 0 2560 0 0 {name=C32 value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 0 2530 0 1 {name=l246 lab=rep_prop}
C {lab_pin.sym} 0 2590 0 1 {name=l247 lab=vss}
T {replica node, keeps its pole above crossover} -40 2605 0 0 0.15 0.15 {}
T {---- proportional pump legs, I_p scales with their count ----} -40 2810 0 0 0.25 0.25 {}
C {nfet.sym} 0 2900 0 0 {name=MN32_1A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2900 0 0 {name=l248 lab=nref_prop}
C {lab_pin.sym} 20 2870 0 1 {name=l249 lab=sink_prop}
C {lab_pin.sym} 20 2930 0 1 {name=l250 lab=mn32_1_mid}
C {lab_pin.sym} 20 2900 0 1 {name=l251 lab=vss}
C {nfet.sym} 0 2960 0 0 {name=MN32_1B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2960 0 0 {name=l252 lab=nref_prop}
C {lab_pin.sym} 20 2990 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 20 2960 0 1 {name=l254 lab=vss}
T {leg 1 sink} -40 3005 0 0 0.15 0.15 {}
C {pfet.sym} 360 2900 0 0 {name=MP32_1A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2900 0 0 {name=l255 lab=pref}
C {lab_pin.sym} 380 2870 0 1 {name=l256 lab=source_prop}
C {lab_pin.sym} 380 2930 0 1 {name=l257 lab=mp32_1_mid}
C {lab_pin.sym} 380 2900 0 1 {name=l258 lab=vdd}
C {pfet.sym} 360 2960 0 0 {name=MP32_1B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2960 0 0 {name=l259 lab=pref}
C {lab_pin.sym} 380 2990 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 380 2960 0 1 {name=l261 lab=vdd}
T {leg 1 fixed source, half the sink} 320 3005 0 0 0.15 0.15 {}
C {pfet.sym} 720 2900 0 0 {name=MP33_1A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2900 0 0 {name=l262 lab=trim_prop}
C {lab_pin.sym} 740 2870 0 1 {name=l263 lab=source_prop}
C {lab_pin.sym} 740 2930 0 1 {name=l264 lab=mp33_1_mid}
C {lab_pin.sym} 740 2900 0 1 {name=l265 lab=vdd}
C {pfet.sym} 720 2960 0 0 {name=MP33_1B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2960 0 0 {name=l266 lab=trim_prop}
C {lab_pin.sym} 740 2990 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 740 2960 0 1 {name=l268 lab=vdd}
T {leg 1 trim source} 680 3005 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2900 0 0 {name=MN32_2A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2900 0 0 {name=l269 lab=nref_prop}
C {lab_pin.sym} 1100 2870 0 1 {name=l270 lab=sink_prop}
C {lab_pin.sym} 1100 2930 0 1 {name=l271 lab=mn32_2_mid}
C {lab_pin.sym} 1100 2900 0 1 {name=l272 lab=vss}
C {nfet.sym} 1080 2960 0 0 {name=MN32_2B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2960 0 0 {name=l273 lab=nref_prop}
C {lab_pin.sym} 1100 2990 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1100 2960 0 1 {name=l275 lab=vss}
T {leg 2 sink} 1040 3005 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2900 0 0 {name=MP32_2A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2900 0 0 {name=l276 lab=pref}
C {lab_pin.sym} 1460 2870 0 1 {name=l277 lab=source_prop}
C {lab_pin.sym} 1460 2930 0 1 {name=l278 lab=mp32_2_mid}
C {lab_pin.sym} 1460 2900 0 1 {name=l279 lab=vdd}
C {pfet.sym} 1440 2960 0 0 {name=MP32_2B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2960 0 0 {name=l280 lab=pref}
C {lab_pin.sym} 1460 2990 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1460 2960 0 1 {name=l282 lab=vdd}
T {leg 2 fixed source, half the sink} 1400 3005 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2900 0 0 {name=MP33_2A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2900 0 0 {name=l283 lab=trim_prop}
C {lab_pin.sym} 1820 2870 0 1 {name=l284 lab=source_prop}
C {lab_pin.sym} 1820 2930 0 1 {name=l285 lab=mp33_2_mid}
C {lab_pin.sym} 1820 2900 0 1 {name=l286 lab=vdd}
C {pfet.sym} 1800 2960 0 0 {name=MP33_2B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2960 0 0 {name=l287 lab=trim_prop}
C {lab_pin.sym} 1820 2990 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 1820 2960 0 1 {name=l289 lab=vdd}
T {leg 2 trim source} 1760 3005 0 0 0.15 0.15 {}
C {nfet.sym} 0 3140 0 0 {name=MN32_3A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3140 0 0 {name=l290 lab=nref_prop}
C {lab_pin.sym} 20 3110 0 1 {name=l291 lab=sink_prop}
C {lab_pin.sym} 20 3170 0 1 {name=l292 lab=mn32_3_mid}
C {lab_pin.sym} 20 3140 0 1 {name=l293 lab=vss}
C {nfet.sym} 0 3200 0 0 {name=MN32_3B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3200 0 0 {name=l294 lab=nref_prop}
C {lab_pin.sym} 20 3230 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l296 lab=vss}
T {leg 3 sink} -40 3245 0 0 0.15 0.15 {}
C {pfet.sym} 360 3140 0 0 {name=MP32_3A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3140 0 0 {name=l297 lab=pref}
C {lab_pin.sym} 380 3110 0 1 {name=l298 lab=source_prop}
C {lab_pin.sym} 380 3170 0 1 {name=l299 lab=mp32_3_mid}
C {lab_pin.sym} 380 3140 0 1 {name=l300 lab=vdd}
C {pfet.sym} 360 3200 0 0 {name=MP32_3B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3200 0 0 {name=l301 lab=pref}
C {lab_pin.sym} 380 3230 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 380 3200 0 1 {name=l303 lab=vdd}
T {leg 3 fixed source, half the sink} 320 3245 0 0 0.15 0.15 {}
C {pfet.sym} 720 3140 0 0 {name=MP33_3A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3140 0 0 {name=l304 lab=trim_prop}
C {lab_pin.sym} 740 3110 0 1 {name=l305 lab=source_prop}
C {lab_pin.sym} 740 3170 0 1 {name=l306 lab=mp33_3_mid}
C {lab_pin.sym} 740 3140 0 1 {name=l307 lab=vdd}
C {pfet.sym} 720 3200 0 0 {name=MP33_3B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3200 0 0 {name=l308 lab=trim_prop}
C {lab_pin.sym} 740 3230 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 740 3200 0 1 {name=l310 lab=vdd}
T {leg 3 trim source} 680 3245 0 0 0.15 0.15 {}
C {nfet.sym} 1080 3140 0 0 {name=MN32_4A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3140 0 0 {name=l311 lab=nref_prop}
C {lab_pin.sym} 1100 3110 0 1 {name=l312 lab=sink_prop}
C {lab_pin.sym} 1100 3170 0 1 {name=l313 lab=mn32_4_mid}
C {lab_pin.sym} 1100 3140 0 1 {name=l314 lab=vss}
C {nfet.sym} 1080 3200 0 0 {name=MN32_4B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3200 0 0 {name=l315 lab=nref_prop}
C {lab_pin.sym} 1100 3230 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1100 3200 0 1 {name=l317 lab=vss}
T {leg 4 sink} 1040 3245 0 0 0.15 0.15 {}
C {pfet.sym} 1440 3140 0 0 {name=MP32_4A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 3140 0 0 {name=l318 lab=pref}
C {lab_pin.sym} 1460 3110 0 1 {name=l319 lab=source_prop}
C {lab_pin.sym} 1460 3170 0 1 {name=l320 lab=mp32_4_mid}
C {lab_pin.sym} 1460 3140 0 1 {name=l321 lab=vdd}
C {pfet.sym} 1440 3200 0 0 {name=MP32_4B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 3200 0 0 {name=l322 lab=pref}
C {lab_pin.sym} 1460 3230 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1460 3200 0 1 {name=l324 lab=vdd}
T {leg 4 fixed source, half the sink} 1400 3245 0 0 0.15 0.15 {}
C {pfet.sym} 1800 3140 0 0 {name=MP33_4A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 3140 0 0 {name=l325 lab=trim_prop}
C {lab_pin.sym} 1820 3110 0 1 {name=l326 lab=source_prop}
C {lab_pin.sym} 1820 3170 0 1 {name=l327 lab=mp33_4_mid}
C {lab_pin.sym} 1820 3140 0 1 {name=l328 lab=vdd}
C {pfet.sym} 1800 3200 0 0 {name=MP33_4B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 3200 0 0 {name=l329 lab=trim_prop}
C {lab_pin.sym} 1820 3230 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1820 3200 0 1 {name=l331 lab=vdd}
T {leg 4 trim source} 1760 3245 0 0 0.15 0.15 {}
C {nfet.sym} 0 3380 0 0 {name=MN32_5A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3380 0 0 {name=l332 lab=nref_prop}
C {lab_pin.sym} 20 3350 0 1 {name=l333 lab=sink_prop}
C {lab_pin.sym} 20 3410 0 1 {name=l334 lab=mn32_5_mid}
C {lab_pin.sym} 20 3380 0 1 {name=l335 lab=vss}
C {nfet.sym} 0 3440 0 0 {name=MN32_5B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3440 0 0 {name=l336 lab=nref_prop}
C {lab_pin.sym} 20 3470 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 20 3440 0 1 {name=l338 lab=vss}
T {leg 5 sink} -40 3485 0 0 0.15 0.15 {}
C {pfet.sym} 360 3380 0 0 {name=MP32_5A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3380 0 0 {name=l339 lab=pref}
C {lab_pin.sym} 380 3350 0 1 {name=l340 lab=source_prop}
C {lab_pin.sym} 380 3410 0 1 {name=l341 lab=mp32_5_mid}
C {lab_pin.sym} 380 3380 0 1 {name=l342 lab=vdd}
C {pfet.sym} 360 3440 0 0 {name=MP32_5B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3440 0 0 {name=l343 lab=pref}
C {lab_pin.sym} 380 3470 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 380 3440 0 1 {name=l345 lab=vdd}
T {leg 5 fixed source, half the sink} 320 3485 0 0 0.15 0.15 {}
C {pfet.sym} 720 3380 0 0 {name=MP33_5A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3380 0 0 {name=l346 lab=trim_prop}
C {lab_pin.sym} 740 3350 0 1 {name=l347 lab=source_prop}
C {lab_pin.sym} 740 3410 0 1 {name=l348 lab=mp33_5_mid}
C {lab_pin.sym} 740 3380 0 1 {name=l349 lab=vdd}
C {pfet.sym} 720 3440 0 0 {name=MP33_5B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3440 0 0 {name=l350 lab=trim_prop}
C {lab_pin.sym} 740 3470 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 740 3440 0 1 {name=l352 lab=vdd}
T {leg 5 trim source} 680 3485 0 0 0.15 0.15 {}
T {---- proportional trim preset under hold ----} -40 3630 0 0 0.25 0.25 {}
C {pfet.sym} 0 3720 0 0 {name=MP38A model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} -20 3720 0 0 {name=l353 lab=pref}
C {lab_pin.sym} 20 3690 0 1 {name=l354 lab=preset_feed_prop}
C {lab_pin.sym} 20 3750 0 1 {name=l355 lab=mp38_mid}
C {lab_pin.sym} 20 3720 0 1 {name=l356 lab=vdd}
C {pfet.sym} 0 3780 0 0 {name=MP38B model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} -20 3780 0 0 {name=l357 lab=pref}
C {lab_pin.sym} 20 3810 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 20 3780 0 1 {name=l359 lab=vdd}
T {fixed share, 24 legs} -40 3825 0 0 0.15 0.15 {}
C {pfet.sym} 360 3720 0 0 {name=MP39A model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 340 3720 0 0 {name=l360 lab=preset_prop}
C {lab_pin.sym} 380 3690 0 1 {name=l361 lab=preset_feed_prop}
C {lab_pin.sym} 380 3750 0 1 {name=l362 lab=mp39_mid}
C {lab_pin.sym} 380 3720 0 1 {name=l363 lab=vdd}
C {pfet.sym} 360 3780 0 0 {name=MP39B model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 340 3780 0 0 {name=l364 lab=preset_prop}
C {lab_pin.sym} 380 3810 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 380 3780 0 1 {name=l366 lab=vdd}
T {trim share as a diode, 25 legs to make up for its lower drain voltage} 320 3825 0 0 0.15 0.15 {}
C {pfet.sym} 720 3720 0 0 {name=MP41 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 700 3720 0 0 {name=l367 lab=holdb}
C {lab_pin.sym} 740 3690 0 1 {name=l368 lab=preset_prop}
C {lab_pin.sym} 740 3750 0 1 {name=l369 lab=preset_feed_prop}
C {lab_pin.sym} 740 3720 0 1 {name=l370 lab=vdd}
T {closes the diode only under hold} 680 3765 0 0 0.15 0.15 {}
C {nfet.sym} 1080 3720 0 0 {name=MN38A model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1060 3720 0 0 {name=l371 lab=nref_prop}
C {lab_pin.sym} 1100 3690 0 1 {name=l372 lab=preset_sink_prop}
C {lab_pin.sym} 1100 3750 0 1 {name=l373 lab=mn38_mid}
C {lab_pin.sym} 1100 3720 0 1 {name=l374 lab=vss}
C {nfet.sym} 1080 3780 0 0 {name=MN38B model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1060 3780 0 0 {name=l375 lab=nref_prop}
C {lab_pin.sym} 1100 3810 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 1100 3780 0 1 {name=l377 lab=vss}
T {sink, 24 legs} 1040 3825 0 0 0.15 0.15 {}
C {nfet.sym} 1440 3720 0 0 {name=MN39 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1420 3720 0 0 {name=l378 lab=hold}
C {lab_pin.sym} 1460 3690 0 1 {name=l379 lab=preset_prop}
C {lab_pin.sym} 1460 3750 0 1 {name=l380 lab=preset_sink_prop}
C {lab_pin.sym} 1460 3720 0 1 {name=l381 lab=vss}
T {draws the replica current only under hold} 1400 3765 0 0 0.15 0.15 {}
C {nfet.sym} 1800 3720 0 0 {name=MN40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 3720 0 0 {name=l382 lab=holdb}
C {lab_pin.sym} 1820 3690 0 1 {name=l383 lab=preset_prop}
C {lab_pin.sym} 1820 3750 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 1820 3720 0 1 {name=l385 lab=vss}
T {parks the replica at vss after hold} 1760 3765 0 0 0.15 0.15 {}
C {pfet.sym} 0 3960 0 0 {name=MP40 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} -20 3960 0 0 {name=l386 lab=holdb}
C {lab_pin.sym} 20 3930 0 1 {name=l387 lab=trim_prop}
C {lab_pin.sym} 20 3990 0 1 {name=l388 lab=preset_prop}
C {lab_pin.sym} 20 3960 0 1 {name=l389 lab=vdd}
T {preset switch, a PMOS alone so that it sits at -0.28 V gate drive when off} -40 4005 0 0 0.15 0.15 {}
T {---- hold switch and centre generator ----} -40 4210 0 0 0.25 0.25 {}
C {pfet.sym} 0 4300 0 0 {name=MP50 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 4300 0 0 {name=l390 lab=hold}
C {lab_pin.sym} 20 4270 0 1 {name=l391 lab=holdb}
C {lab_pin.sym} 20 4330 0 1 {name=l392 lab=vdd}
C {lab_pin.sym} 20 4300 0 1 {name=l393 lab=vdd}
T {hold inverter} -40 4345 0 0 0.15 0.15 {}
C {nfet.sym} 360 4300 0 0 {name=MN50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 4300 0 0 {name=l394 lab=hold}
C {lab_pin.sym} 380 4270 0 1 {name=l395 lab=holdb}
C {lab_pin.sym} 380 4330 0 1 {name=l396 lab=vss}
C {lab_pin.sym} 380 4300 0 1 {name=l397 lab=vss}
T {hold inverter} 320 4345 0 0 0.15 0.15 {}
C {nfet.sym} 720 4300 0 0 {name=MN51 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 700 4300 0 0 {name=l398 lab=hold}
C {lab_pin.sym} 740 4270 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 740 4330 0 1 {name=l400 lab=centre}
C {lab_pin.sym} 740 4300 0 1 {name=l401 lab=vss}
T {upper half, gate at vdd acts as a diode} 680 4345 0 0 0.15 0.15 {}
C {nfet.sym} 1080 4300 0 0 {name=MN52 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1060 4300 0 0 {name=l402 lab=centre_gate}
C {lab_pin.sym} 1100 4270 0 1 {name=l403 lab=centre}
C {lab_pin.sym} 1100 4330 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 1100 4300 0 1 {name=l405 lab=vss}
T {lower half, mirror image of MN51} 1040 4345 0 0 0.15 0.15 {}
C {nfet.sym} 1440 4300 0 0 {name=MN53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 4300 0 0 {name=l406 lab=hold}
C {lab_pin.sym} 1460 4270 0 1 {name=l407 lab=centre}
C {lab_pin.sym} 1460 4330 0 1 {name=l408 lab=centre_gate}
C {lab_pin.sym} 1460 4300 0 1 {name=l409 lab=vss}
T {closes the lower half's diode while holding} 1400 4345 0 0 0.15 0.15 {}
C {nfet.sym} 1800 4300 0 0 {name=MN54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 4300 0 0 {name=l410 lab=holdb}
C {lab_pin.sym} 1820 4270 0 1 {name=l411 lab=centre_gate}
C {lab_pin.sym} 1820 4330 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 1820 4300 0 1 {name=l413 lab=vss}
T {turns the lower half off after hold} 1760 4345 0 0 0.15 0.15 {}
C {nfet.sym} 0 4540 0 0 {name=MN55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 4540 0 0 {name=l414 lab=holdb}
C {lab_pin.sym} 20 4510 0 1 {name=l415 lab=rep_int}
C {lab_pin.sym} 20 4570 0 1 {name=l416 lab=centre}
C {lab_pin.sym} 20 4540 0 1 {name=l417 lab=vss}
T {parks the idle centre at vctl, so the switch leaks nothing} -40 4585 0 0 0.15 0.15 {}
C {nfet.sym} 360 4540 0 0 {name=MN56 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 340 4540 0 0 {name=l418 lab=hold}
C {lab_pin.sym} 380 4510 0 1 {name=l419 lab=vctl}
C {lab_pin.sym} 380 4570 0 1 {name=l420 lab=centre}
C {lab_pin.sym} 380 4540 0 1 {name=l421 lab=vss}
T {hold switch, sized with MN51 for 64 ns settling} 320 4585 0 0 0.15 0.15 {}
C {pfet.sym} 720 4540 0 0 {name=MP56 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 700 4540 0 0 {name=l422 lab=holdb}
C {lab_pin.sym} 740 4510 0 1 {name=l423 lab=vctl}
C {lab_pin.sym} 740 4570 0 1 {name=l424 lab=centre}
C {lab_pin.sym} 740 4540 0 1 {name=l425 lab=vdd}
T {hold switch, matched to MN56} 680 4585 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 4790 0 0 0.25 0.25 {}
C {cap.sym} 0 4880 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 4850 0 1 {name=l426 lab=vbp}
C {lab_pin.sym} 0 4910 0 1 {name=l427 lab=vss}
C {cap.sym} 360 4880 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 4850 0 1 {name=l428 lab=vctl}
C {lab_pin.sym} 360 4910 0 1 {name=l429 lab=vss}
C {cap.sym} 720 4880 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 4850 0 1 {name=l430 lab=centre}
C {lab_pin.sym} 720 4910 0 1 {name=l431 lab=vss}
C {cap.sym} 1080 4880 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 4850 0 1 {name=l432 lab=centre_gate}
C {lab_pin.sym} 1080 4910 0 1 {name=l433 lab=vss}
C {cap.sym} 1440 4880 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 4850 0 1 {name=l434 lab=holdb}
C {lab_pin.sym} 1440 4910 0 1 {name=l435 lab=vss}
C {cap.sym} 1800 4880 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 4850 0 1 {name=l436 lab=leg0}
C {lab_pin.sym} 1800 4910 0 1 {name=l437 lab=vss}
C {cap.sym} 0 5120 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 5090 0 1 {name=l438 lab=leg1}
C {lab_pin.sym} 0 5150 0 1 {name=l439 lab=vss}
C {cap.sym} 360 5120 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 5090 0 1 {name=l440 lab=leg2}
C {lab_pin.sym} 360 5150 0 1 {name=l441 lab=vss}
C {cap.sym} 720 5120 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 5090 0 1 {name=l442 lab=leg4}
C {lab_pin.sym} 720 5150 0 1 {name=l443 lab=vss}
C {cap.sym} 1080 5120 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 5090 0 1 {name=l444 lab=mirror_int}
C {lab_pin.sym} 1080 5150 0 1 {name=l445 lab=vss}
C {cap.sym} 1440 5120 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 5090 0 1 {name=l446 lab=mirror_prop}
C {lab_pin.sym} 1440 5150 0 1 {name=l447 lab=vss}
C {cap.sym} 1800 5120 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 5090 0 1 {name=l448 lab=nref_int}
C {lab_pin.sym} 1800 5150 0 1 {name=l449 lab=vss}
C {cap.sym} 0 5360 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 5330 0 1 {name=l450 lab=nref_prop}
C {lab_pin.sym} 0 5390 0 1 {name=l451 lab=vss}
C {cap.sym} 360 5360 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 5330 0 1 {name=l452 lab=pref}
C {lab_pin.sym} 360 5390 0 1 {name=l453 lab=vss}
C {cap.sym} 720 5360 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 5330 0 1 {name=l454 lab=rep_int}
C {lab_pin.sym} 720 5390 0 1 {name=l455 lab=vss}
C {cap.sym} 1080 5360 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 5330 0 1 {name=l456 lab=rep_prop}
C {lab_pin.sym} 1080 5390 0 1 {name=l457 lab=vss}
C {cap.sym} 1440 5360 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 5330 0 1 {name=l458 lab=sink_int}
C {lab_pin.sym} 1440 5390 0 1 {name=l459 lab=vss}
C {cap.sym} 1800 5360 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 5330 0 1 {name=l460 lab=sink_prop}
C {lab_pin.sym} 1800 5390 0 1 {name=l461 lab=vss}
C {cap.sym} 0 5600 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 5570 0 1 {name=l462 lab=source_int}
C {lab_pin.sym} 0 5630 0 1 {name=l463 lab=vss}
C {cap.sym} 360 5600 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 5570 0 1 {name=l464 lab=source_prop}
C {lab_pin.sym} 360 5630 0 1 {name=l465 lab=vss}
C {cap.sym} 720 5600 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 5570 0 1 {name=l466 lab=tail_int}
C {lab_pin.sym} 720 5630 0 1 {name=l467 lab=vss}
C {cap.sym} 1080 5600 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 5570 0 1 {name=l468 lab=tail_prop}
C {lab_pin.sym} 1080 5630 0 1 {name=l469 lab=vss}
C {cap.sym} 1440 5600 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 5570 0 1 {name=l470 lab=trim_int}
C {lab_pin.sym} 1440 5630 0 1 {name=l471 lab=vss}
C {cap.sym} 1800 5600 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 5570 0 1 {name=l472 lab=trim_prop}
C {lab_pin.sym} 1800 5630 0 1 {name=l473 lab=vss}
C {cap.sym} 0 5840 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 0 5810 0 1 {name=l474 lab=preset_int}
C {lab_pin.sym} 0 5870 0 1 {name=l475 lab=vss}
C {cap.sym} 360 5840 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 360 5810 0 1 {name=l476 lab=preset_prop}
C {lab_pin.sym} 360 5870 0 1 {name=l477 lab=vss}
C {cap.sym} 720 5840 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 720 5810 0 1 {name=l478 lab=preset_feed_int}
C {lab_pin.sym} 720 5870 0 1 {name=l479 lab=vss}
C {cap.sym} 1080 5840 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 1080 5810 0 1 {name=l480 lab=preset_feed_prop}
C {lab_pin.sym} 1080 5870 0 1 {name=l481 lab=vss}
C {cap.sym} 1440 5840 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 1440 5810 0 1 {name=l482 lab=preset_sink_int}
C {lab_pin.sym} 1440 5870 0 1 {name=l483 lab=vss}
C {cap.sym} 1800 5840 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1800 5810 0 1 {name=l484 lab=preset_sink_prop}
C {lab_pin.sym} 1800 5870 0 1 {name=l485 lab=vss}
