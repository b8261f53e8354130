v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {biasgen             replica bias with vbp half-buffer and start-up} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=vctl}
C {opin.sym} 120 -120 0 0 {name=p2 lab=vbp}
C {opin.sym} 240 -120 0 0 {name=p3 lab=vbn}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=band0}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=band1}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=band2}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=en}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=vss}
T {replica half-stage, loads gated by vctl} 0 0 0 0 0.25 0.25 {}
C {pfet.sym} 60 280 0 0 {name=MRLD_B model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 40 280 0 0 {name=l1 lab=rep}
C {lab_pin.sym} 80 250 0 1 {name=l2 lab=rep}
C {lab_pin.sym} 80 310 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 280 0 1 {name=l4 lab=vdd}
T {diode load, ring stage at 1/2} 20 325 0 0 0.15 0.15 {}
C {pfet.sym} 380 280 0 0 {name=MRLB_B model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 360 280 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 400 250 0 1 {name=l6 lab=rep}
C {lab_pin.sym} 400 310 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 400 280 0 1 {name=l8 lab=vdd}
T {bias load, ring stage at 1/2} 340 325 0 0 0.15 0.15 {}
C {nfet.sym} 60 440 0 0 {name=MRIN_B model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 40 440 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 410 0 1 {name=l10 lab=rep}
C {lab_pin.sym} 80 470 0 1 {name=l11 lab=rcs_b}
C {lab_pin.sym} 80 440 0 1 {name=l12 lab=vss}
T {input held on, ring stage at 1/2} 20 485 0 0 0.15 0.15 {}
C {nfet.sym} 380 600 0 0 {name=MRT_B model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 360 600 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 400 570 0 1 {name=l14 lab=rcs_b}
C {lab_pin.sym} 400 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 600 0 1 {name=l16 lab=vss}
T {tail, ring stage at 1/2} 340 645 0 0 0.15 0.15 {}
C {pfet.sym} 1820 120 0 0 {name=MRSP_1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1800 120 0 0 {name=l17 lab=band0b}
C {lab_pin.sym} 1840 90 0 1 {name=l18 lab=rtop_1}
C {lab_pin.sym} 1840 150 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1840 120 0 1 {name=l20 lab=vdd}
T {load switch, ring stage at 1/2} 1780 165 0 0 0.15 0.15 {}
C {nfet.sym} 1820 440 0 0 {name=MRSN_1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1800 440 0 0 {name=l21 lab=band0}
C {lab_pin.sym} 1840 410 0 1 {name=l22 lab=rcs_1}
C {lab_pin.sym} 1840 470 0 1 {name=l23 lab=rtl_1}
C {lab_pin.sym} 1840 440 0 1 {name=l24 lab=vss}
T {tail switch, ring stage at 1/2} 1780 485 0 0 0.15 0.15 {}
C {pfet.sym} 1180 280 0 0 {name=MRLD_1 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1160 280 0 0 {name=l25 lab=rep}
C {lab_pin.sym} 1200 250 0 1 {name=l26 lab=rep}
C {lab_pin.sym} 1200 310 0 1 {name=l27 lab=rtop_1}
C {lab_pin.sym} 1200 280 0 1 {name=l28 lab=vdd}
T {diode load, ring stage at 1/2} 1140 325 0 0 0.15 0.15 {}
C {pfet.sym} 1500 280 0 0 {name=MRLB_1 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1480 280 0 0 {name=l29 lab=vctl}
C {lab_pin.sym} 1520 250 0 1 {name=l30 lab=rep}
C {lab_pin.sym} 1520 310 0 1 {name=l31 lab=rtop_1}
C {lab_pin.sym} 1520 280 0 1 {name=l32 lab=vdd}
T {bias load, ring stage at 1/2} 1460 325 0 0 0.15 0.15 {}
C {nfet.sym} 1180 440 0 0 {name=MRIN_1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1160 440 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 410 0 1 {name=l34 lab=rep}
C {lab_pin.sym} 1200 470 0 1 {name=l35 lab=rcs_1}
C {lab_pin.sym} 1200 440 0 1 {name=l36 lab=vss}
T {input held on, ring stage at 1/2} 1140 485 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=MRT_1 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1480 600 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1520 570 0 1 {name=l38 lab=rtl_1}
C {lab_pin.sym} 1520 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l40 lab=vss}
T {tail, ring stage at 1/2} 1460 645 0 0 0.15 0.15 {}
C {pfet.sym} 2940 120 0 0 {name=MRSP_2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2920 120 0 0 {name=l41 lab=band1b}
C {lab_pin.sym} 2960 90 0 1 {name=l42 lab=rtop_2}
C {lab_pin.sym} 2960 150 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2960 120 0 1 {name=l44 lab=vdd}
T {load switch, ring stage at 1/2} 2900 165 0 0 0.15 0.15 {}
C {nfet.sym} 2940 440 0 0 {name=MRSN_2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2920 440 0 0 {name=l45 lab=band1}
C {lab_pin.sym} 2960 410 0 1 {name=l46 lab=rcs_2}
C {lab_pin.sym} 2960 470 0 1 {name=l47 lab=rtl_2}
C {lab_pin.sym} 2960 440 0 1 {name=l48 lab=vss}
T {tail switch, ring stage at 1/2} 2900 485 0 0 0.15 0.15 {}
C {pfet.sym} 2300 280 0 0 {name=MRLD_2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2280 280 0 0 {name=l49 lab=rep}
C {lab_pin.sym} 2320 250 0 1 {name=l50 lab=rep}
C {lab_pin.sym} 2320 310 0 1 {name=l51 lab=rtop_2}
C {lab_pin.sym} 2320 280 0 1 {name=l52 lab=vdd}
T {diode load, ring stage at 1/2} 2260 325 0 0 0.15 0.15 {}
C {pfet.sym} 2620 280 0 0 {name=MRLB_2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2600 280 0 0 {name=l53 lab=vctl}
C {lab_pin.sym} 2640 250 0 1 {name=l54 lab=rep}
C {lab_pin.sym} 2640 310 0 1 {name=l55 lab=rtop_2}
C {lab_pin.sym} 2640 280 0 1 {name=l56 lab=vdd}
T {bias load, ring stage at 1/2} 2580 325 0 0 0.15 0.15 {}
C {nfet.sym} 2300 440 0 0 {name=MRIN_2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2280 440 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 410 0 1 {name=l58 lab=rep}
C {lab_pin.sym} 2320 470 0 1 {name=l59 lab=rcs_2}
C {lab_pin.sym} 2320 440 0 1 {name=l60 lab=vss}
T {input held on, ring stage at 1/2} 2260 485 0 0 0.15 0.15 {}
C {nfet.sym} 2620 600 0 0 {name=MRT_2 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 2600 600 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 2640 570 0 1 {name=l62 lab=rtl_2}
C {lab_pin.sym} 2640 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2640 600 0 1 {name=l64 lab=vss}
T {tail, ring stage at 1/2} 2580 645 0 0 0.15 0.15 {}
C {pfet.sym} 4060 120 0 0 {name=MRSP_4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 4040 120 0 0 {name=l65 lab=band2b}
C {lab_pin.sym} 4080 90 0 1 {name=l66 lab=rtop_4}
C {lab_pin.sym} 4080 150 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4080 120 0 1 {name=l68 lab=vdd}
T {load switch, ring stage at 1/2} 4020 165 0 0 0.15 0.15 {}
C {nfet.sym} 4060 440 0 0 {name=MRSN_4 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 4040 440 0 0 {name=l69 lab=band2}
C {lab_pin.sym} 4080 410 0 1 {name=l70 lab=rcs_4}
C {lab_pin.sym} 4080 470 0 1 {name=l71 lab=rtl_4}
C {lab_pin.sym} 4080 440 0 1 {name=l72 lab=vss}
T {tail switch, ring stage at 1/2} 4020 485 0 0 0.15 0.15 {}
C {pfet.sym} 3420 280 0 0 {name=MRLD_4 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3400 280 0 0 {name=l73 lab=rep}
C {lab_pin.sym} 3440 250 0 1 {name=l74 lab=rep}
C {lab_pin.sym} 3440 310 0 1 {name=l75 lab=rtop_4}
C {lab_pin.sym} 3440 280 0 1 {name=l76 lab=vdd}
T {diode load, ring stage at 1/2} 3380 325 0 0 0.15 0.15 {}
C {pfet.sym} 3740 280 0 0 {name=MRLB_4 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3720 280 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 3760 250 0 1 {name=l78 lab=rep}
C {lab_pin.sym} 3760 310 0 1 {name=l79 lab=rtop_4}
C {lab_pin.sym} 3760 280 0 1 {name=l80 lab=vdd}
T {bias load, ring stage at 1/2} 3700 325 0 0 0.15 0.15 {}
C {nfet.sym} 3420 440 0 0 {name=MRIN_4 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3400 440 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3440 410 0 1 {name=l82 lab=rep}
C {lab_pin.sym} 3440 470 0 1 {name=l83 lab=rcs_4}
C {lab_pin.sym} 3440 440 0 1 {name=l84 lab=vss}
T {input held on, ring stage at 1/2} 3380 485 0 0 0.15 0.15 {}
C {nfet.sym} 3740 600 0 0 {name=MRT_4 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 3720 600 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 3760 570 0 1 {name=l86 lab=rtl_4}
C {lab_pin.sym} 3760 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3760 600 0 1 {name=l88 lab=vss}
T {tail, ring stage at 1/2} 3700 645 0 0 0.15 0.15 {}
T {vbp half-buffer, output resistance y/gm} 0 740 0 0 0.25 0.25 {}
C {pfet.sym} 60 1020 0 0 {name=MHLD_B model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 40 1020 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 80 990 0 1 {name=l90 lab=vbp}
C {lab_pin.sym} 80 1050 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 80 1020 0 1 {name=l92 lab=vdd}
T {diode load, ring stage at 1/4 sets y} 20 1065 0 0 0.15 0.15 {}
C {pfet.sym} 380 1020 0 0 {name=MHLB_B model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 360 1020 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 400 990 0 1 {name=l94 lab=vbp}
C {lab_pin.sym} 400 1050 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 400 1020 0 1 {name=l96 lab=vdd}
T {bias load, ring stage at 1/4 sets y} 340 1065 0 0 0.15 0.15 {}
C {nfet.sym} 60 1180 0 0 {name=MHIN_B model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 40 1180 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 1150 0 1 {name=l98 lab=vbp}
C {lab_pin.sym} 80 1210 0 1 {name=l99 lab=hcs_b}
C {lab_pin.sym} 80 1180 0 1 {name=l100 lab=vss}
T {input held on, ring stage at 1/4 sets y} 20 1225 0 0 0.15 0.15 {}
C {nfet.sym} 380 1340 0 0 {name=MHT_B model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 360 1340 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 400 1310 0 1 {name=l102 lab=hcs_b}
C {lab_pin.sym} 400 1370 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 400 1340 0 1 {name=l104 lab=vss}
T {tail, ring stage at 1/4 sets y} 340 1385 0 0 0.15 0.15 {}
C {pfet.sym} 1820 860 0 0 {name=MHSP_1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1800 860 0 0 {name=l105 lab=band0b}
C {lab_pin.sym} 1840 830 0 1 {name=l106 lab=htop_1}
C {lab_pin.sym} 1840 890 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1840 860 0 1 {name=l108 lab=vdd}
T {load switch, ring stage at 1/4 sets y} 1780 905 0 0 0.15 0.15 {}
C {nfet.sym} 1820 1180 0 0 {name=MHSN_1 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1800 1180 0 0 {name=l109 lab=band0}
C {lab_pin.sym} 1840 1150 0 1 {name=l110 lab=hcs_1}
C {lab_pin.sym} 1840 1210 0 1 {name=l111 lab=htl_1}
C {lab_pin.sym} 1840 1180 0 1 {name=l112 lab=vss}
T {tail switch, ring stage at 1/4 sets y} 1780 1225 0 0 0.15 0.15 {}
C {pfet.sym} 1180 1020 0 0 {name=MHLD_1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1160 1020 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1200 990 0 1 {name=l114 lab=vbp}
C {lab_pin.sym} 1200 1050 0 1 {name=l115 lab=htop_1}
C {lab_pin.sym} 1200 1020 0 1 {name=l116 lab=vdd}
T {diode load, ring stage at 1/4 sets y} 1140 1065 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1020 0 0 {name=MHLB_1 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1480 1020 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1520 990 0 1 {name=l118 lab=vbp}
C {lab_pin.sym} 1520 1050 0 1 {name=l119 lab=htop_1}
C {lab_pin.sym} 1520 1020 0 1 {name=l120 lab=vdd}
T {bias load, ring stage at 1/4 sets y} 1460 1065 0 0 0.15 0.15 {}
C {nfet.sym} 1180 1180 0 0 {name=MHIN_1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1160 1180 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1200 1150 0 1 {name=l122 lab=vbp}
C {lab_pin.sym} 1200 1210 0 1 {name=l123 lab=hcs_1}
C {lab_pin.sym} 1200 1180 0 1 {name=l124 lab=vss}
T {input held on, ring stage at 1/4 sets y} 1140 1225 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1340 0 0 {name=MHT_1 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 1480 1340 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 1520 1310 0 1 {name=l126 lab=htl_1}
C {lab_pin.sym} 1520 1370 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1340 0 1 {name=l128 lab=vss}
T {tail, ring stage at 1/4 sets y} 1460 1385 0 0 0.15 0.15 {}
C {pfet.sym} 2940 860 0 0 {name=MHSP_2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2920 860 0 0 {name=l129 lab=band1b}
C {lab_pin.sym} 2960 830 0 1 {name=l130 lab=htop_2}
C {lab_pin.sym} 2960 890 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2960 860 0 1 {name=l132 lab=vdd}
T {load switch, ring stage at 1/4 sets y} 2900 905 0 0 0.15 0.15 {}
C {nfet.sym} 2940 1180 0 0 {name=MHSN_2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 2920 1180 0 0 {name=l133 lab=band1}
C {lab_pin.sym} 2960 1150 0 1 {name=l134 lab=hcs_2}
C {lab_pin.sym} 2960 1210 0 1 {name=l135 lab=htl_2}
C {lab_pin.sym} 2960 1180 0 1 {name=l136 lab=vss}
T {tail switch, ring stage at 1/4 sets y} 2900 1225 0 0 0.15 0.15 {}
C {pfet.sym} 2300 1020 0 0 {name=MHLD_2 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2280 1020 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 2320 990 0 1 {name=l138 lab=vbp}
C {lab_pin.sym} 2320 1050 0 1 {name=l139 lab=htop_2}
C {lab_pin.sym} 2320 1020 0 1 {name=l140 lab=vdd}
T {diode load, ring stage at 1/4 sets y} 2260 1065 0 0 0.15 0.15 {}
C {pfet.sym} 2620 1020 0 0 {name=MHLB_2 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2600 1020 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 2640 990 0 1 {name=l142 lab=vbp}
C {lab_pin.sym} 2640 1050 0 1 {name=l143 lab=htop_2}
C {lab_pin.sym} 2640 1020 0 1 {name=l144 lab=vdd}
T {bias load, ring stage at 1/4 sets y} 2580 1065 0 0 0.15 0.15 {}
C {nfet.sym} 2300 1180 0 0 {name=MHIN_2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2280 1180 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2320 1150 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 2320 1210 0 1 {name=l147 lab=hcs_2}
C {lab_pin.sym} 2320 1180 0 1 {name=l148 lab=vss}
T {input held on, ring stage at 1/4 sets y} 2260 1225 0 0 0.15 0.15 {}
C {nfet.sym} 2620 1340 0 0 {name=MHT_2 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 2600 1340 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 2640 1310 0 1 {name=l150 lab=htl_2}
C {lab_pin.sym} 2640 1370 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2640 1340 0 1 {name=l152 lab=vss}
T {tail, ring stage at 1/4 sets y} 2580 1385 0 0 0.15 0.15 {}
C {pfet.sym} 4060 860 0 0 {name=MHSP_4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4040 860 0 0 {name=l153 lab=band2b}
C {lab_pin.sym} 4080 830 0 1 {name=l154 lab=htop_4}
C {lab_pin.sym} 4080 890 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 4080 860 0 1 {name=l156 lab=vdd}
T {load switch, ring stage at 1/4 sets y} 4020 905 0 0 0.15 0.15 {}
C {nfet.sym} 4060 1180 0 0 {name=MHSN_4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 4040 1180 0 0 {name=l157 lab=band2}
C {lab_pin.sym} 4080 1150 0 1 {name=l158 lab=hcs_4}
C {lab_pin.sym} 4080 1210 0 1 {name=l159 lab=htl_4}
C {lab_pin.sym} 4080 1180 0 1 {name=l160 lab=vss}
T {tail switch, ring stage at 1/4 sets y} 4020 1225 0 0 0.15 0.15 {}
C {pfet.sym} 3420 1020 0 0 {name=MHLD_4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3400 1020 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 3440 990 0 1 {name=l162 lab=vbp}
C {lab_pin.sym} 3440 1050 0 1 {name=l163 lab=htop_4}
C {lab_pin.sym} 3440 1020 0 1 {name=l164 lab=vdd}
T {diode load, ring stage at 1/4 sets y} 3380 1065 0 0 0.15 0.15 {}
C {pfet.sym} 3740 1020 0 0 {name=MHLB_4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 3720 1020 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 3760 990 0 1 {name=l166 lab=vbp}
C {lab_pin.sym} 3760 1050 0 1 {name=l167 lab=htop_4}
C {lab_pin.sym} 3760 1020 0 1 {name=l168 lab=vdd}
T {bias load, ring stage at 1/4 sets y} 3700 1065 0 0 0.15 0.15 {}
C {nfet.sym} 3420 1180 0 0 {name=MHIN_4 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 3400 1180 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3440 1150 0 1 {name=l170 lab=vbp}
C {lab_pin.sym} 3440 1210 0 1 {name=l171 lab=hcs_4}
C {lab_pin.sym} 3440 1180 0 1 {name=l172 lab=vss}
T {input held on, ring stage at 1/4 sets y} 3380 1225 0 0 0.15 0.15 {}
C {nfet.sym} 3740 1340 0 0 {name=MHT_4 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 3720 1340 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 3760 1310 0 1 {name=l174 lab=htl_4}
C {lab_pin.sym} 3760 1370 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3760 1340 0 1 {name=l176 lab=vss}
T {tail, ring stage at 1/4 sets y} 3700 1385 0 0 0.15 0.15 {}
T {amplifier, PMOS input takes 0.25 V to vdd - 0.25 V, symmetric mirrors to vbn} 0 1480 0 0 0.25 0.25 {}
C {pfet.sym} 60 1600 0 0 {name=MRP model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 40 1600 0 0 {name=l177 lab=pb}
C {lab_pin.sym} 80 1570 0 1 {name=l178 lab=pb}
C {lab_pin.sym} 80 1630 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 80 1600 0 1 {name=l180 lab=vdd}
T {reference diode, mirrors to the amplifier} 20 1645 0 0 0.15 0.15 {}
C {nfet.sym} 60 1760 0 0 {name=MRN model=nmos_lvt l=100n nfin=1}
C {lab_pin.sym} 40 1760 0 0 {name=l181 lab=en}
C {lab_pin.sym} 80 1730 0 1 {name=l182 lab=pb}
C {lab_pin.sym} 80 1790 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 80 1760 0 1 {name=l184 lab=vss}
T {reference and enable, long for a few uA} 20 1805 0 0 0.15 0.15 {}
C {pfet.sym} 380 1600 0 0 {name=MPB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 1600 0 0 {name=l185 lab=en}
C {lab_pin.sym} 400 1570 0 1 {name=l186 lab=pb}
C {lab_pin.sym} 400 1630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 400 1600 0 1 {name=l188 lab=vdd}
T {start-up clamp, holds pb off while en is low} 340 1645 0 0 0.15 0.15 {}
C {pfet.sym} 700 1600 0 0 {name=MAT model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 680 1600 0 0 {name=l189 lab=pb}
C {lab_pin.sym} 720 1570 0 1 {name=l190 lab=at}
C {lab_pin.sym} 720 1630 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 720 1600 0 1 {name=l192 lab=vdd}
T {input tail, equals the reference} 660 1645 0 0 0.15 0.15 {}
C {pfet.sym} 1020 1760 0 0 {name=MA1 model=pmos_slvt l=40n nfin=48}
C {lab_pin.sym} 1000 1760 0 0 {name=l193 lab=vctl}
C {lab_pin.sym} 1040 1730 0 1 {name=l194 lab=am}
C {lab_pin.sym} 1040 1790 0 1 {name=l195 lab=at}
C {lab_pin.sym} 1040 1760 0 1 {name=l196 lab=vdd}
T {input, slvt and wide for headroom at 0.415 V} 980 1805 0 0 0.15 0.15 {}
C {pfet.sym} 1340 1760 0 0 {name=MA2 model=pmos_slvt l=40n nfin=48}
C {lab_pin.sym} 1320 1760 0 0 {name=l197 lab=rep}
C {lab_pin.sym} 1360 1730 0 1 {name=l198 lab=o1}
C {lab_pin.sym} 1360 1790 0 1 {name=l199 lab=at}
C {lab_pin.sym} 1360 1760 0 1 {name=l200 lab=vdd}
T {input, matches MA1} 1300 1805 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1920 0 0 {name=MAM1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1000 1920 0 0 {name=l201 lab=am}
C {lab_pin.sym} 1040 1890 0 1 {name=l202 lab=am}
C {lab_pin.sym} 1040 1950 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1040 1920 0 1 {name=l204 lab=vss}
T {diode of the vctl branch} 980 1965 0 0 0.15 0.15 {}
C {nfet.sym} 1340 1920 0 0 {name=MAM2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1320 1920 0 0 {name=l205 lab=o1}
C {lab_pin.sym} 1360 1890 0 1 {name=l206 lab=o1}
C {lab_pin.sym} 1360 1950 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1360 1920 0 1 {name=l208 lab=vss}
T {diode of the rep branch, matches MAM1} 1300 1965 0 0 0.15 0.15 {}
C {nfet.sym} 700 1920 0 0 {name=MAM3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 680 1920 0 0 {name=l209 lab=am}
C {lab_pin.sym} 720 1890 0 1 {name=l210 lab=ap}
C {lab_pin.sym} 720 1950 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 720 1920 0 1 {name=l212 lab=vss}
T {turns the vctl branch up, matches MAM1} 660 1965 0 0 0.15 0.15 {}
C {pfet.sym} 380 1920 0 0 {name=MAP1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 360 1920 0 0 {name=l213 lab=ap}
C {lab_pin.sym} 400 1890 0 1 {name=l214 lab=ap}
C {lab_pin.sym} 400 1950 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 400 1920 0 1 {name=l216 lab=vdd}
T {diode of the turned branch} 340 1965 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1600 0 0 {name=MA4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1640 1600 0 0 {name=l217 lab=ap}
C {lab_pin.sym} 1680 1570 0 1 {name=l218 lab=vbn}
C {lab_pin.sym} 1680 1630 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1680 1600 0 1 {name=l220 lab=vdd}
T {output source, k times MAP1} 1620 1645 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1920 0 0 {name=MA3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1640 1920 0 0 {name=l221 lab=o1}
C {lab_pin.sym} 1680 1890 0 1 {name=l222 lab=vbn}
C {lab_pin.sym} 1680 1950 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1680 1920 0 1 {name=l224 lab=vss}
T {output sink, k times MAM2} 1620 1965 0 0 0.15 0.15 {}
C {cap.sym} 1980 1920 0 0 {name=CC value=\{400e-15*cap_scale\}}
C {lab_pin.sym} 1980 1890 0 1 {name=l225 lab=vbn}
C {lab_pin.sym} 1980 1950 0 1 {name=l226 lab=vss}
T {dominant pole at vbn, also holds off ring kickback} 1940 1965 0 0 0.15 0.15 {}
T {enable, zero-current state while en is low} 0 2080 0 0 0.25 0.25 {}
C {pfet.sym} 60 2200 0 0 {name=MEP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 2200 0 0 {name=l227 lab=en}
C {lab_pin.sym} 80 2170 0 1 {name=l228 lab=enb}
C {lab_pin.sym} 80 2230 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 80 2200 0 1 {name=l230 lab=vdd}
T {enable complement} 20 2245 0 0 0.15 0.15 {}
C {nfet.sym} 60 2360 0 0 {name=MEN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 2360 0 0 {name=l231 lab=en}
C {lab_pin.sym} 80 2330 0 1 {name=l232 lab=enb}
C {lab_pin.sym} 80 2390 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 80 2360 0 1 {name=l234 lab=vss}
T {enable complement} 20 2405 0 0 0.15 0.15 {}
C {nfet.sym} 380 2360 0 0 {name=MVN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 360 2360 0 0 {name=l235 lab=enb}
C {lab_pin.sym} 400 2330 0 1 {name=l236 lab=vbn}
C {lab_pin.sym} 400 2390 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 400 2360 0 1 {name=l238 lab=vss}
T {pulls vbn low while disabled} 340 2405 0 0 0.15 0.15 {}
C {pfet.sym} 700 2200 0 0 {name=MVP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 680 2200 0 0 {name=l239 lab=en}
C {lab_pin.sym} 720 2170 0 1 {name=l240 lab=vbp}
C {lab_pin.sym} 720 2230 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 720 2200 0 1 {name=l242 lab=vdd}
T {pulls vbp high while disabled} 660 2245 0 0 0.15 0.15 {}
C {pfet.sym} 1120 2200 0 0 {name=MBP0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 2200 0 0 {name=l243 lab=band0}
C {lab_pin.sym} 1140 2170 0 1 {name=l244 lab=band0b}
C {lab_pin.sym} 1140 2230 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1140 2200 0 1 {name=l246 lab=vdd}
T {band complement, static} 1080 2245 0 0 0.15 0.15 {}
C {nfet.sym} 1120 2360 0 0 {name=MBN0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 2360 0 0 {name=l247 lab=band0}
C {lab_pin.sym} 1140 2330 0 1 {name=l248 lab=band0b}
C {lab_pin.sym} 1140 2390 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1140 2360 0 1 {name=l250 lab=vss}
T {band complement, static} 1080 2405 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2200 0 0 {name=MBP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2200 0 0 {name=l251 lab=band1}
C {lab_pin.sym} 1460 2170 0 1 {name=l252 lab=band1b}
C {lab_pin.sym} 1460 2230 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1460 2200 0 1 {name=l254 lab=vdd}
T {band complement, static} 1400 2245 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2360 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2360 0 0 {name=l255 lab=band1}
C {lab_pin.sym} 1460 2330 0 1 {name=l256 lab=band1b}
C {lab_pin.sym} 1460 2390 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1460 2360 0 1 {name=l258 lab=vss}
T {band complement, static} 1400 2405 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2200 0 0 {name=MBP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1740 2200 0 0 {name=l259 lab=band2}
C {lab_pin.sym} 1780 2170 0 1 {name=l260 lab=band2b}
C {lab_pin.sym} 1780 2230 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1780 2200 0 1 {name=l262 lab=vdd}
T {band complement, static} 1720 2245 0 0 0.15 0.15 {}
C {nfet.sym} 1760 2360 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1740 2360 0 0 {name=l263 lab=band2}
C {lab_pin.sym} 1780 2330 0 1 {name=l264 lab=band2b}
C {lab_pin.sym} 1780 2390 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1780 2360 0 1 {name=l266 lab=vss}
T {band complement, static} 1720 2405 0 0 0.15 0.15 {}
T {wire loads} 0 2520 0 0 0.25 0.25 {}
C {cap.sym} 40 2600 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 40 2570 0 1 {name=l267 lab=vbp}
C {lab_pin.sym} 40 2630 0 1 {name=l268 lab=vss}
C {cap.sym} 200 2600 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 200 2570 0 1 {name=l269 lab=vbn}
C {lab_pin.sym} 200 2630 0 1 {name=l270 lab=vss}
C {cap.sym} 360 2600 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 360 2570 0 1 {name=l271 lab=rep}
C {lab_pin.sym} 360 2630 0 1 {name=l272 lab=vss}
C {cap.sym} 520 2600 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 520 2570 0 1 {name=l273 lab=rcs_b}
C {lab_pin.sym} 520 2630 0 1 {name=l274 lab=vss}
C {cap.sym} 680 2600 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 2570 0 1 {name=l275 lab=rtop_1}
C {lab_pin.sym} 680 2630 0 1 {name=l276 lab=vss}
C {cap.sym} 840 2600 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 840 2570 0 1 {name=l277 lab=rcs_1}
C {lab_pin.sym} 840 2630 0 1 {name=l278 lab=vss}
C {cap.sym} 1000 2600 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1000 2570 0 1 {name=l279 lab=rtl_1}
C {lab_pin.sym} 1000 2630 0 1 {name=l280 lab=vss}
C {cap.sym} 1160 2600 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1160 2570 0 1 {name=l281 lab=rtop_2}
C {lab_pin.sym} 1160 2630 0 1 {name=l282 lab=vss}
C {cap.sym} 1320 2600 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1320 2570 0 1 {name=l283 lab=rcs_2}
C {lab_pin.sym} 1320 2630 0 1 {name=l284 lab=vss}
C {cap.sym} 1480 2600 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1480 2570 0 1 {name=l285 lab=rtl_2}
C {lab_pin.sym} 1480 2630 0 1 {name=l286 lab=vss}
C {cap.sym} 40 2740 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 40 2710 0 1 {name=l287 lab=rtop_4}
C {lab_pin.sym} 40 2770 0 1 {name=l288 lab=vss}
C {cap.sym} 200 2740 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 200 2710 0 1 {name=l289 lab=rcs_4}
C {lab_pin.sym} 200 2770 0 1 {name=l290 lab=vss}
C {cap.sym} 360 2740 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 360 2710 0 1 {name=l291 lab=rtl_4}
C {lab_pin.sym} 360 2770 0 1 {name=l292 lab=vss}
C {cap.sym} 520 2740 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 520 2710 0 1 {name=l293 lab=hcs_b}
C {lab_pin.sym} 520 2770 0 1 {name=l294 lab=vss}
C {cap.sym} 680 2740 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 680 2710 0 1 {name=l295 lab=htop_1}
C {lab_pin.sym} 680 2770 0 1 {name=l296 lab=vss}
C {cap.sym} 840 2740 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 840 2710 0 1 {name=l297 lab=hcs_1}
C {lab_pin.sym} 840 2770 0 1 {name=l298 lab=vss}
C {cap.sym} 1000 2740 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1000 2710 0 1 {name=l299 lab=htl_1}
C {lab_pin.sym} 1000 2770 0 1 {name=l300 lab=vss}
C {cap.sym} 1160 2740 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1160 2710 0 1 {name=l301 lab=htop_2}
C {lab_pin.sym} 1160 2770 0 1 {name=l302 lab=vss}
C {cap.sym} 1320 2740 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1320 2710 0 1 {name=l303 lab=hcs_2}
C {lab_pin.sym} 1320 2770 0 1 {name=l304 lab=vss}
C {cap.sym} 1480 2740 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1480 2710 0 1 {name=l305 lab=htl_2}
C {lab_pin.sym} 1480 2770 0 1 {name=l306 lab=vss}
C {cap.sym} 40 2880 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 40 2850 0 1 {name=l307 lab=htop_4}
C {lab_pin.sym} 40 2910 0 1 {name=l308 lab=vss}
C {cap.sym} 200 2880 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 200 2850 0 1 {name=l309 lab=hcs_4}
C {lab_pin.sym} 200 2910 0 1 {name=l310 lab=vss}
C {cap.sym} 360 2880 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 360 2850 0 1 {name=l311 lab=htl_4}
C {lab_pin.sym} 360 2910 0 1 {name=l312 lab=vss}
C {cap.sym} 520 2880 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 520 2850 0 1 {name=l313 lab=pb}
C {lab_pin.sym} 520 2910 0 1 {name=l314 lab=vss}
C {cap.sym} 680 2880 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 680 2850 0 1 {name=l315 lab=at}
C {lab_pin.sym} 680 2910 0 1 {name=l316 lab=vss}
C {cap.sym} 840 2880 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 840 2850 0 1 {name=l317 lab=am}
C {lab_pin.sym} 840 2910 0 1 {name=l318 lab=vss}
C {cap.sym} 1000 2880 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 1000 2850 0 1 {name=l319 lab=o1}
C {lab_pin.sym} 1000 2910 0 1 {name=l320 lab=vss}
C {cap.sym} 1160 2880 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 1160 2850 0 1 {name=l321 lab=ap}
C {lab_pin.sym} 1160 2910 0 1 {name=l322 lab=vss}
C {cap.sym} 1320 2880 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 1320 2850 0 1 {name=l323 lab=enb}
C {lab_pin.sym} 1320 2910 0 1 {name=l324 lab=vss}
C {cap.sym} 1480 2880 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1480 2850 0 1 {name=l325 lab=band0b}
C {lab_pin.sym} 1480 2910 0 1 {name=l326 lab=vss}
C {cap.sym} 40 3020 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 40 2990 0 1 {name=l327 lab=band1b}
C {lab_pin.sym} 40 3050 0 1 {name=l328 lab=vss}
C {cap.sym} 200 3020 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 200 2990 0 1 {name=l329 lab=band2b}
C {lab_pin.sym} 200 3050 0 1 {name=l330 lab=vss}
