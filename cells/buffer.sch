v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {buffer              ring to CMOS converter, output enable, 20 fF driver} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=inn}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=oe}
C {ipin.sym} 300 -120 0 0 {name=p7 lab=en}
C {opin.sym} 360 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=vss}
T {converter A, na follows inn} -60 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=MNA1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=da}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {20 fins, pair offset near 0.5 % duty sigma at 125 C} -40 45 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=MNA2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=na}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {input pair, matches the other half} 320 45 0 0 0.15 0.15 {}
C {nfet.sym} 720 0 0 0 {name=MNA3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=ta}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {tail in triode, gate at vdd, 16 fins scale with the pair} 680 45 0 0 0.15 0.15 {}
C {pfet.sym} 1080 0 0 0 {name=MPA1 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=da}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=da}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {mirror diode, 20 fins scale with the pair for matching} 1040 45 0 0 0.15 0.15 {}
C {pfet.sym} 1440 0 0 0 {name=MPA2 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=da}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=na}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {mirror output, matches the diode} 1400 45 0 0 0.15 0.15 {}
T {converter B, nb follows inp} -60 130 0 0 0.3 0.3 {}
C {nfet.sym} 0 220 0 0 {name=MNB1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=db}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
T {20 fins, pair offset near 0.5 % duty sigma at 125 C} -40 265 0 0 0.15 0.15 {}
C {nfet.sym} 360 220 0 0 {name=MNB2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 220 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 380 190 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 380 250 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 380 220 0 1 {name=l28 lab=vss}
T {input pair, matches the other half} 320 265 0 0 0.15 0.15 {}
C {nfet.sym} 720 220 0 0 {name=MNB3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 700 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 740 190 0 1 {name=l30 lab=tb}
C {lab_pin.sym} 740 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l32 lab=vss}
T {tail in triode, gate at vdd, 16 fins scale with the pair} 680 265 0 0 0.15 0.15 {}
C {pfet.sym} 1080 220 0 0 {name=MPB1 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1060 220 0 0 {name=l33 lab=db}
C {lab_pin.sym} 1100 190 0 1 {name=l34 lab=db}
C {lab_pin.sym} 1100 250 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 220 0 1 {name=l36 lab=vdd}
T {mirror diode, 20 fins scale with the pair for matching} 1040 265 0 0 0.15 0.15 {}
C {pfet.sym} 1440 220 0 0 {name=MPB2 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 220 0 0 {name=l37 lab=db}
C {lab_pin.sym} 1460 190 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 1460 250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1460 220 0 1 {name=l40 lab=vdd}
T {mirror output, matches the diode} 1400 265 0 0 0.15 0.15 {}
T {restoring inverters and cross-coupled pair that averages the two edges} -60 350 0 0 0.3 0.3 {}
C {pfet.sym} 0 440 0 0 {name=MP1A model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=na}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=pa}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vdd}
T {restoring, 8 fins halve the offset variance, outdrive the cross pair} -40 485 0 0 0.15 0.15 {}
C {nfet.sym} 360 440 0 0 {name=MN1A model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 440 0 0 {name=l45 lab=na}
C {lab_pin.sym} 380 410 0 1 {name=l46 lab=pa}
C {lab_pin.sym} 380 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 440 0 1 {name=l48 lab=vss}
T {restoring, 8 fins halve the offset variance, outdrive the cross pair} 320 485 0 0 0.15 0.15 {}
C {pfet.sym} 720 440 0 0 {name=MP1B model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 440 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 740 410 0 1 {name=l50 lab=pb}
C {lab_pin.sym} 740 470 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 740 440 0 1 {name=l52 lab=vdd}
T {restoring, matches side A} 680 485 0 0 0.15 0.15 {}
C {nfet.sym} 1080 440 0 0 {name=MN1B model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 440 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 1100 410 0 1 {name=l54 lab=pb}
C {lab_pin.sym} 1100 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l56 lab=vss}
T {restoring, matches side A} 1040 485 0 0 0.15 0.15 {}
C {pfet.sym} 1440 440 0 0 {name=MPXA model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1420 440 0 0 {name=l57 lab=pa}
C {lab_pin.sym} 1460 410 0 1 {name=l58 lab=pb}
C {lab_pin.sym} 1460 470 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1460 440 0 1 {name=l60 lab=vdd}
T {cross pair, 6 fins, 3 to 4 of the inverters, stronger raises mismatch} 1400 485 0 0 0.15 0.15 {}
C {nfet.sym} 1800 440 0 0 {name=MNXA model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1780 440 0 0 {name=l61 lab=pa}
C {lab_pin.sym} 1820 410 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 1820 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l64 lab=vss}
T {cross pair, 6 fins, 3 to 4 of the inverters, stronger raises mismatch} 1760 485 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=MPXB model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -20 660 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=pa}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=vdd}
T {cross pair, matches XA} -40 705 0 0 0.15 0.15 {}
C {nfet.sym} 360 660 0 0 {name=MNXB model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 340 660 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 380 630 0 1 {name=l70 lab=pa}
C {lab_pin.sym} 380 690 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l72 lab=vss}
T {cross pair, matches XA} 320 705 0 0 0.15 0.15 {}
T {gated taper and driver for 20 fF} -60 790 0 0 0.3 0.3 {}
C {pfet.sym} 0 880 0 0 {name=MP2A model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 880 0 0 {name=l73 lab=pa}
C {lab_pin.sym} 20 850 0 1 {name=l74 lab=qa}
C {lab_pin.sym} 20 910 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l76 lab=vdd}
T {taper, fan-out near 8} -40 925 0 0 0.15 0.15 {}
C {nfet.sym} 360 880 0 0 {name=MN2A model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 340 880 0 0 {name=l77 lab=pa}
C {lab_pin.sym} 380 850 0 1 {name=l78 lab=qa}
C {lab_pin.sym} 380 910 0 1 {name=l79 lab=gate_stack}
C {lab_pin.sym} 380 880 0 1 {name=l80 lab=vss}
T {taper, 10 on 24 fins keeps the duty of the ungated 8} 320 925 0 0 0.15 0.15 {}
C {pfet.sym} 720 880 0 0 {name=MP2B model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 880 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 740 850 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 740 910 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 740 880 0 1 {name=l84 lab=vdd}
T {twin of the taper, balances pb against pa} 680 925 0 0 0.15 0.15 {}
C {nfet.sym} 1080 880 0 0 {name=MN2B model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1060 880 0 0 {name=l85 lab=pb}
C {lab_pin.sym} 1100 850 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 1100 910 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 880 0 1 {name=l88 lab=vss}
T {twin of the taper, balances pb against pa} 1040 925 0 0 0.15 0.15 {}
C {pfet.sym} 1440 880 0 0 {name=MP3A model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} 1420 880 0 0 {name=l89 lab=qa}
C {lab_pin.sym} 1460 850 0 1 {name=l90 lab=out}
C {lab_pin.sym} 1460 910 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 880 0 1 {name=l92 lab=vdd}
T {driver, 34 to 28 fins sets 50 % duty at tt} 1400 925 0 0 0.15 0.15 {}
C {nfet.sym} 1800 880 0 0 {name=MN3A model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1780 880 0 0 {name=l93 lab=qa}
C {lab_pin.sym} 1820 850 0 1 {name=l94 lab=out}
C {lab_pin.sym} 1820 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l96 lab=vss}
T {driver for 20 fF} 1760 925 0 0 0.15 0.15 {}
T {output enable, sampled as the output falls} -60 1330 0 0 0.3 0.3 {}
C {nfet.sym} 0 1420 0 0 {name=MN2E model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} -20 1420 0 0 {name=l119 lab=enable}
C {lab_pin.sym} 20 1390 0 1 {name=l120 lab=gate_stack}
C {lab_pin.sym} 20 1450 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1420 0 1 {name=l122 lab=vss}
T {enable foot, wide so the stack stays fast} -40 1465 0 0 0.15 0.15 {}
C {pfet.sym} 360 1420 0 0 {name=MP2E model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1420 0 0 {name=l123 lab=enable}
C {lab_pin.sym} 380 1390 0 1 {name=l124 lab=qa}
C {lab_pin.sym} 380 1450 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 380 1420 0 1 {name=l126 lab=vdd}
T {holds qa high, so out low, while disabled} 320 1465 0 0 0.15 0.15 {}
C {pfet.sym} 720 1420 0 0 {name=MPR1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1420 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 740 1390 0 1 {name=l128 lab=retime}
C {lab_pin.sym} 740 1450 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 740 1420 0 1 {name=l130 lab=vdd}
T {retime rises as the output falls} 680 1465 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1420 0 0 {name=MNR1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1420 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 1100 1390 0 1 {name=l132 lab=retime}
C {lab_pin.sym} 1100 1450 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1100 1420 0 1 {name=l134 lab=vss}
T {retime} 1040 1465 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1420 0 0 {name=MPR2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1420 0 0 {name=l135 lab=retime}
C {lab_pin.sym} 1460 1390 0 1 {name=l136 lab=late}
C {lab_pin.sym} 1460 1450 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1460 1420 0 1 {name=l138 lab=vdd}
T {late opens the master after the slave shuts} 1400 1465 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1420 0 0 {name=MNR2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1420 0 0 {name=l139 lab=retime}
C {lab_pin.sym} 1820 1390 0 1 {name=l140 lab=late}
C {lab_pin.sym} 1820 1450 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1820 1420 0 1 {name=l142 lab=vss}
T {late} 1760 1465 0 0 0.15 0.15 {}
C {nfet.sym} 0 1640 0 0 {name=MNT1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1640 0 0 {name=l143 lab=late}
C {lab_pin.sym} 20 1610 0 1 {name=l144 lab=first}
C {lab_pin.sym} 20 1670 0 1 {name=l145 lab=oe}
C {lab_pin.sym} 20 1640 0 1 {name=l146 lab=vss}
T {master pass gate} -40 1685 0 0 0.15 0.15 {}
C {pfet.sym} 360 1640 0 0 {name=MPT1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1640 0 0 {name=l147 lab=retime}
C {lab_pin.sym} 380 1610 0 1 {name=l148 lab=first}
C {lab_pin.sym} 380 1670 0 1 {name=l149 lab=oe}
C {lab_pin.sym} 380 1640 0 1 {name=l150 lab=vdd}
T {master pass gate} 320 1685 0 0 0.15 0.15 {}
C {pfet.sym} 720 1640 0 0 {name=MPM1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1640 0 0 {name=l151 lab=first}
C {lab_pin.sym} 740 1610 0 1 {name=l152 lab=second}
C {lab_pin.sym} 740 1670 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 740 1640 0 1 {name=l154 lab=vdd}
T {master inverter} 680 1685 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1640 0 0 {name=MNM1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1640 0 0 {name=l155 lab=first}
C {lab_pin.sym} 1100 1610 0 1 {name=l156 lab=second}
C {lab_pin.sym} 1100 1670 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1100 1640 0 1 {name=l158 lab=vss}
T {master inverter} 1040 1685 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1640 0 0 {name=MPK1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1640 0 0 {name=l159 lab=second}
C {lab_pin.sym} 1460 1610 0 1 {name=l160 lab=master_keep_p}
C {lab_pin.sym} 1460 1670 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1460 1640 0 1 {name=l162 lab=vdd}
T {master keeper, regenerates while shut} 1400 1685 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1640 0 0 {name=MPK2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1640 0 0 {name=l163 lab=late}
C {lab_pin.sym} 1820 1610 0 1 {name=l164 lab=first}
C {lab_pin.sym} 1820 1670 0 1 {name=l165 lab=master_keep_p}
C {lab_pin.sym} 1820 1640 0 1 {name=l166 lab=vdd}
T {master keeper clock} 1760 1685 0 0 0.15 0.15 {}
C {nfet.sym} 0 1860 0 0 {name=MNK2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1860 0 0 {name=l167 lab=retime}
C {lab_pin.sym} 20 1830 0 1 {name=l168 lab=first}
C {lab_pin.sym} 20 1890 0 1 {name=l169 lab=master_keep_n}
C {lab_pin.sym} 20 1860 0 1 {name=l170 lab=vss}
T {master keeper clock} -40 1905 0 0 0.15 0.15 {}
C {nfet.sym} 360 1860 0 0 {name=MNK1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1860 0 0 {name=l171 lab=second}
C {lab_pin.sym} 380 1830 0 1 {name=l172 lab=master_keep_n}
C {lab_pin.sym} 380 1890 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 380 1860 0 1 {name=l174 lab=vss}
T {master keeper} 320 1905 0 0 0.15 0.15 {}
C {nfet.sym} 720 1860 0 0 {name=MNT2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1860 0 0 {name=l175 lab=retime}
C {lab_pin.sym} 740 1830 0 1 {name=l176 lab=disable}
C {lab_pin.sym} 740 1890 0 1 {name=l177 lab=second}
C {lab_pin.sym} 740 1860 0 1 {name=l178 lab=vss}
T {slave pass gate} 680 1905 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1860 0 0 {name=MPT2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1860 0 0 {name=l179 lab=qb}
C {lab_pin.sym} 1100 1830 0 1 {name=l180 lab=disable}
C {lab_pin.sym} 1100 1890 0 1 {name=l181 lab=second}
C {lab_pin.sym} 1100 1860 0 1 {name=l182 lab=vdd}
T {slave pass gate} 1040 1905 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1860 0 0 {name=MPE1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1420 1860 0 0 {name=l183 lab=disable}
C {lab_pin.sym} 1460 1830 0 1 {name=l184 lab=enable}
C {lab_pin.sym} 1460 1890 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1460 1860 0 1 {name=l186 lab=vdd}
T {drives the 26 fins of the enable gates} 1400 1905 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1860 0 0 {name=MNE1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1780 1860 0 0 {name=l187 lab=disable}
C {lab_pin.sym} 1820 1830 0 1 {name=l188 lab=enable}
C {lab_pin.sym} 1820 1890 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1820 1860 0 1 {name=l190 lab=vss}
T {drives the enable gates} 1760 1905 0 0 0.15 0.15 {}
C {pfet.sym} 0 2080 0 0 {name=MPK3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2080 0 0 {name=l191 lab=enable}
C {lab_pin.sym} 20 2050 0 1 {name=l192 lab=slave_keep_p}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l194 lab=vdd}
T {slave keeper, regenerates while shut} -40 2125 0 0 0.15 0.15 {}
C {pfet.sym} 360 2080 0 0 {name=MPK4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2080 0 0 {name=l195 lab=retime}
C {lab_pin.sym} 380 2050 0 1 {name=l196 lab=disable}
C {lab_pin.sym} 380 2110 0 1 {name=l197 lab=slave_keep_p}
C {lab_pin.sym} 380 2080 0 1 {name=l198 lab=vdd}
T {slave keeper clock} 320 2125 0 0 0.15 0.15 {}
C {nfet.sym} 720 2080 0 0 {name=MNK4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2080 0 0 {name=l199 lab=qb}
C {lab_pin.sym} 740 2050 0 1 {name=l200 lab=disable}
C {lab_pin.sym} 740 2110 0 1 {name=l201 lab=slave_keep_n}
C {lab_pin.sym} 740 2080 0 1 {name=l202 lab=vss}
T {slave keeper clock} 680 2125 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2080 0 0 {name=MNK3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2080 0 0 {name=l203 lab=enable}
C {lab_pin.sym} 1100 2050 0 1 {name=l204 lab=slave_keep_n}
C {lab_pin.sym} 1100 2110 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1100 2080 0 1 {name=l206 lab=vss}
T {slave keeper} 1040 2125 0 0 0.15 0.15 {}
T {retimer reset, held while en is low} -60 2190 0 0 0.3 0.3 {}
C {pfet.sym} 0 2300 0 0 {name=MPZ1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2300 0 0 {name=l221 lab=en}
C {lab_pin.sym} 20 2270 0 1 {name=l222 lab=enb}
C {lab_pin.sym} 20 2330 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l224 lab=vdd}
T {enb drives one 4-fin gate} -40 2345 0 0 0.15 0.15 {}
C {nfet.sym} 360 2300 0 0 {name=MNZ1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2300 0 0 {name=l225 lab=en}
C {lab_pin.sym} 380 2270 0 1 {name=l226 lab=enb}
C {lab_pin.sym} 380 2330 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 380 2300 0 1 {name=l228 lab=vss}
T {enb} 320 2345 0 0 0.15 0.15 {}
C {nfet.sym} 720 2300 0 0 {name=MNZ2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 2300 0 0 {name=l229 lab=enb}
C {lab_pin.sym} 740 2270 0 1 {name=l230 lab=first}
C {lab_pin.sym} 740 2330 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 740 2300 0 1 {name=l232 lab=vss}
T {clears the master, outpulls its 2-fin keeper stack} 680 2345 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2300 0 0 {name=MPZ2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 2300 0 0 {name=l233 lab=en}
C {lab_pin.sym} 1100 2270 0 1 {name=l234 lab=disable}
C {lab_pin.sym} 1100 2330 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1100 2300 0 1 {name=l236 lab=vdd}
T {sets the slave disabled, outpulls its 2-fin keeper stack} 1040 2345 0 0 0.15 0.15 {}
T {wire loads} -60 1070 0 0 0.3 0.3 {}
C {cap.sym} 0 1160 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1130 0 0 {name=l97 lab=da}
C {lab_pin.sym} 0 1190 0 0 {name=l98 lab=vss}
T {wire load on da} -40 1205 0 0 0.15 0.15 {}
C {cap.sym} 180 1160 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 180 1130 0 0 {name=l99 lab=ta}
C {lab_pin.sym} 180 1190 0 0 {name=l100 lab=vss}
T {wire load on ta} 140 1205 0 0 0.15 0.15 {}
C {cap.sym} 360 1160 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 360 1130 0 0 {name=l101 lab=na}
C {lab_pin.sym} 360 1190 0 0 {name=l102 lab=vss}
T {wire load on na} 320 1205 0 0 0.15 0.15 {}
C {cap.sym} 540 1160 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 540 1130 0 0 {name=l103 lab=db}
C {lab_pin.sym} 540 1190 0 0 {name=l104 lab=vss}
T {wire load on db} 500 1205 0 0 0.15 0.15 {}
C {cap.sym} 720 1160 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 720 1130 0 0 {name=l105 lab=tb}
C {lab_pin.sym} 720 1190 0 0 {name=l106 lab=vss}
T {wire load on tb} 680 1205 0 0 0.15 0.15 {}
C {cap.sym} 900 1160 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 900 1130 0 0 {name=l107 lab=nb}
C {lab_pin.sym} 900 1190 0 0 {name=l108 lab=vss}
T {wire load on nb} 860 1205 0 0 0.15 0.15 {}
C {cap.sym} 1080 1160 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1080 1130 0 0 {name=l109 lab=pa}
C {lab_pin.sym} 1080 1190 0 0 {name=l110 lab=vss}
T {wire load on pa} 1040 1205 0 0 0.15 0.15 {}
C {cap.sym} 1260 1160 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1260 1130 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 1260 1190 0 0 {name=l112 lab=vss}
T {wire load on pb} 1220 1205 0 0 0.15 0.15 {}
C {cap.sym} 1440 1160 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1440 1130 0 0 {name=l113 lab=qa}
C {lab_pin.sym} 1440 1190 0 0 {name=l114 lab=vss}
T {wire load on qa} 1400 1205 0 0 0.15 0.15 {}
C {cap.sym} 1620 1160 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1620 1130 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 1620 1190 0 0 {name=l116 lab=vss}
T {wire load on qb} 1580 1205 0 0 0.15 0.15 {}
C {cap.sym} 1800 1160 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1800 1130 0 0 {name=l117 lab=out}
C {lab_pin.sym} 1800 1190 0 0 {name=l118 lab=vss}
T {wire load on out} 1760 1205 0 0 0.15 0.15 {}
C {cap.sym} 0 2500 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 0 2470 0 0 {name=l207 lab=oe}
C {lab_pin.sym} 0 2530 0 0 {name=l208 lab=vss}
T {wire load on oe} -40 2545 0 0 0.15 0.15 {}
C {cap.sym} 180 2500 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 180 2470 0 0 {name=l209 lab=retime}
C {lab_pin.sym} 180 2530 0 0 {name=l210 lab=vss}
T {wire load on retime} 140 2545 0 0 0.15 0.15 {}
C {cap.sym} 360 2500 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 2470 0 0 {name=l211 lab=late}
C {lab_pin.sym} 360 2530 0 0 {name=l212 lab=vss}
T {wire load on late} 320 2545 0 0 0.15 0.15 {}
C {cap.sym} 540 2500 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 540 2470 0 0 {name=l213 lab=first}
C {lab_pin.sym} 540 2530 0 0 {name=l214 lab=vss}
T {wire load on first} 500 2545 0 0 0.15 0.15 {}
C {cap.sym} 720 2500 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 720 2470 0 0 {name=l215 lab=second}
C {lab_pin.sym} 720 2530 0 0 {name=l216 lab=vss}
T {wire load on second} 680 2545 0 0 0.15 0.15 {}
C {cap.sym} 900 2500 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 900 2470 0 0 {name=l217 lab=disable}
C {lab_pin.sym} 900 2530 0 0 {name=l218 lab=vss}
T {wire load on disable} 860 2545 0 0 0.15 0.15 {}
C {cap.sym} 1080 2500 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1080 2470 0 0 {name=l219 lab=enable}
C {lab_pin.sym} 1080 2530 0 0 {name=l220 lab=vss}
T {wire load on enable} 1040 2545 0 0 0.15 0.15 {}
C {cap.sym} 1260 2500 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1260 2470 0 0 {name=l237 lab=en}
C {lab_pin.sym} 1260 2530 0 0 {name=l238 lab=vss}
T {wire load on en} 1220 2545 0 0 0.15 0.15 {}
C {cap.sym} 1440 2500 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1440 2470 0 0 {name=l239 lab=enb}
C {lab_pin.sym} 1440 2530 0 0 {name=l240 lab=vss}
T {wire load on enb} 1400 2545 0 0 0.15 0.15 {}
