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
C {nfet.sym} 0 100 0 0 {name=MN1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=leg0}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {base leg, ring tail device at the ring's base-to-unit ratio} -40 145 0 0 0.15 0.15 {}
C {nfet.sym} 360 100 0 0 {name=MN2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 380 70 0 1 {name=l6 lab=leg1}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=vss}
T {1x band leg} 320 145 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=MN3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 740 70 0 1 {name=l10 lab=leg2}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {2x band leg} 680 145 0 0 0.15 0.15 {}
C {nfet.sym} 1080 100 0 0 {name=MN4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1060 100 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1100 70 0 1 {name=l14 lab=leg4}
C {lab_pin.sym} 1100 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 100 0 1 {name=l16 lab=vss}
T {4x band leg} 1040 145 0 0 0.15 0.15 {}
C {nfet.sym} 1440 100 0 0 {name=MN5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 100 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 70 0 1 {name=l18 lab=pref}
C {lab_pin.sym} 1460 130 0 1 {name=l19 lab=leg0}
C {lab_pin.sym} 1460 100 0 1 {name=l20 lab=vss}
T {always on, same drop as a band switch} 1400 145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 100 0 0 {name=MN6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=band0}
C {lab_pin.sym} 1820 70 0 1 {name=l22 lab=pref}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=leg1}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=vss}
T {band0 switch, twice the leg} 1760 145 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=MN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=band1}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=pref}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=leg2}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {band1 switch, twice the leg} -40 345 0 0 0.15 0.15 {}
C {nfet.sym} 360 300 0 0 {name=MN8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 300 0 0 {name=l29 lab=band2}
C {lab_pin.sym} 380 270 0 1 {name=l30 lab=pref}
C {lab_pin.sym} 380 330 0 1 {name=l31 lab=leg4}
C {lab_pin.sym} 380 300 0 1 {name=l32 lab=vss}
T {band2 switch, twice the leg} 320 345 0 0 0.15 0.15 {}
C {pfet.sym} 720 300 0 0 {name=MP1 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 700 300 0 0 {name=l33 lab=pref}
C {lab_pin.sym} 740 270 0 1 {name=l34 lab=pref}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
T {reference diode, 0.4 V drive at band code 4} 680 345 0 0 0.15 0.15 {}
T {---- integrating pump ----} -40 410 0 0 0.25 0.25 {}
C {pfet.sym} 0 500 0 0 {name=MP11 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -20 500 0 0 {name=l37 lab=pref}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=nref_int}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vdd}
T {feeds the sink diode, sets I_i with the sink ratio} -40 545 0 0 0.15 0.15 {}
C {nfet.sym} 360 500 0 0 {name=MN11 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 340 500 0 0 {name=l41 lab=nref_int}
C {lab_pin.sym} 380 470 0 1 {name=l42 lab=nref_int}
C {lab_pin.sym} 380 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 500 0 1 {name=l44 lab=vss}
T {sink mirror diode} 320 545 0 0 0.15 0.15 {}
C {nfet.sym} 720 500 0 0 {name=MN12 model=nmos_lvt l=40n nfin=11}
C {lab_pin.sym} 700 500 0 0 {name=l45 lab=nref_int}
C {lab_pin.sym} 740 470 0 1 {name=l46 lab=sink_int}
C {lab_pin.sym} 740 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 740 500 0 1 {name=l48 lab=vss}
T {sink, I_i = feed x 11/12} 680 545 0 0 0.15 0.15 {}
C {nfet.sym} 1080 500 0 0 {name=MN13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1060 500 0 0 {name=l49 lab=up}
C {lab_pin.sym} 1100 470 0 1 {name=l50 lab=vctl}
C {lab_pin.sym} 1100 530 0 1 {name=l51 lab=sink_int}
C {lab_pin.sym} 1100 500 0 1 {name=l52 lab=vss}
T {up sinks, since a lower vctl speeds the ring} 1040 545 0 0 0.15 0.15 {}
C {nfet.sym} 1440 500 0 0 {name=MN14 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1420 500 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 1460 470 0 1 {name=l54 lab=rep_int}
C {lab_pin.sym} 1460 530 0 1 {name=l55 lab=sink_int}
C {lab_pin.sym} 1460 500 0 1 {name=l56 lab=vss}
T {steers idle sink current into the replica node} 1400 545 0 0 0.15 0.15 {}
C {pfet.sym} 1800 500 0 0 {name=MP12 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1780 500 0 0 {name=l57 lab=pref}
C {lab_pin.sym} 1820 470 0 1 {name=l58 lab=source_int}
C {lab_pin.sym} 1820 530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l60 lab=vdd}
T {fixed source share, kept below the sink at every corner} 1760 545 0 0 0.15 0.15 {}
C {pfet.sym} 0 700 0 0 {name=MP13 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -20 700 0 0 {name=l61 lab=trim_int}
C {lab_pin.sym} 20 670 0 1 {name=l62 lab=source_int}
C {lab_pin.sym} 20 730 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l64 lab=vdd}
T {trim share, amplifier closes the gap to the sink} -40 745 0 0 0.15 0.15 {}
C {pfet.sym} 360 700 0 0 {name=MP14 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 340 700 0 0 {name=l65 lab=dnb}
C {lab_pin.sym} 380 670 0 1 {name=l66 lab=vctl}
C {lab_pin.sym} 380 730 0 1 {name=l67 lab=source_int}
C {lab_pin.sym} 380 700 0 1 {name=l68 lab=vdd}
T {dn sources, slvt for drive at the window bottom} 320 745 0 0 0.15 0.15 {}
C {pfet.sym} 720 700 0 0 {name=MP15 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 700 700 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 740 670 0 1 {name=l70 lab=rep_int}
C {lab_pin.sym} 740 730 0 1 {name=l71 lab=source_int}
C {lab_pin.sym} 740 700 0 1 {name=l72 lab=vdd}
T {steers idle source current into the replica node} 680 745 0 0 0.15 0.15 {}
C {nfet.sym} 1080 700 0 0 {name=MN15 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1060 700 0 0 {name=l73 lab=rep_int}
C {lab_pin.sym} 1100 670 0 1 {name=l74 lab=mirror_int}
C {lab_pin.sym} 1100 730 0 1 {name=l75 lab=tail_int}
C {lab_pin.sym} 1100 700 0 1 {name=l76 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input} 1040 745 0 0 0.15 0.15 {}
C {nfet.sym} 1440 700 0 0 {name=MN16 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1420 700 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 1460 670 0 1 {name=l78 lab=trim_int}
C {lab_pin.sym} 1460 730 0 1 {name=l79 lab=tail_int}
C {lab_pin.sym} 1460 700 0 1 {name=l80 lab=vss}
T {amplifier input, matched} 1400 745 0 0 0.15 0.15 {}
C {pfet.sym} 1800 700 0 0 {name=MP16 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1780 700 0 0 {name=l81 lab=mirror_int}
C {lab_pin.sym} 1820 670 0 1 {name=l82 lab=mirror_int}
C {lab_pin.sym} 1820 730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l84 lab=vdd}
T {load diode, long for gain} 1760 745 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=MP17 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} -20 900 0 0 {name=l85 lab=mirror_int}
C {lab_pin.sym} 20 870 0 1 {name=l86 lab=trim_int}
C {lab_pin.sym} 20 930 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l88 lab=vdd}
T {load mirror} -40 945 0 0 0.15 0.15 {}
C {nfet.sym} 360 900 0 0 {name=MN17 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 900 0 0 {name=l89 lab=nref_int}
C {lab_pin.sym} 380 870 0 1 {name=l90 lab=tail_int}
C {lab_pin.sym} 380 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 380 900 0 1 {name=l92 lab=vss}
T {tail of about 2 uA, slow on purpose} 320 945 0 0 0.15 0.15 {}
C {cap.sym} 720 900 0 0 {name=C11 value=\{3p*cap_scale\}}
C {lab_pin.sym} 720 870 0 1 {name=l93 lab=trim_int}
C {lab_pin.sym} 720 930 0 1 {name=l94 lab=vss}
T {dominant pole, slews slowly through one-sided pulses} 680 945 0 0 0.15 0.15 {}
C {cap.sym} 1080 900 0 0 {name=C12 value=\{0.1p*cap_scale\}}
C {lab_pin.sym} 1080 870 0 1 {name=l95 lab=rep_int}
C {lab_pin.sym} 1080 930 0 1 {name=l96 lab=vss}
T {replica node, keeps its pole above crossover} 1040 945 0 0 0.15 0.15 {}
T {---- proportional pump ----} -40 1010 0 0 0.25 0.25 {}
C {pfet.sym} 0 1100 0 0 {name=MP31 model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} -20 1100 0 0 {name=l97 lab=pref}
C {lab_pin.sym} 20 1070 0 1 {name=l98 lab=nref_prop}
C {lab_pin.sym} 20 1130 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l100 lab=vdd}
T {feeds the sink diode, 10 fins give I_p near 28 uA for the measured vbp gain} -40 1145 0 0 0.15 0.15 {}
C {nfet.sym} 360 1100 0 0 {name=MN31 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 340 1100 0 0 {name=l101 lab=nref_prop}
C {lab_pin.sym} 380 1070 0 1 {name=l102 lab=nref_prop}
C {lab_pin.sym} 380 1130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l104 lab=vss}
T {sink mirror diode} 320 1145 0 0 0.15 0.15 {}
C {nfet.sym} 720 1100 0 0 {name=MN32 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 700 1100 0 0 {name=l105 lab=nref_prop}
C {lab_pin.sym} 740 1070 0 1 {name=l106 lab=sink_prop}
C {lab_pin.sym} 740 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l108 lab=vss}
T {sink, I_p = feed x 8/8} 680 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1100 0 0 {name=MN33 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 1100 0 0 {name=l109 lab=up}
C {lab_pin.sym} 1100 1070 0 1 {name=l110 lab=vbp}
C {lab_pin.sym} 1100 1130 0 1 {name=l111 lab=sink_prop}
C {lab_pin.sym} 1100 1100 0 1 {name=l112 lab=vss}
T {up sinks, since a lower vctl speeds the ring} 1040 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1100 0 0 {name=MN34 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1420 1100 0 0 {name=l113 lab=upb}
C {lab_pin.sym} 1460 1070 0 1 {name=l114 lab=rep_prop}
C {lab_pin.sym} 1460 1130 0 1 {name=l115 lab=sink_prop}
C {lab_pin.sym} 1460 1100 0 1 {name=l116 lab=vss}
T {steers idle sink current into the replica node} 1400 1145 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1100 0 0 {name=MP32 model=pmos_lvt l=40n nfin=7}
C {lab_pin.sym} 1780 1100 0 0 {name=l117 lab=pref}
C {lab_pin.sym} 1820 1070 0 1 {name=l118 lab=source_prop}
C {lab_pin.sym} 1820 1130 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 1100 0 1 {name=l120 lab=vdd}
T {fixed source share, kept below the sink at every corner} 1760 1145 0 0 0.15 0.15 {}
C {pfet.sym} 0 1300 0 0 {name=MP33 model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} -20 1300 0 0 {name=l121 lab=trim_prop}
C {lab_pin.sym} 20 1270 0 1 {name=l122 lab=source_prop}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
T {trim share, amplifier closes the gap to the sink} -40 1345 0 0 0.15 0.15 {}
C {pfet.sym} 360 1300 0 0 {name=MP34 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 340 1300 0 0 {name=l125 lab=dnb}
C {lab_pin.sym} 380 1270 0 1 {name=l126 lab=vbp}
C {lab_pin.sym} 380 1330 0 1 {name=l127 lab=source_prop}
C {lab_pin.sym} 380 1300 0 1 {name=l128 lab=vdd}
T {dn sources, slvt for drive at the window bottom} 320 1345 0 0 0.15 0.15 {}
C {pfet.sym} 720 1300 0 0 {name=MP35 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 700 1300 0 0 {name=l129 lab=dn}
C {lab_pin.sym} 740 1270 0 1 {name=l130 lab=rep_prop}
C {lab_pin.sym} 740 1330 0 1 {name=l131 lab=source_prop}
C {lab_pin.sym} 740 1300 0 1 {name=l132 lab=vdd}
T {steers idle source current into the replica node} 680 1345 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1300 0 0 {name=MN35 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1060 1300 0 0 {name=l133 lab=rep_prop}
C {lab_pin.sym} 1100 1270 0 1 {name=l134 lab=mirror_prop}
C {lab_pin.sym} 1100 1330 0 1 {name=l135 lab=tail_prop}
C {lab_pin.sym} 1100 1300 0 1 {name=l136 lab=vss}
T {amplifier input, slvt to work at a 0.25 V input} 1040 1345 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1300 0 0 {name=MN36 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1420 1300 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1460 1270 0 1 {name=l138 lab=trim_prop}
C {lab_pin.sym} 1460 1330 0 1 {name=l139 lab=tail_prop}
C {lab_pin.sym} 1460 1300 0 1 {name=l140 lab=vss}
T {amplifier input, matched} 1400 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1300 0 0 {name=MP36 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1780 1300 0 0 {name=l141 lab=mirror_prop}
C {lab_pin.sym} 1820 1270 0 1 {name=l142 lab=mirror_prop}
C {lab_pin.sym} 1820 1330 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l144 lab=vdd}
T {load diode, long for gain} 1760 1345 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=MP37 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} -20 1500 0 0 {name=l145 lab=mirror_prop}
C {lab_pin.sym} 20 1470 0 1 {name=l146 lab=trim_prop}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=vdd}
T {load mirror} -40 1545 0 0 0.15 0.15 {}
C {nfet.sym} 360 1500 0 0 {name=MN37 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 1500 0 0 {name=l149 lab=nref_int}
C {lab_pin.sym} 380 1470 0 1 {name=l150 lab=tail_prop}
C {lab_pin.sym} 380 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 380 1500 0 1 {name=l152 lab=vss}
T {tail of about 2 uA, slow on purpose} 320 1545 0 0 0.15 0.15 {}
C {cap.sym} 720 1500 0 0 {name=C31 value=\{2p*cap_scale\}}
C {lab_pin.sym} 720 1470 0 1 {name=l153 lab=trim_prop}
C {lab_pin.sym} 720 1530 0 1 {name=l154 lab=vss}
T {dominant pole, slews slowly through one-sided pulses} 680 1545 0 0 0.15 0.15 {}
C {cap.sym} 1080 1500 0 0 {name=C32 value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 1080 1470 0 1 {name=l155 lab=rep_prop}
C {lab_pin.sym} 1080 1530 0 1 {name=l156 lab=vss}
T {replica node, keeps its pole above crossover} 1040 1545 0 0 0.15 0.15 {}
T {---- hold switch and centre generator ----} -40 1610 0 0 0.25 0.25 {}
C {pfet.sym} 0 1700 0 0 {name=MP50 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1700 0 0 {name=l157 lab=hold}
C {lab_pin.sym} 20 1670 0 1 {name=l158 lab=holdb}
C {lab_pin.sym} 20 1730 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l160 lab=vdd}
T {hold inverter} -40 1745 0 0 0.15 0.15 {}
C {nfet.sym} 360 1700 0 0 {name=MN50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1700 0 0 {name=l161 lab=hold}
C {lab_pin.sym} 380 1670 0 1 {name=l162 lab=holdb}
C {lab_pin.sym} 380 1730 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 380 1700 0 1 {name=l164 lab=vss}
T {hold inverter} 320 1745 0 0 0.15 0.15 {}
C {nfet.sym} 720 1700 0 0 {name=MN51 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 700 1700 0 0 {name=l165 lab=hold}
C {lab_pin.sym} 740 1670 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 740 1730 0 1 {name=l167 lab=centre}
C {lab_pin.sym} 740 1700 0 1 {name=l168 lab=vss}
T {upper half, gate at vdd acts as a diode} 680 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1700 0 0 {name=MN52 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1060 1700 0 0 {name=l169 lab=centre_gate}
C {lab_pin.sym} 1100 1670 0 1 {name=l170 lab=centre}
C {lab_pin.sym} 1100 1730 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1100 1700 0 1 {name=l172 lab=vss}
T {lower half, mirror image of MN51} 1040 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1700 0 0 {name=MN53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1700 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 1460 1670 0 1 {name=l174 lab=centre}
C {lab_pin.sym} 1460 1730 0 1 {name=l175 lab=centre_gate}
C {lab_pin.sym} 1460 1700 0 1 {name=l176 lab=vss}
T {closes the lower half's diode while holding} 1400 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1700 0 0 {name=MN54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 1700 0 0 {name=l177 lab=holdb}
C {lab_pin.sym} 1820 1670 0 1 {name=l178 lab=centre_gate}
C {lab_pin.sym} 1820 1730 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1820 1700 0 1 {name=l180 lab=vss}
T {turns the lower half off after hold} 1760 1745 0 0 0.15 0.15 {}
C {nfet.sym} 0 1900 0 0 {name=MN55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1900 0 0 {name=l181 lab=holdb}
C {lab_pin.sym} 20 1870 0 1 {name=l182 lab=rep_int}
C {lab_pin.sym} 20 1930 0 1 {name=l183 lab=centre}
C {lab_pin.sym} 20 1900 0 1 {name=l184 lab=vss}
T {parks the idle centre at vctl, so the switch leaks nothing} -40 1945 0 0 0.15 0.15 {}
C {nfet.sym} 360 1900 0 0 {name=MN56 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 340 1900 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 380 1870 0 1 {name=l186 lab=vctl}
C {lab_pin.sym} 380 1930 0 1 {name=l187 lab=centre}
C {lab_pin.sym} 380 1900 0 1 {name=l188 lab=vss}
T {hold switch, sized with MN51 for 64 ns settling} 320 1945 0 0 0.15 0.15 {}
C {pfet.sym} 720 1900 0 0 {name=MP56 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 700 1900 0 0 {name=l189 lab=holdb}
C {lab_pin.sym} 740 1870 0 1 {name=l190 lab=vctl}
C {lab_pin.sym} 740 1930 0 1 {name=l191 lab=centre}
C {lab_pin.sym} 740 1900 0 1 {name=l192 lab=vdd}
T {hold switch, matched to MN56} 680 1945 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 2010 0 0 0.25 0.25 {}
C {cap.sym} 0 2100 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 2070 0 1 {name=l193 lab=vbp}
C {lab_pin.sym} 0 2130 0 1 {name=l194 lab=vss}
C {cap.sym} 360 2100 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 2070 0 1 {name=l195 lab=vctl}
C {lab_pin.sym} 360 2130 0 1 {name=l196 lab=vss}
C {cap.sym} 720 2100 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 2070 0 1 {name=l197 lab=centre}
C {lab_pin.sym} 720 2130 0 1 {name=l198 lab=vss}
C {cap.sym} 1080 2100 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 2070 0 1 {name=l199 lab=centre_gate}
C {lab_pin.sym} 1080 2130 0 1 {name=l200 lab=vss}
C {cap.sym} 1440 2100 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 2070 0 1 {name=l201 lab=holdb}
C {lab_pin.sym} 1440 2130 0 1 {name=l202 lab=vss}
C {cap.sym} 1800 2100 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 2070 0 1 {name=l203 lab=leg0}
C {lab_pin.sym} 1800 2130 0 1 {name=l204 lab=vss}
C {cap.sym} 0 2300 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 2270 0 1 {name=l205 lab=leg1}
C {lab_pin.sym} 0 2330 0 1 {name=l206 lab=vss}
C {cap.sym} 360 2300 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 2270 0 1 {name=l207 lab=leg2}
C {lab_pin.sym} 360 2330 0 1 {name=l208 lab=vss}
C {cap.sym} 720 2300 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 2270 0 1 {name=l209 lab=leg4}
C {lab_pin.sym} 720 2330 0 1 {name=l210 lab=vss}
C {cap.sym} 1080 2300 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 2270 0 1 {name=l211 lab=mirror_int}
C {lab_pin.sym} 1080 2330 0 1 {name=l212 lab=vss}
C {cap.sym} 1440 2300 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 2270 0 1 {name=l213 lab=mirror_prop}
C {lab_pin.sym} 1440 2330 0 1 {name=l214 lab=vss}
C {cap.sym} 1800 2300 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 2270 0 1 {name=l215 lab=nref_int}
C {lab_pin.sym} 1800 2330 0 1 {name=l216 lab=vss}
C {cap.sym} 0 2500 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 2470 0 1 {name=l217 lab=nref_prop}
C {lab_pin.sym} 0 2530 0 1 {name=l218 lab=vss}
C {cap.sym} 360 2500 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 2470 0 1 {name=l219 lab=pref}
C {lab_pin.sym} 360 2530 0 1 {name=l220 lab=vss}
C {cap.sym} 720 2500 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 2470 0 1 {name=l221 lab=rep_int}
C {lab_pin.sym} 720 2530 0 1 {name=l222 lab=vss}
C {cap.sym} 1080 2500 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 2470 0 1 {name=l223 lab=rep_prop}
C {lab_pin.sym} 1080 2530 0 1 {name=l224 lab=vss}
C {cap.sym} 1440 2500 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 2470 0 1 {name=l225 lab=sink_int}
C {lab_pin.sym} 1440 2530 0 1 {name=l226 lab=vss}
C {cap.sym} 1800 2500 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 2470 0 1 {name=l227 lab=sink_prop}
C {lab_pin.sym} 1800 2530 0 1 {name=l228 lab=vss}
C {cap.sym} 0 2700 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 2670 0 1 {name=l229 lab=source_int}
C {lab_pin.sym} 0 2730 0 1 {name=l230 lab=vss}
C {cap.sym} 360 2700 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 2670 0 1 {name=l231 lab=source_prop}
C {lab_pin.sym} 360 2730 0 1 {name=l232 lab=vss}
C {cap.sym} 720 2700 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 2670 0 1 {name=l233 lab=tail_int}
C {lab_pin.sym} 720 2730 0 1 {name=l234 lab=vss}
C {cap.sym} 1080 2700 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 2670 0 1 {name=l235 lab=tail_prop}
C {lab_pin.sym} 1080 2730 0 1 {name=l236 lab=vss}
C {cap.sym} 1440 2700 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 2670 0 1 {name=l237 lab=trim_int}
C {lab_pin.sym} 1440 2730 0 1 {name=l238 lab=vss}
C {cap.sym} 1800 2700 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 2670 0 1 {name=l239 lab=trim_prop}
C {lab_pin.sym} 1800 2730 0 1 {name=l240 lab=vss}
