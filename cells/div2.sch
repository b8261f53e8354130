v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {div2                ring to CMOS stage and TSPC divide-by-2} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 240 -120 0 0 {name=p3 lab=out}
C {opin.sym} 360 -120 0 0 {name=p4 lab=outb}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=vss}
T {ring to CMOS converter} -60 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=dia}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, 2 fins keep the ring load light} -40 45 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=MN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=amp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {input pair, matches MN1} 320 45 0 0 0.15 0.15 {}
C {nfet.sym} 720 0 0 0 {name=MN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {tail in triode, gate at vdd, no bias line} 680 45 0 0 0.15 0.15 {}
C {pfet.sym} 1080 0 0 0 {name=MP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=dia}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=dia}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {mirror diode, as strong as the pair} 1040 45 0 0 0.15 0.15 {}
C {pfet.sym} 1440 0 0 0 {name=MP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=dia}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=amp}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {mirror output, matches MP1} 1400 45 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=MP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=amp}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=ck}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {restoring inverter, 2 fins for 4 clock gates} 1760 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=MN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=amp}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=ck}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {restoring inverter} -40 265 0 0 0.15 0.15 {}
T {TSPC divide-by-2, qb fed back to the data input} -60 350 0 0 0.3 0.3 {}
C {pfet.sym} 0 440 0 0 {name=MP4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 440 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 20 410 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vdd}
T {stage 1 data, 1 fin passes 12 GHz} -40 485 0 0 0.15 0.15 {}
C {pfet.sym} 360 440 0 0 {name=MP5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 440 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 380 410 0 1 {name=l34 lab=x}
C {lab_pin.sym} 380 470 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 380 440 0 1 {name=l36 lab=vdd}
T {stage 1 clock} 320 485 0 0 0.15 0.15 {}
C {nfet.sym} 720 440 0 0 {name=MN5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 440 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 740 410 0 1 {name=l38 lab=x}
C {lab_pin.sym} 740 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l40 lab=vss}
T {stage 1 data} 680 485 0 0 0.15 0.15 {}
C {pfet.sym} 1080 440 0 0 {name=MP6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 440 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 1100 410 0 1 {name=l42 lab=y}
C {lab_pin.sym} 1100 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l44 lab=vdd}
T {stage 2 precharge} 1040 485 0 0 0.15 0.15 {}
C {nfet.sym} 1440 440 0 0 {name=MN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 440 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1460 410 0 1 {name=l46 lab=y}
C {lab_pin.sym} 1460 470 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 1460 440 0 1 {name=l48 lab=vss}
T {stage 2 evaluate} 1400 485 0 0 0.15 0.15 {}
C {nfet.sym} 1800 440 0 0 {name=MN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 440 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1820 410 0 1 {name=l50 lab=s2}
C {lab_pin.sym} 1820 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l52 lab=vss}
T {stage 2 foot} 1760 485 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=MP7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 660 0 0 {name=l53 lab=y}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 20 690 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l56 lab=vdd}
T {stage 3 pull-up} -40 705 0 0 0.15 0.15 {}
C {nfet.sym} 360 660 0 0 {name=MN8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 660 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 380 630 0 1 {name=l58 lab=qb}
C {lab_pin.sym} 380 690 0 1 {name=l59 lab=s3}
C {lab_pin.sym} 380 660 0 1 {name=l60 lab=vss}
T {stage 3 clock} 320 705 0 0 0.15 0.15 {}
C {nfet.sym} 720 660 0 0 {name=MN9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 660 0 0 {name=l61 lab=y}
C {lab_pin.sym} 740 630 0 1 {name=l62 lab=s3}
C {lab_pin.sym} 740 690 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l64 lab=vss}
T {stage 3 pull-down} 680 705 0 0 0.15 0.15 {}
T {outputs} -60 790 0 0 0.3 0.3 {}
C {pfet.sym} 0 880 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 880 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 20 850 0 1 {name=l66 lab=out}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vdd}
T {output, 2 fins for the divp clock buffer} -40 925 0 0 0.15 0.15 {}
C {nfet.sym} 360 880 0 0 {name=MN10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 880 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 380 850 0 1 {name=l70 lab=out}
C {lab_pin.sym} 380 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 880 0 1 {name=l72 lab=vss}
T {output} 320 925 0 0 0.15 0.15 {}
C {pfet.sym} 720 880 0 0 {name=MP9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 880 0 0 {name=l73 lab=out}
C {lab_pin.sym} 740 850 0 1 {name=l74 lab=outb}
C {lab_pin.sym} 740 910 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 880 0 1 {name=l76 lab=vdd}
T {complement, 1 fin, no load in the loop} 680 925 0 0 0.15 0.15 {}
C {nfet.sym} 1080 880 0 0 {name=MN11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 880 0 0 {name=l77 lab=out}
C {lab_pin.sym} 1100 850 0 1 {name=l78 lab=outb}
C {lab_pin.sym} 1100 910 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 880 0 1 {name=l80 lab=vss}
T {complement} 1040 925 0 0 0.15 0.15 {}
T {wire loads} -60 1070 0 0 0.3 0.3 {}
C {cap.sym} 0 1160 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1130 0 0 {name=l81 lab=dia}
C {lab_pin.sym} 0 1190 0 0 {name=l82 lab=vss}
T {wire load on dia} -40 1205 0 0 0.15 0.15 {}
C {cap.sym} 180 1160 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 180 1130 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 180 1190 0 0 {name=l84 lab=vss}
T {wire load on tail} 140 1205 0 0 0.15 0.15 {}
C {cap.sym} 360 1160 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 360 1130 0 0 {name=l85 lab=amp}
C {lab_pin.sym} 360 1190 0 0 {name=l86 lab=vss}
T {wire load on amp} 320 1205 0 0 0.15 0.15 {}
C {cap.sym} 540 1160 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 540 1130 0 0 {name=l87 lab=ck}
C {lab_pin.sym} 540 1190 0 0 {name=l88 lab=vss}
T {wire load on ck} 500 1205 0 0 0.15 0.15 {}
C {cap.sym} 720 1160 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 720 1130 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 720 1190 0 0 {name=l90 lab=vss}
T {wire load on s1} 680 1205 0 0 0.15 0.15 {}
C {cap.sym} 900 1160 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 900 1130 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 900 1190 0 0 {name=l92 lab=vss}
T {wire load on qb} 860 1205 0 0 0.15 0.15 {}
C {cap.sym} 1080 1160 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1080 1130 0 0 {name=l93 lab=x}
C {lab_pin.sym} 1080 1190 0 0 {name=l94 lab=vss}
T {wire load on x} 1040 1205 0 0 0.15 0.15 {}
C {cap.sym} 1260 1160 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1260 1130 0 0 {name=l95 lab=y}
C {lab_pin.sym} 1260 1190 0 0 {name=l96 lab=vss}
T {wire load on y} 1220 1205 0 0 0.15 0.15 {}
C {cap.sym} 1440 1160 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1440 1130 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 1440 1190 0 0 {name=l98 lab=vss}
T {wire load on s2} 1400 1205 0 0 0.15 0.15 {}
C {cap.sym} 1620 1160 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1620 1130 0 0 {name=l99 lab=s3}
C {lab_pin.sym} 1620 1190 0 0 {name=l100 lab=vss}
T {wire load on s3} 1580 1205 0 0 0.15 0.15 {}
C {cap.sym} 1800 1160 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1800 1130 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1800 1190 0 0 {name=l102 lab=vss}
T {wire load on out} 1760 1205 0 0 0.15 0.15 {}
C {cap.sym} 1980 1160 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1980 1130 0 0 {name=l103 lab=outb}
C {lab_pin.sym} 1980 1190 0 0 {name=l104 lab=vss}
T {wire load on outb} 1940 1205 0 0 0.15 0.15 {}
