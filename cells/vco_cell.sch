v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {vco_cell            symmetric-load delay stage with band slices} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 240 -120 0 0 {name=p3 lab=outp}
C {opin.sym} 360 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=vbp}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=vbn}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=band0}
C {ipin.sym} 840 -120 0 0 {name=p8 lab=band1}
C {ipin.sym} 960 -120 0 0 {name=p9 lab=band2}
C {iopin.sym} 1080 -120 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1200 -120 0 0 {name=p11 lab=vss}
T {base slice, 4 units, always on} 0 -20 0 0 0.25 0.25 {}
C {pfet.sym} 40 260 0 0 {name=MLDP_B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 20 260 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 60 230 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 60 290 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 260 0 1 {name=l4 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V} 0 305 0 0 0.15 0.15 {}
C {pfet.sym} 340 260 0 0 {name=MLBP_B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 320 260 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 360 230 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 360 290 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 360 260 0 1 {name=l8 lab=vdd}
T {bias load, l=40n for flicker} 300 305 0 0 0.15 0.15 {}
C {pfet.sym} 640 260 0 0 {name=MLBN_B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 620 260 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 660 230 0 1 {name=l10 lab=outn}
C {lab_pin.sym} 660 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l12 lab=vdd}
T {bias load, l=40n for flicker} 600 305 0 0 0.15 0.15 {}
C {pfet.sym} 940 260 0 0 {name=MLDN_B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 920 260 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 960 230 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 960 290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 960 260 0 1 {name=l16 lab=vdd}
T {diode load, matches MLDP} 900 305 0 0 0.15 0.15 {}
C {nfet.sym} 190 420 0 0 {name=MINN_B model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 170 420 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 210 390 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 210 450 0 1 {name=l19 lab=cs_b}
C {lab_pin.sym} 210 420 0 1 {name=l20 lab=vss}
T {input, 12 fins a unit keep cs high} 150 465 0 0 0.15 0.15 {}
C {nfet.sym} 790 420 0 0 {name=MINP_B model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 770 420 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 810 390 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 810 450 0 1 {name=l23 lab=cs_b}
C {lab_pin.sym} 810 420 0 1 {name=l24 lab=vss}
T {input, matches MINN} 750 465 0 0 0.15 0.15 {}
C {nfet.sym} 460 740 0 0 {name=MT_B model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 440 740 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 480 710 0 1 {name=l26 lab=cs_b}
C {lab_pin.sym} 480 770 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 480 740 0 1 {name=l28 lab=vss}
T {tail, 12 fins a unit, l=40n as pump mirror} 420 785 0 0 0.15 0.15 {}
T {1x slice, on with band0} 1300 -20 0 0 0.25 0.25 {}
C {pfet.sym} 1760 100 0 0 {name=MSP_1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1740 100 0 0 {name=l29 lab=band0b}
C {lab_pin.sym} 1780 70 0 1 {name=l30 lab=top_1}
C {lab_pin.sym} 1780 130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1780 100 0 1 {name=l32 lab=vdd}
T {load switch, 16 fins a unit, small drop} 1720 145 0 0 0.15 0.15 {}
C {nfet.sym} 1760 580 0 0 {name=MSN_1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1740 580 0 0 {name=l33 lab=band0}
C {lab_pin.sym} 1780 550 0 1 {name=l34 lab=cs_1}
C {lab_pin.sym} 1780 610 0 1 {name=l35 lab=tl_1}
C {lab_pin.sym} 1780 580 0 1 {name=l36 lab=vss}
T {tail switch, 20 fins a unit, small drop} 1720 625 0 0 0.15 0.15 {}
C {pfet.sym} 1340 260 0 0 {name=MLDP_1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1320 260 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1360 230 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 1360 290 0 1 {name=l39 lab=top_1}
C {lab_pin.sym} 1360 260 0 1 {name=l40 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V} 1300 305 0 0 0.15 0.15 {}
C {pfet.sym} 1640 260 0 0 {name=MLBP_1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1620 260 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 1660 230 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1660 290 0 1 {name=l43 lab=top_1}
C {lab_pin.sym} 1660 260 0 1 {name=l44 lab=vdd}
T {bias load, l=40n for flicker} 1600 305 0 0 0.15 0.15 {}
C {pfet.sym} 1940 260 0 0 {name=MLBN_1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1920 260 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1960 230 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 1960 290 0 1 {name=l47 lab=top_1}
C {lab_pin.sym} 1960 260 0 1 {name=l48 lab=vdd}
T {bias load, l=40n for flicker} 1900 305 0 0 0.15 0.15 {}
C {pfet.sym} 2240 260 0 0 {name=MLDN_1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2220 260 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 2260 230 0 1 {name=l50 lab=outn}
C {lab_pin.sym} 2260 290 0 1 {name=l51 lab=top_1}
C {lab_pin.sym} 2260 260 0 1 {name=l52 lab=vdd}
T {diode load, matches MLDP} 2200 305 0 0 0.15 0.15 {}
C {nfet.sym} 1490 420 0 0 {name=MINN_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1470 420 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 1510 390 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 1510 450 0 1 {name=l55 lab=cs_1}
C {lab_pin.sym} 1510 420 0 1 {name=l56 lab=vss}
T {input, 12 fins a unit keep cs high} 1450 465 0 0 0.15 0.15 {}
C {nfet.sym} 2090 420 0 0 {name=MINP_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2070 420 0 0 {name=l57 lab=inp}
C {lab_pin.sym} 2110 390 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 2110 450 0 1 {name=l59 lab=cs_1}
C {lab_pin.sym} 2110 420 0 1 {name=l60 lab=vss}
T {input, matches MINN} 2050 465 0 0 0.15 0.15 {}
C {nfet.sym} 1760 740 0 0 {name=MT_1 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 1740 740 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1780 710 0 1 {name=l62 lab=tl_1}
C {lab_pin.sym} 1780 770 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1780 740 0 1 {name=l64 lab=vss}
T {tail, 12 fins a unit, l=40n as pump mirror} 1720 785 0 0 0.15 0.15 {}
T {2x slice, on with band1} 2600 -20 0 0 0.25 0.25 {}
C {pfet.sym} 3060 100 0 0 {name=MSP_2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3040 100 0 0 {name=l65 lab=band1b}
C {lab_pin.sym} 3080 70 0 1 {name=l66 lab=top_2}
C {lab_pin.sym} 3080 130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 3080 100 0 1 {name=l68 lab=vdd}
T {load switch, 16 fins a unit, small drop} 3020 145 0 0 0.15 0.15 {}
C {nfet.sym} 3060 580 0 0 {name=MSN_2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 3040 580 0 0 {name=l69 lab=band1}
C {lab_pin.sym} 3080 550 0 1 {name=l70 lab=cs_2}
C {lab_pin.sym} 3080 610 0 1 {name=l71 lab=tl_2}
C {lab_pin.sym} 3080 580 0 1 {name=l72 lab=vss}
T {tail switch, 20 fins a unit, small drop} 3020 625 0 0 0.15 0.15 {}
C {pfet.sym} 2640 260 0 0 {name=MLDP_2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2620 260 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 2660 230 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 2660 290 0 1 {name=l75 lab=top_2}
C {lab_pin.sym} 2660 260 0 1 {name=l76 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V} 2600 305 0 0 0.15 0.15 {}
C {pfet.sym} 2940 260 0 0 {name=MLBP_2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2920 260 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 2960 230 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 2960 290 0 1 {name=l79 lab=top_2}
C {lab_pin.sym} 2960 260 0 1 {name=l80 lab=vdd}
T {bias load, l=40n for flicker} 2900 305 0 0 0.15 0.15 {}
C {pfet.sym} 3240 260 0 0 {name=MLBN_2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3220 260 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 3260 230 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 3260 290 0 1 {name=l83 lab=top_2}
C {lab_pin.sym} 3260 260 0 1 {name=l84 lab=vdd}
T {bias load, l=40n for flicker} 3200 305 0 0 0.15 0.15 {}
C {pfet.sym} 3540 260 0 0 {name=MLDN_2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3520 260 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 3560 230 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 3560 290 0 1 {name=l87 lab=top_2}
C {lab_pin.sym} 3560 260 0 1 {name=l88 lab=vdd}
T {diode load, matches MLDP} 3500 305 0 0 0.15 0.15 {}
C {nfet.sym} 2790 420 0 0 {name=MINN_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2770 420 0 0 {name=l89 lab=inn}
C {lab_pin.sym} 2810 390 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 2810 450 0 1 {name=l91 lab=cs_2}
C {lab_pin.sym} 2810 420 0 1 {name=l92 lab=vss}
T {input, 12 fins a unit keep cs high} 2750 465 0 0 0.15 0.15 {}
C {nfet.sym} 3390 420 0 0 {name=MINP_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3370 420 0 0 {name=l93 lab=inp}
C {lab_pin.sym} 3410 390 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 3410 450 0 1 {name=l95 lab=cs_2}
C {lab_pin.sym} 3410 420 0 1 {name=l96 lab=vss}
T {input, matches MINN} 3350 465 0 0 0.15 0.15 {}
C {nfet.sym} 3060 740 0 0 {name=MT_2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 3040 740 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 3080 710 0 1 {name=l98 lab=tl_2}
C {lab_pin.sym} 3080 770 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3080 740 0 1 {name=l100 lab=vss}
T {tail, 12 fins a unit, l=40n as pump mirror} 3020 785 0 0 0.15 0.15 {}
T {4x slice, on with band2} 3900 -20 0 0 0.25 0.25 {}
C {pfet.sym} 4360 100 0 0 {name=MSP_4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 4340 100 0 0 {name=l101 lab=band2b}
C {lab_pin.sym} 4380 70 0 1 {name=l102 lab=top_4}
C {lab_pin.sym} 4380 130 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4380 100 0 1 {name=l104 lab=vdd}
T {load switch, 16 fins a unit, small drop} 4320 145 0 0 0.15 0.15 {}
C {nfet.sym} 4360 580 0 0 {name=MSN_4 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 4340 580 0 0 {name=l105 lab=band2}
C {lab_pin.sym} 4380 550 0 1 {name=l106 lab=cs_4}
C {lab_pin.sym} 4380 610 0 1 {name=l107 lab=tl_4}
C {lab_pin.sym} 4380 580 0 1 {name=l108 lab=vss}
T {tail switch, 20 fins a unit, small drop} 4320 625 0 0 0.15 0.15 {}
C {pfet.sym} 3940 260 0 0 {name=MLDP_4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 3920 260 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 3960 230 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 3960 290 0 1 {name=l111 lab=top_4}
C {lab_pin.sym} 3960 260 0 1 {name=l112 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V} 3900 305 0 0 0.15 0.15 {}
C {pfet.sym} 4240 260 0 0 {name=MLBP_4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 4220 260 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 4260 230 0 1 {name=l114 lab=outp}
C {lab_pin.sym} 4260 290 0 1 {name=l115 lab=top_4}
C {lab_pin.sym} 4260 260 0 1 {name=l116 lab=vdd}
T {bias load, l=40n for flicker} 4200 305 0 0 0.15 0.15 {}
C {pfet.sym} 4540 260 0 0 {name=MLBN_4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 4520 260 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 4560 230 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 4560 290 0 1 {name=l119 lab=top_4}
C {lab_pin.sym} 4560 260 0 1 {name=l120 lab=vdd}
T {bias load, l=40n for flicker} 4500 305 0 0 0.15 0.15 {}
C {pfet.sym} 4840 260 0 0 {name=MLDN_4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 4820 260 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 4860 230 0 1 {name=l122 lab=outn}
C {lab_pin.sym} 4860 290 0 1 {name=l123 lab=top_4}
C {lab_pin.sym} 4860 260 0 1 {name=l124 lab=vdd}
T {diode load, matches MLDP} 4800 305 0 0 0.15 0.15 {}
C {nfet.sym} 4090 420 0 0 {name=MINN_4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4070 420 0 0 {name=l125 lab=inn}
C {lab_pin.sym} 4110 390 0 1 {name=l126 lab=outp}
C {lab_pin.sym} 4110 450 0 1 {name=l127 lab=cs_4}
C {lab_pin.sym} 4110 420 0 1 {name=l128 lab=vss}
T {input, 12 fins a unit keep cs high} 4050 465 0 0 0.15 0.15 {}
C {nfet.sym} 4690 420 0 0 {name=MINP_4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4670 420 0 0 {name=l129 lab=inp}
C {lab_pin.sym} 4710 390 0 1 {name=l130 lab=outn}
C {lab_pin.sym} 4710 450 0 1 {name=l131 lab=cs_4}
C {lab_pin.sym} 4710 420 0 1 {name=l132 lab=vss}
T {input, matches MINN} 4650 465 0 0 0.15 0.15 {}
C {nfet.sym} 4360 740 0 0 {name=MT_4 model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4340 740 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 4380 710 0 1 {name=l134 lab=tl_4}
C {lab_pin.sym} 4380 770 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4380 740 0 1 {name=l136 lab=vss}
T {tail, 12 fins a unit, l=40n as pump mirror} 4320 785 0 0 0.15 0.15 {}
T {load capacitors and band complements} 5200 -20 0 0 0.25 0.25 {}
C {nfet.sym} 5240 260 0 0 {name=MCNP model=nmos_lvt l=100n nfin=72}
C {lab_pin.sym} 5220 260 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 5260 230 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 5260 290 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 5260 260 0 1 {name=l140 lab=vss}
T {NMOS load cap, with MCPP sets the range} 5200 305 0 0 0.15 0.15 {}
C {nfet.sym} 5540 260 0 0 {name=MCNN model=nmos_lvt l=100n nfin=72}
C {lab_pin.sym} 5520 260 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 5560 230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 5560 290 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5560 260 0 1 {name=l144 lab=vss}
T {matches MCNP} 5500 305 0 0 0.15 0.15 {}
C {pfet.sym} 5840 260 0 0 {name=MCPP model=pmos_lvt l=100n nfin=144}
C {lab_pin.sym} 5820 260 0 0 {name=l145 lab=outp}
C {lab_pin.sym} 5860 230 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 5860 290 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 5860 260 0 1 {name=l148 lab=vdd}
T {PMOS load cap, narrows the bands at ff} 5800 305 0 0 0.15 0.15 {}
C {pfet.sym} 6140 260 0 0 {name=MCPN model=pmos_lvt l=100n nfin=144}
C {lab_pin.sym} 6120 260 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 6160 230 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 6160 290 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 6160 260 0 1 {name=l152 lab=vdd}
T {matches MCPP} 6100 305 0 0 0.15 0.15 {}
C {pfet.sym} 5240 420 0 0 {name=MBP0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 420 0 0 {name=l153 lab=band0}
C {lab_pin.sym} 5260 390 0 1 {name=l154 lab=band0b}
C {lab_pin.sym} 5260 450 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 5260 420 0 1 {name=l156 lab=vdd}
T {complement, static, minimum drive} 5200 465 0 0 0.15 0.15 {}
C {nfet.sym} 5240 580 0 0 {name=MBN0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 580 0 0 {name=l157 lab=band0}
C {lab_pin.sym} 5260 550 0 1 {name=l158 lab=band0b}
C {lab_pin.sym} 5260 610 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5260 580 0 1 {name=l160 lab=vss}
T {complement, static, minimum drive} 5200 625 0 0 0.15 0.15 {}
C {pfet.sym} 5540 420 0 0 {name=MBP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5520 420 0 0 {name=l161 lab=band1}
C {lab_pin.sym} 5560 390 0 1 {name=l162 lab=band1b}
C {lab_pin.sym} 5560 450 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 5560 420 0 1 {name=l164 lab=vdd}
T {complement, static, minimum drive} 5500 465 0 0 0.15 0.15 {}
C {nfet.sym} 5540 580 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5520 580 0 0 {name=l165 lab=band1}
C {lab_pin.sym} 5560 550 0 1 {name=l166 lab=band1b}
C {lab_pin.sym} 5560 610 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 5560 580 0 1 {name=l168 lab=vss}
T {complement, static, minimum drive} 5500 625 0 0 0.15 0.15 {}
C {pfet.sym} 5840 420 0 0 {name=MBP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5820 420 0 0 {name=l169 lab=band2}
C {lab_pin.sym} 5860 390 0 1 {name=l170 lab=band2b}
C {lab_pin.sym} 5860 450 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 5860 420 0 1 {name=l172 lab=vdd}
T {complement, static, minimum drive} 5800 465 0 0 0.15 0.15 {}
C {nfet.sym} 5840 580 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5820 580 0 0 {name=l173 lab=band2}
C {lab_pin.sym} 5860 550 0 1 {name=l174 lab=band2b}
C {lab_pin.sym} 5860 610 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5860 580 0 1 {name=l176 lab=vss}
T {complement, static, minimum drive} 5800 625 0 0 0.15 0.15 {}
T {wire loads} 0 880 0 0 0.25 0.25 {}
C {cap.sym} 40 960 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 40 930 0 1 {name=l177 lab=outp}
C {lab_pin.sym} 40 990 0 1 {name=l178 lab=vss}
C {cap.sym} 200 960 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 200 930 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 200 990 0 1 {name=l180 lab=vss}
C {cap.sym} 360 960 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 360 930 0 1 {name=l181 lab=cs_b}
C {lab_pin.sym} 360 990 0 1 {name=l182 lab=vss}
C {cap.sym} 520 960 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 520 930 0 1 {name=l183 lab=top_1}
C {lab_pin.sym} 520 990 0 1 {name=l184 lab=vss}
C {cap.sym} 680 960 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 930 0 1 {name=l185 lab=cs_1}
C {lab_pin.sym} 680 990 0 1 {name=l186 lab=vss}
C {cap.sym} 840 960 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 840 930 0 1 {name=l187 lab=tl_1}
C {lab_pin.sym} 840 990 0 1 {name=l188 lab=vss}
C {cap.sym} 1000 960 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1000 930 0 1 {name=l189 lab=top_2}
C {lab_pin.sym} 1000 990 0 1 {name=l190 lab=vss}
C {cap.sym} 1160 960 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1160 930 0 1 {name=l191 lab=cs_2}
C {lab_pin.sym} 1160 990 0 1 {name=l192 lab=vss}
C {cap.sym} 1320 960 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1320 930 0 1 {name=l193 lab=tl_2}
C {lab_pin.sym} 1320 990 0 1 {name=l194 lab=vss}
C {cap.sym} 1480 960 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1480 930 0 1 {name=l195 lab=top_4}
C {lab_pin.sym} 1480 990 0 1 {name=l196 lab=vss}
C {cap.sym} 40 1100 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 40 1070 0 1 {name=l197 lab=cs_4}
C {lab_pin.sym} 40 1130 0 1 {name=l198 lab=vss}
C {cap.sym} 200 1100 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 200 1070 0 1 {name=l199 lab=tl_4}
C {lab_pin.sym} 200 1130 0 1 {name=l200 lab=vss}
C {cap.sym} 360 1100 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 360 1070 0 1 {name=l201 lab=band0b}
C {lab_pin.sym} 360 1130 0 1 {name=l202 lab=vss}
C {cap.sym} 520 1100 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 520 1070 0 1 {name=l203 lab=band1b}
C {lab_pin.sym} 520 1130 0 1 {name=l204 lab=vss}
C {cap.sym} 680 1100 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 680 1070 0 1 {name=l205 lab=band2b}
C {lab_pin.sym} 680 1130 0 1 {name=l206 lab=vss}
