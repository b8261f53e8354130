v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {vctl_mon            vctl window comparators sampled on ref_clk} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=vctl}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=clk}
C {opin.sym} 240 -120 0 0 {name=p3 lab=hi}
C {opin.sym} 360 -120 0 0 {name=p4 lab=lo}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=vss}
T {---- clock buffer ----} -40 10 0 0 0.25 0.25 {}
C {pfet.sym} 0 100 0 0 {name=MPC1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {small load on ref_clk} -40 145 0 0 0.15 0.15 {}
C {nfet.sym} 360 100 0 0 {name=MNC1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 380 70 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=vss}
T {small load on ref_clk} 320 145 0 0 0.15 0.15 {}
C {pfet.sym} 720 100 0 0 {name=MPC2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 740 70 0 1 {name=l10 lab=clki}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vdd}
T {drives both flip-flops, 16 fins} 680 145 0 0 0.15 0.15 {}
C {nfet.sym} 1080 100 0 0 {name=MNC2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 100 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 1100 70 0 1 {name=l14 lab=clki}
C {lab_pin.sym} 1100 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 100 0 1 {name=l16 lab=vss}
T {drives both flip-flops, 16 fins} 1040 145 0 0 0.15 0.15 {}
T {---- reference divider ----} -40 210 0 0 0.25 0.25 {}
T {The kit has no resistor, so ideal resistors stand in for it. Taps near 5/7, 4/7, 3/7 and 2/7 of vdd give ref_hi, vbp, vbn and ref_lo.} -40 235 0 0 0.15 0.15 {}
C {resistor.sym} 0 300 0 0 {name=R1 value=40.5k}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=ref_hi}
T {1.25 % long, which centres the comparators' own offsets of about +1.9 mV (hi) and +0.8 mV (lo) at ss} -40 345 0 0 0.15 0.15 {}
C {resistor.sym} 360 300 0 0 {name=R2 value=20k}
C {lab_pin.sym} 360 270 0 1 {name=l19 lab=ref_hi}
C {lab_pin.sym} 360 330 0 1 {name=l20 lab=vbp}
T {lo tail bias tap} 320 345 0 0 0.15 0.15 {}
C {resistor.sym} 720 300 0 0 {name=R3 value=20k}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 720 330 0 1 {name=l22 lab=vbn}
T {hi tail bias tap} 680 345 0 0 0.15 0.15 {}
C {resistor.sym} 1080 300 0 0 {name=R4 value=20k}
C {lab_pin.sym} 1080 270 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1080 330 0 1 {name=l24 lab=ref_lo}
C {resistor.sym} 1440 300 0 0 {name=R5 value=40k}
C {lab_pin.sym} 1440 270 0 1 {name=l25 lab=ref_lo}
C {lab_pin.sym} 1440 330 0 1 {name=l26 lab=vss}
T {---- hi comparator ----} -40 410 0 0 0.25 0.25 {}
C {nfet.sym} 0 500 0 0 {name=MNHT_1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -20 500 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l28 lab=htail}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=mnht_1}
C {lab_pin.sym} 20 500 0 1 {name=l30 lab=vss}
T {tail, 4 x 20 nm from its divider tap, about 9 uA at tt so the comparator keeps up with the ramp at ss and -40 degC} -40 545 0 0 0.15 0.15 {}
C {nfet.sym} 360 500 0 0 {name=MNHT_2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 500 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 380 470 0 1 {name=l32 lab=mnht_1}
C {lab_pin.sym} 380 530 0 1 {name=l33 lab=mnht_2}
C {lab_pin.sym} 380 500 0 1 {name=l34 lab=vss}
T {tail stack} 320 545 0 0 0.15 0.15 {}
C {nfet.sym} 720 500 0 0 {name=MNHT_3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 500 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 740 470 0 1 {name=l36 lab=mnht_2}
C {lab_pin.sym} 740 530 0 1 {name=l37 lab=mnht_3}
C {lab_pin.sym} 740 500 0 1 {name=l38 lab=vss}
T {tail stack} 680 545 0 0 0.15 0.15 {}
C {nfet.sym} 1080 500 0 0 {name=MNHT_4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1060 500 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1100 470 0 1 {name=l40 lab=mnht_3}
C {lab_pin.sym} 1100 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1100 500 0 1 {name=l42 lab=vss}
T {tail stack} 1040 545 0 0 0.15 0.15 {}
C {nfet.sym} 1440 500 0 0 {name=MNH1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1420 500 0 0 {name=l43 lab=vctl}
C {lab_pin.sym} 1460 470 0 1 {name=l44 lab=hd1}
C {lab_pin.sym} 1460 530 0 1 {name=l45 lab=htail}
C {lab_pin.sym} 1460 500 0 1 {name=l46 lab=vss}
T {input pair, 128 fins for offset} 1400 545 0 0 0.15 0.15 {}
C {nfet.sym} 1800 500 0 0 {name=MNH2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1780 500 0 0 {name=l47 lab=ref_hi}
C {lab_pin.sym} 1820 470 0 1 {name=l48 lab=hout1}
C {lab_pin.sym} 1820 530 0 1 {name=l49 lab=htail}
C {lab_pin.sym} 1820 500 0 1 {name=l50 lab=vss}
T {input pair, 128 fins for offset} 1760 545 0 0 0.15 0.15 {}
C {pfet.sym} 0 700 0 0 {name=MPH3_1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} -20 700 0 0 {name=l51 lab=hd1}
C {lab_pin.sym} 20 670 0 1 {name=l52 lab=hd1}
C {lab_pin.sym} 20 730 0 1 {name=l53 lab=mph3_1}
C {lab_pin.sym} 20 700 0 1 {name=l54 lab=vdd}
T {mirror diode, 2 x 20 nm, 64 fins for offset} -40 745 0 0 0.15 0.15 {}
C {pfet.sym} 360 700 0 0 {name=MPH3_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 340 700 0 0 {name=l55 lab=hd1}
C {lab_pin.sym} 380 670 0 1 {name=l56 lab=mph3_1}
C {lab_pin.sym} 380 730 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 380 700 0 1 {name=l58 lab=vdd}
T {mirror diode stack} 320 745 0 0 0.15 0.15 {}
C {pfet.sym} 720 700 0 0 {name=MPH4_1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 700 700 0 0 {name=l59 lab=hd1}
C {lab_pin.sym} 740 670 0 1 {name=l60 lab=hout1}
C {lab_pin.sym} 740 730 0 1 {name=l61 lab=mph4_1}
C {lab_pin.sym} 740 700 0 1 {name=l62 lab=vdd}
T {mirror output, matches MPH3} 680 745 0 0 0.15 0.15 {}
C {pfet.sym} 1080 700 0 0 {name=MPH4_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1060 700 0 0 {name=l63 lab=hd1}
C {lab_pin.sym} 1100 670 0 1 {name=l64 lab=mph4_1}
C {lab_pin.sym} 1100 730 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 700 0 1 {name=l66 lab=vdd}
T {mirror output stack} 1040 745 0 0 0.15 0.15 {}
C {pfet.sym} 1440 700 0 0 {name=MPH5_1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 700 0 0 {name=l67 lab=hout1}
C {lab_pin.sym} 1460 670 0 1 {name=l68 lab=hout2}
C {lab_pin.sym} 1460 730 0 1 {name=l69 lab=mph5_1}
C {lab_pin.sym} 1460 700 0 1 {name=l70 lab=vdd}
T {second stage, half of MPH3, so it carries a quarter of the tail at balance} 1400 745 0 0 0.15 0.15 {}
C {pfet.sym} 1800 700 0 0 {name=MPH5_2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1780 700 0 0 {name=l71 lab=hout1}
C {lab_pin.sym} 1820 670 0 1 {name=l72 lab=mph5_1}
C {lab_pin.sym} 1820 730 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l74 lab=vdd}
T {second stage stack} 1760 745 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=MNH6_1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 20 870 0 1 {name=l76 lab=hout2}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=mnh6_1}
C {lab_pin.sym} 20 900 0 1 {name=l78 lab=vss}
T {second-stage load, a quarter of the tail} -40 945 0 0 0.15 0.15 {}
C {nfet.sym} 360 900 0 0 {name=MNH6_2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 900 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 380 870 0 1 {name=l80 lab=mnh6_1}
C {lab_pin.sym} 380 930 0 1 {name=l81 lab=mnh6_2}
C {lab_pin.sym} 380 900 0 1 {name=l82 lab=vss}
T {load stack} 320 945 0 0 0.15 0.15 {}
C {nfet.sym} 720 900 0 0 {name=MNH6_3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 900 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 740 870 0 1 {name=l84 lab=mnh6_2}
C {lab_pin.sym} 740 930 0 1 {name=l85 lab=mnh6_3}
C {lab_pin.sym} 740 900 0 1 {name=l86 lab=vss}
T {load stack} 680 945 0 0 0.15 0.15 {}
C {nfet.sym} 1080 900 0 0 {name=MNH6_4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 900 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 1100 870 0 1 {name=l88 lab=mnh6_3}
C {lab_pin.sym} 1100 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1100 900 0 1 {name=l90 lab=vss}
T {load stack} 1040 945 0 0 0.15 0.15 {}
C {pfet.sym} 1440 900 0 0 {name=MPH7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 900 0 0 {name=l91 lab=hout2}
C {lab_pin.sym} 1460 870 0 1 {name=l92 lab=hcmp}
C {lab_pin.sym} 1460 930 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1460 900 0 1 {name=l94 lab=vdd}
T {restores full swing, high above ref_hi} 1400 945 0 0 0.15 0.15 {}
C {nfet.sym} 1800 900 0 0 {name=MNH7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 900 0 0 {name=l95 lab=hout2}
C {lab_pin.sym} 1820 870 0 1 {name=l96 lab=hcmp}
C {lab_pin.sym} 1820 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l98 lab=vss}
T {restores full swing} 1760 945 0 0 0.15 0.15 {}
T {---- hi flip-flop ----} -40 1010 0 0 0.25 0.25 {}
T {TSPC, so hi changes only just after the rising clk edge and holds for the cycle} -40 1035 0 0 0.15 0.15 {}
C {pfet.sym} 0 1100 0 0 {name=MPHF1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1100 0 0 {name=l99 lab=hcmp}
C {lab_pin.sym} 20 1070 0 1 {name=l100 lab=mphf1}
C {lab_pin.sym} 20 1130 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l102 lab=vdd}
T {input stage} -40 1145 0 0 0.15 0.15 {}
C {pfet.sym} 360 1100 0 0 {name=MPHF2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1100 0 0 {name=l103 lab=clki}
C {lab_pin.sym} 380 1070 0 1 {name=l104 lab=hfa}
C {lab_pin.sym} 380 1130 0 1 {name=l105 lab=mphf1}
C {lab_pin.sym} 380 1100 0 1 {name=l106 lab=vdd}
T {open while clk is low} 320 1145 0 0 0.15 0.15 {}
C {nfet.sym} 720 1100 0 0 {name=MNHF3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1100 0 0 {name=l107 lab=hcmp}
C {lab_pin.sym} 740 1070 0 1 {name=l108 lab=hfa}
C {lab_pin.sym} 740 1130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l110 lab=vss}
T {input stage} 680 1145 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1100 0 0 {name=MPHF4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1100 0 0 {name=l111 lab=clki}
C {lab_pin.sym} 1100 1070 0 1 {name=l112 lab=hfb}
C {lab_pin.sym} 1100 1130 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1100 1100 0 1 {name=l114 lab=vdd}
T {precharge while clk is low} 1040 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1100 0 0 {name=MNHF5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1100 0 0 {name=l115 lab=hfa}
C {lab_pin.sym} 1460 1070 0 1 {name=l116 lab=hfb}
C {lab_pin.sym} 1460 1130 0 1 {name=l117 lab=mnhf5}
C {lab_pin.sym} 1460 1100 0 1 {name=l118 lab=vss}
T {evaluate} 1400 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1100 0 0 {name=MNHF6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1100 0 0 {name=l119 lab=clki}
C {lab_pin.sym} 1820 1070 0 1 {name=l120 lab=mnhf5}
C {lab_pin.sym} 1820 1130 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l122 lab=vss}
T {clocked foot} 1760 1145 0 0 0.15 0.15 {}
C {pfet.sym} 0 1300 0 0 {name=MPHF7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=hfb}
C {lab_pin.sym} 20 1270 0 1 {name=l124 lab=hfqb}
C {lab_pin.sym} 20 1330 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l126 lab=vdd}
T {output stage} -40 1345 0 0 0.15 0.15 {}
C {nfet.sym} 360 1300 0 0 {name=MNHF8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1300 0 0 {name=l127 lab=clki}
C {lab_pin.sym} 380 1270 0 1 {name=l128 lab=hfqb}
C {lab_pin.sym} 380 1330 0 1 {name=l129 lab=mnhf8}
C {lab_pin.sym} 380 1300 0 1 {name=l130 lab=vss}
T {clocked foot} 320 1345 0 0 0.15 0.15 {}
C {nfet.sym} 720 1300 0 0 {name=MNHF9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1300 0 0 {name=l131 lab=hfb}
C {lab_pin.sym} 740 1270 0 1 {name=l132 lab=mnhf8}
C {lab_pin.sym} 740 1330 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l134 lab=vss}
T {output stage} 680 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1300 0 0 {name=MPHF10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1300 0 0 {name=l135 lab=hfqb}
C {lab_pin.sym} 1100 1270 0 1 {name=l136 lab=hi}
C {lab_pin.sym} 1100 1330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1100 1300 0 1 {name=l138 lab=vdd}
T {drives the synchroniser flip-flop} 1040 1345 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1300 0 0 {name=MNHF11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1300 0 0 {name=l139 lab=hfqb}
C {lab_pin.sym} 1460 1270 0 1 {name=l140 lab=hi}
C {lab_pin.sym} 1460 1330 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=l142 lab=vss}
T {drives the synchroniser flip-flop} 1400 1345 0 0 0.15 0.15 {}
T {---- lo comparator ----} -40 1410 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=MPLT_1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} -20 1500 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 20 1470 0 1 {name=l144 lab=ltail}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=mplt_1}
C {lab_pin.sym} 20 1500 0 1 {name=l146 lab=vdd}
T {tail, 4 x 20 nm from its divider tap, about 9 uA at tt so the comparator keeps up with the ramp at ss and -40 degC} -40 1545 0 0 0.15 0.15 {}
C {pfet.sym} 360 1500 0 0 {name=MPLT_2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 1500 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 380 1470 0 1 {name=l148 lab=mplt_1}
C {lab_pin.sym} 380 1530 0 1 {name=l149 lab=mplt_2}
C {lab_pin.sym} 380 1500 0 1 {name=l150 lab=vdd}
T {tail stack} 320 1545 0 0 0.15 0.15 {}
C {pfet.sym} 720 1500 0 0 {name=MPLT_3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 1500 0 0 {name=l151 lab=vbp}
C {lab_pin.sym} 740 1470 0 1 {name=l152 lab=mplt_2}
C {lab_pin.sym} 740 1530 0 1 {name=l153 lab=mplt_3}
C {lab_pin.sym} 740 1500 0 1 {name=l154 lab=vdd}
T {tail stack} 680 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1500 0 0 {name=MPLT_4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1060 1500 0 0 {name=l155 lab=vbp}
C {lab_pin.sym} 1100 1470 0 1 {name=l156 lab=mplt_3}
C {lab_pin.sym} 1100 1530 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1100 1500 0 1 {name=l158 lab=vdd}
T {tail stack} 1040 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1500 0 0 {name=MPL1 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1420 1500 0 0 {name=l159 lab=vctl}
C {lab_pin.sym} 1460 1470 0 1 {name=l160 lab=ld1}
C {lab_pin.sym} 1460 1530 0 1 {name=l161 lab=ltail}
C {lab_pin.sym} 1460 1500 0 1 {name=l162 lab=vdd}
T {PMOS pair, since vctl near 0.2 V is below an NMOS threshold; 128 fins for offset} 1400 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1500 0 0 {name=MPL2 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1780 1500 0 0 {name=l163 lab=ref_lo}
C {lab_pin.sym} 1820 1470 0 1 {name=l164 lab=lout1}
C {lab_pin.sym} 1820 1530 0 1 {name=l165 lab=ltail}
C {lab_pin.sym} 1820 1500 0 1 {name=l166 lab=vdd}
T {input pair, 128 fins for offset} 1760 1545 0 0 0.15 0.15 {}
C {nfet.sym} 0 1700 0 0 {name=MNL3_1 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} -20 1700 0 0 {name=l167 lab=ld1}
C {lab_pin.sym} 20 1670 0 1 {name=l168 lab=ld1}
C {lab_pin.sym} 20 1730 0 1 {name=l169 lab=mnl3_1}
C {lab_pin.sym} 20 1700 0 1 {name=l170 lab=vss}
T {mirror diode, 2 x 20 nm, 64 fins for offset} -40 1745 0 0 0.15 0.15 {}
C {nfet.sym} 360 1700 0 0 {name=MNL3_2 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 340 1700 0 0 {name=l171 lab=ld1}
C {lab_pin.sym} 380 1670 0 1 {name=l172 lab=mnl3_1}
C {lab_pin.sym} 380 1730 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 380 1700 0 1 {name=l174 lab=vss}
T {mirror diode stack} 320 1745 0 0 0.15 0.15 {}
C {nfet.sym} 720 1700 0 0 {name=MNL4_1 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 700 1700 0 0 {name=l175 lab=ld1}
C {lab_pin.sym} 740 1670 0 1 {name=l176 lab=lout1}
C {lab_pin.sym} 740 1730 0 1 {name=l177 lab=mnl4_1}
C {lab_pin.sym} 740 1700 0 1 {name=l178 lab=vss}
T {mirror output, matches MNL3} 680 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1700 0 0 {name=MNL4_2 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1060 1700 0 0 {name=l179 lab=ld1}
C {lab_pin.sym} 1100 1670 0 1 {name=l180 lab=mnl4_1}
C {lab_pin.sym} 1100 1730 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1100 1700 0 1 {name=l182 lab=vss}
T {mirror output stack} 1040 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1700 0 0 {name=MNL5_1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 1700 0 0 {name=l183 lab=lout1}
C {lab_pin.sym} 1460 1670 0 1 {name=l184 lab=lout2}
C {lab_pin.sym} 1460 1730 0 1 {name=l185 lab=mnl5_1}
C {lab_pin.sym} 1460 1700 0 1 {name=l186 lab=vss}
T {second stage, half of MNL3, so it carries a quarter of the tail at balance} 1400 1745 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1700 0 0 {name=MNL5_2 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1780 1700 0 0 {name=l187 lab=lout1}
C {lab_pin.sym} 1820 1670 0 1 {name=l188 lab=mnl5_1}
C {lab_pin.sym} 1820 1730 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1820 1700 0 1 {name=l190 lab=vss}
T {second stage stack} 1760 1745 0 0 0.15 0.15 {}
C {pfet.sym} 0 1900 0 0 {name=MPL6_1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 1900 0 0 {name=l191 lab=vbp}
C {lab_pin.sym} 20 1870 0 1 {name=l192 lab=lout2}
C {lab_pin.sym} 20 1930 0 1 {name=l193 lab=mpl6_1}
C {lab_pin.sym} 20 1900 0 1 {name=l194 lab=vdd}
T {second-stage load, a quarter of the tail} -40 1945 0 0 0.15 0.15 {}
C {pfet.sym} 360 1900 0 0 {name=MPL6_2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 1900 0 0 {name=l195 lab=vbp}
C {lab_pin.sym} 380 1870 0 1 {name=l196 lab=mpl6_1}
C {lab_pin.sym} 380 1930 0 1 {name=l197 lab=mpl6_2}
C {lab_pin.sym} 380 1900 0 1 {name=l198 lab=vdd}
T {load stack} 320 1945 0 0 0.15 0.15 {}
C {pfet.sym} 720 1900 0 0 {name=MPL6_3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 1900 0 0 {name=l199 lab=vbp}
C {lab_pin.sym} 740 1870 0 1 {name=l200 lab=mpl6_2}
C {lab_pin.sym} 740 1930 0 1 {name=l201 lab=mpl6_3}
C {lab_pin.sym} 740 1900 0 1 {name=l202 lab=vdd}
T {load stack} 680 1945 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1900 0 0 {name=MPL6_4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 1900 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 1100 1870 0 1 {name=l204 lab=mpl6_3}
C {lab_pin.sym} 1100 1930 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1100 1900 0 1 {name=l206 lab=vdd}
T {load stack} 1040 1945 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1900 0 0 {name=MPL7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1900 0 0 {name=l207 lab=lout2}
C {lab_pin.sym} 1460 1870 0 1 {name=l208 lab=lcmpb}
C {lab_pin.sym} 1460 1930 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1460 1900 0 1 {name=l210 lab=vdd}
T {restores full swing, low below ref_lo} 1400 1945 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1900 0 0 {name=MNL7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1900 0 0 {name=l211 lab=lout2}
C {lab_pin.sym} 1820 1870 0 1 {name=l212 lab=lcmpb}
C {lab_pin.sym} 1820 1930 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1820 1900 0 1 {name=l214 lab=vss}
T {restores full swing} 1760 1945 0 0 0.15 0.15 {}
T {---- lo flip-flop ----} -40 2010 0 0 0.25 0.25 {}
C {pfet.sym} 0 2100 0 0 {name=MPLF1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2100 0 0 {name=l215 lab=lcmpb}
C {lab_pin.sym} 20 2070 0 1 {name=l216 lab=mplf1}
C {lab_pin.sym} 20 2130 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l218 lab=vdd}
T {input stage} -40 2145 0 0 0.15 0.15 {}
C {pfet.sym} 360 2100 0 0 {name=MPLF2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2100 0 0 {name=l219 lab=clki}
C {lab_pin.sym} 380 2070 0 1 {name=l220 lab=lfa}
C {lab_pin.sym} 380 2130 0 1 {name=l221 lab=mplf1}
C {lab_pin.sym} 380 2100 0 1 {name=l222 lab=vdd}
T {open while clk is low} 320 2145 0 0 0.15 0.15 {}
C {nfet.sym} 720 2100 0 0 {name=MNLF3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2100 0 0 {name=l223 lab=lcmpb}
C {lab_pin.sym} 740 2070 0 1 {name=l224 lab=lfa}
C {lab_pin.sym} 740 2130 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l226 lab=vss}
T {input stage} 680 2145 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2100 0 0 {name=MPLF4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2100 0 0 {name=l227 lab=clki}
C {lab_pin.sym} 1100 2070 0 1 {name=l228 lab=lfb}
C {lab_pin.sym} 1100 2130 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1100 2100 0 1 {name=l230 lab=vdd}
T {precharge while clk is low} 1040 2145 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2100 0 0 {name=MNLF5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2100 0 0 {name=l231 lab=lfa}
C {lab_pin.sym} 1460 2070 0 1 {name=l232 lab=lfb}
C {lab_pin.sym} 1460 2130 0 1 {name=l233 lab=mnlf5}
C {lab_pin.sym} 1460 2100 0 1 {name=l234 lab=vss}
T {evaluate} 1400 2145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 2100 0 0 {name=MNLF6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 2100 0 0 {name=l235 lab=clki}
C {lab_pin.sym} 1820 2070 0 1 {name=l236 lab=mnlf5}
C {lab_pin.sym} 1820 2130 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1820 2100 0 1 {name=l238 lab=vss}
T {clocked foot} 1760 2145 0 0 0.15 0.15 {}
C {pfet.sym} 0 2300 0 0 {name=MPLF7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2300 0 0 {name=l239 lab=lfb}
C {lab_pin.sym} 20 2270 0 1 {name=l240 lab=lfqb}
C {lab_pin.sym} 20 2330 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l242 lab=vdd}
T {output stage} -40 2345 0 0 0.15 0.15 {}
C {nfet.sym} 360 2300 0 0 {name=MNLF8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2300 0 0 {name=l243 lab=clki}
C {lab_pin.sym} 380 2270 0 1 {name=l244 lab=lfqb}
C {lab_pin.sym} 380 2330 0 1 {name=l245 lab=mnlf8}
C {lab_pin.sym} 380 2300 0 1 {name=l246 lab=vss}
T {clocked foot} 320 2345 0 0 0.15 0.15 {}
C {nfet.sym} 720 2300 0 0 {name=MNLF9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2300 0 0 {name=l247 lab=lfb}
C {lab_pin.sym} 740 2270 0 1 {name=l248 lab=mnlf8}
C {lab_pin.sym} 740 2330 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 740 2300 0 1 {name=l250 lab=vss}
T {output stage} 680 2345 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2300 0 0 {name=MPLF10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2300 0 0 {name=l251 lab=lfqb}
C {lab_pin.sym} 1100 2270 0 1 {name=l252 lab=lq}
C {lab_pin.sym} 1100 2330 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1100 2300 0 1 {name=l254 lab=vdd}
T {buffers the dynamic node} 1040 2345 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2300 0 0 {name=MNLF11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2300 0 0 {name=l255 lab=lfqb}
C {lab_pin.sym} 1460 2270 0 1 {name=l256 lab=lq}
C {lab_pin.sym} 1460 2330 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1460 2300 0 1 {name=l258 lab=vss}
T {buffers the dynamic node} 1400 2345 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2300 0 0 {name=MPLF12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 2300 0 0 {name=l259 lab=lq}
C {lab_pin.sym} 1820 2270 0 1 {name=l260 lab=lo}
C {lab_pin.sym} 1820 2330 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1820 2300 0 1 {name=l262 lab=vdd}
T {drives the synchroniser flip-flop} 1760 2345 0 0 0.15 0.15 {}
C {nfet.sym} 0 2500 0 0 {name=MNLF13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2500 0 0 {name=l263 lab=lq}
C {lab_pin.sym} 20 2470 0 1 {name=l264 lab=lo}
C {lab_pin.sym} 20 2530 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l266 lab=vss}
T {drives the synchroniser flip-flop} -40 2545 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 2610 0 0 0.25 0.25 {}
C {cap.sym} 0 2700 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 2670 0 1 {name=l267 lab=clkb}
C {lab_pin.sym} 0 2730 0 1 {name=l268 lab=vss}
C {cap.sym} 360 2700 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 2670 0 1 {name=l269 lab=clki}
C {lab_pin.sym} 360 2730 0 1 {name=l270 lab=vss}
C {cap.sym} 720 2700 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 2670 0 1 {name=l271 lab=ref_hi}
C {lab_pin.sym} 720 2730 0 1 {name=l272 lab=vss}
C {cap.sym} 1080 2700 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 2670 0 1 {name=l273 lab=vbp}
C {lab_pin.sym} 1080 2730 0 1 {name=l274 lab=vss}
C {cap.sym} 1440 2700 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 2670 0 1 {name=l275 lab=vbn}
C {lab_pin.sym} 1440 2730 0 1 {name=l276 lab=vss}
C {cap.sym} 1800 2700 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 2670 0 1 {name=l277 lab=ref_lo}
C {lab_pin.sym} 1800 2730 0 1 {name=l278 lab=vss}
C {cap.sym} 0 2900 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 2870 0 1 {name=l279 lab=htail}
C {lab_pin.sym} 0 2930 0 1 {name=l280 lab=vss}
C {cap.sym} 360 2900 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 2870 0 1 {name=l281 lab=hd1}
C {lab_pin.sym} 360 2930 0 1 {name=l282 lab=vss}
C {cap.sym} 720 2900 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 2870 0 1 {name=l283 lab=hout1}
C {lab_pin.sym} 720 2930 0 1 {name=l284 lab=vss}
C {cap.sym} 1080 2900 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 2870 0 1 {name=l285 lab=hout2}
C {lab_pin.sym} 1080 2930 0 1 {name=l286 lab=vss}
C {cap.sym} 1440 2900 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 2870 0 1 {name=l287 lab=hcmp}
C {lab_pin.sym} 1440 2930 0 1 {name=l288 lab=vss}
C {cap.sym} 1800 2900 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 2870 0 1 {name=l289 lab=hfa}
C {lab_pin.sym} 1800 2930 0 1 {name=l290 lab=vss}
C {cap.sym} 0 3100 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 3070 0 1 {name=l291 lab=hfb}
C {lab_pin.sym} 0 3130 0 1 {name=l292 lab=vss}
C {cap.sym} 360 3100 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 3070 0 1 {name=l293 lab=hfqb}
C {lab_pin.sym} 360 3130 0 1 {name=l294 lab=vss}
C {cap.sym} 720 3100 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 3070 0 1 {name=l295 lab=hi}
C {lab_pin.sym} 720 3130 0 1 {name=l296 lab=vss}
C {cap.sym} 1080 3100 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 3070 0 1 {name=l297 lab=ltail}
C {lab_pin.sym} 1080 3130 0 1 {name=l298 lab=vss}
C {cap.sym} 1440 3100 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 3070 0 1 {name=l299 lab=ld1}
C {lab_pin.sym} 1440 3130 0 1 {name=l300 lab=vss}
C {cap.sym} 1800 3100 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 3070 0 1 {name=l301 lab=lout1}
C {lab_pin.sym} 1800 3130 0 1 {name=l302 lab=vss}
C {cap.sym} 0 3300 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 3270 0 1 {name=l303 lab=lout2}
C {lab_pin.sym} 0 3330 0 1 {name=l304 lab=vss}
C {cap.sym} 360 3300 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 3270 0 1 {name=l305 lab=lcmpb}
C {lab_pin.sym} 360 3330 0 1 {name=l306 lab=vss}
C {cap.sym} 720 3300 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 3270 0 1 {name=l307 lab=lfa}
C {lab_pin.sym} 720 3330 0 1 {name=l308 lab=vss}
C {cap.sym} 1080 3300 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 3270 0 1 {name=l309 lab=lfb}
C {lab_pin.sym} 1080 3330 0 1 {name=l310 lab=vss}
C {cap.sym} 1440 3300 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 3270 0 1 {name=l311 lab=lfqb}
C {lab_pin.sym} 1440 3330 0 1 {name=l312 lab=vss}
C {cap.sym} 1800 3300 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 3270 0 1 {name=l313 lab=lq}
C {lab_pin.sym} 1800 3330 0 1 {name=l314 lab=vss}
C {cap.sym} 0 3500 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 0 3470 0 1 {name=l315 lab=lo}
C {lab_pin.sym} 0 3530 0 1 {name=l316 lab=vss}
