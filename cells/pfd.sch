v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {pfd                 TSPC phase-frequency detector with delayed reset} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=ref}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=fb}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=hold}
C {opin.sym} 360 -120 0 0 {name=p4 lab=up}
C {opin.sym} 480 -120 0 0 {name=p5 lab=upb}
C {opin.sym} 600 -120 0 0 {name=p6 lab=dn}
C {opin.sym} 720 -120 0 0 {name=p7 lab=dnb}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=vss}
T {---- ref flip-flop ----} -40 10 0 0 0.25 0.25 {}
C {pfet.sym} 0 100 0 0 {name=MP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=stack_up}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {precharge, off in reset} -40 145 0 0 0.15 0.15 {}
C {pfet.sym} 360 100 0 0 {name=MP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 380 70 0 1 {name=l6 lab=pre_up}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=stack_up}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=vdd}
T {precharge while the clock is low} 320 145 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 740 70 0 1 {name=l10 lab=pre_up}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {reset discharge} 680 145 0 0 0.15 0.15 {}
C {pfet.sym} 1080 100 0 0 {name=MP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 100 0 0 {name=l13 lab=pre_up}
C {lab_pin.sym} 1100 70 0 1 {name=l14 lab=latch_up}
C {lab_pin.sym} 1100 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 100 0 1 {name=l16 lab=vdd}
T {restores the latch node in reset} 1040 145 0 0 0.15 0.15 {}
C {nfet.sym} 1440 100 0 0 {name=MN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 100 0 0 {name=l17 lab=pre_up}
C {lab_pin.sym} 1460 70 0 1 {name=l18 lab=latch_up}
C {lab_pin.sym} 1460 130 0 1 {name=l19 lab=foot_up}
C {lab_pin.sym} 1460 100 0 1 {name=l20 lab=vss}
T {evaluate} 1400 145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 100 0 0 {name=MN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 1820 70 0 1 {name=l22 lab=foot_up}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=vss}
T {clocked foot} 1760 145 0 0 0.15 0.15 {}
T {---- up drivers ----} -40 210 0 0 0.25 0.25 {}
C {nfet.sym} 0 300 0 0 {name=MN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=delay_up}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=latch_up}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {pass gate, matches one inverter delay} -40 345 0 0 0.15 0.15 {}
C {pfet.sym} 360 300 0 0 {name=MP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 300 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 380 270 0 1 {name=l30 lab=delay_up}
C {lab_pin.sym} 380 330 0 1 {name=l31 lab=latch_up}
C {lab_pin.sym} 380 300 0 1 {name=l32 lab=vdd}
T {pass gate} 320 345 0 0 0.15 0.15 {}
C {pfet.sym} 720 300 0 0 {name=MP5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 300 0 0 {name=l33 lab=delay_up}
C {lab_pin.sym} 740 270 0 1 {name=l34 lab=up}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
T {drives pump switches and reset} 680 345 0 0 0.15 0.15 {}
C {nfet.sym} 1080 300 0 0 {name=MN5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 300 0 0 {name=l37 lab=delay_up}
C {lab_pin.sym} 1100 270 0 1 {name=l38 lab=up}
C {lab_pin.sym} 1100 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=vss}
T {drives pump switches and reset} 1040 345 0 0 0.15 0.15 {}
C {pfet.sym} 1440 300 0 0 {name=MP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 300 0 0 {name=l41 lab=latch_up}
C {lab_pin.sym} 1460 270 0 1 {name=l42 lab=buffer_up}
C {lab_pin.sym} 1460 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l44 lab=vdd}
T {complement path, first stage} 1400 345 0 0 0.15 0.15 {}
C {nfet.sym} 1800 300 0 0 {name=MN6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 300 0 0 {name=l45 lab=latch_up}
C {lab_pin.sym} 1820 270 0 1 {name=l46 lab=buffer_up}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=vss}
T {complement path, first stage} 1760 345 0 0 0.15 0.15 {}
C {pfet.sym} 0 500 0 0 {name=MP7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 500 0 0 {name=l49 lab=buffer_up}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=upb}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
T {drives pump switches} -40 545 0 0 0.15 0.15 {}
C {nfet.sym} 360 500 0 0 {name=MN7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 500 0 0 {name=l53 lab=buffer_up}
C {lab_pin.sym} 380 470 0 1 {name=l54 lab=upb}
C {lab_pin.sym} 380 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 500 0 1 {name=l56 lab=vss}
T {drives pump switches} 320 545 0 0 0.15 0.15 {}
T {---- fb flip-flop ----} -40 610 0 0 0.25 0.25 {}
C {pfet.sym} 0 700 0 0 {name=MP21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 700 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 20 670 0 1 {name=l58 lab=stack_dn}
C {lab_pin.sym} 20 730 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l60 lab=vdd}
T {precharge, off in reset} -40 745 0 0 0.15 0.15 {}
C {pfet.sym} 360 700 0 0 {name=MP22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 700 0 0 {name=l61 lab=fb}
C {lab_pin.sym} 380 670 0 1 {name=l62 lab=pre_dn}
C {lab_pin.sym} 380 730 0 1 {name=l63 lab=stack_dn}
C {lab_pin.sym} 380 700 0 1 {name=l64 lab=vdd}
T {precharge while the clock is low} 320 745 0 0 0.15 0.15 {}
C {nfet.sym} 720 700 0 0 {name=MN21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 700 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 740 670 0 1 {name=l66 lab=pre_dn}
C {lab_pin.sym} 740 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 700 0 1 {name=l68 lab=vss}
T {reset discharge} 680 745 0 0 0.15 0.15 {}
C {pfet.sym} 1080 700 0 0 {name=MP23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 700 0 0 {name=l69 lab=pre_dn}
C {lab_pin.sym} 1100 670 0 1 {name=l70 lab=latch_dn}
C {lab_pin.sym} 1100 730 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 700 0 1 {name=l72 lab=vdd}
T {restores the latch node in reset} 1040 745 0 0 0.15 0.15 {}
C {nfet.sym} 1440 700 0 0 {name=MN22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 700 0 0 {name=l73 lab=pre_dn}
C {lab_pin.sym} 1460 670 0 1 {name=l74 lab=latch_dn}
C {lab_pin.sym} 1460 730 0 1 {name=l75 lab=foot_dn}
C {lab_pin.sym} 1460 700 0 1 {name=l76 lab=vss}
T {evaluate} 1400 745 0 0 0.15 0.15 {}
C {nfet.sym} 1800 700 0 0 {name=MN23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 700 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 1820 670 0 1 {name=l78 lab=foot_dn}
C {lab_pin.sym} 1820 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l80 lab=vss}
T {clocked foot} 1760 745 0 0 0.15 0.15 {}
T {---- dn drivers ----} -40 810 0 0 0.25 0.25 {}
C {nfet.sym} 0 900 0 0 {name=MN24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 900 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 870 0 1 {name=l82 lab=delay_dn}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=latch_dn}
C {lab_pin.sym} 20 900 0 1 {name=l84 lab=vss}
T {pass gate, matches one inverter delay} -40 945 0 0 0.15 0.15 {}
C {pfet.sym} 360 900 0 0 {name=MP24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 900 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 380 870 0 1 {name=l86 lab=delay_dn}
C {lab_pin.sym} 380 930 0 1 {name=l87 lab=latch_dn}
C {lab_pin.sym} 380 900 0 1 {name=l88 lab=vdd}
T {pass gate} 320 945 0 0 0.15 0.15 {}
C {pfet.sym} 720 900 0 0 {name=MP25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 900 0 0 {name=l89 lab=delay_dn}
C {lab_pin.sym} 740 870 0 1 {name=l90 lab=dn}
C {lab_pin.sym} 740 930 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 740 900 0 1 {name=l92 lab=vdd}
T {drives pump switches and reset} 680 945 0 0 0.15 0.15 {}
C {nfet.sym} 1080 900 0 0 {name=MN25 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 900 0 0 {name=l93 lab=delay_dn}
C {lab_pin.sym} 1100 870 0 1 {name=l94 lab=dn}
C {lab_pin.sym} 1100 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1100 900 0 1 {name=l96 lab=vss}
T {drives pump switches and reset} 1040 945 0 0 0.15 0.15 {}
C {pfet.sym} 1440 900 0 0 {name=MP26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 900 0 0 {name=l97 lab=latch_dn}
C {lab_pin.sym} 1460 870 0 1 {name=l98 lab=buffer_dn}
C {lab_pin.sym} 1460 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1460 900 0 1 {name=l100 lab=vdd}
T {complement path, first stage} 1400 945 0 0 0.15 0.15 {}
C {nfet.sym} 1800 900 0 0 {name=MN26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 900 0 0 {name=l101 lab=latch_dn}
C {lab_pin.sym} 1820 870 0 1 {name=l102 lab=buffer_dn}
C {lab_pin.sym} 1820 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l104 lab=vss}
T {complement path, first stage} 1760 945 0 0 0.15 0.15 {}
C {pfet.sym} 0 1100 0 0 {name=MP27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 1100 0 0 {name=l105 lab=buffer_dn}
C {lab_pin.sym} 20 1070 0 1 {name=l106 lab=dnb}
C {lab_pin.sym} 20 1130 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l108 lab=vdd}
T {drives pump switches} -40 1145 0 0 0.15 0.15 {}
C {nfet.sym} 360 1100 0 0 {name=MN27 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 1100 0 0 {name=l109 lab=buffer_dn}
C {lab_pin.sym} 380 1070 0 1 {name=l110 lab=dnb}
C {lab_pin.sym} 380 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l112 lab=vss}
T {drives pump switches} 320 1145 0 0 0.15 0.15 {}
T {---- reset ----} -40 1210 0 0 0.25 0.25 {}
C {nfet.sym} 0 1300 0 0 {name=MN41 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1300 0 0 {name=l113 lab=up}
C {lab_pin.sym} 20 1270 0 1 {name=l114 lab=rstb}
C {lab_pin.sym} 20 1330 0 1 {name=l115 lab=and_mid}
C {lab_pin.sym} 20 1300 0 1 {name=l116 lab=vss}
T {up and dn both high} -40 1345 0 0 0.15 0.15 {}
C {nfet.sym} 360 1300 0 0 {name=MN42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1300 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 380 1270 0 1 {name=l118 lab=and_mid}
C {lab_pin.sym} 380 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 380 1300 0 1 {name=l120 lab=vss}
T {up and dn both high} 320 1345 0 0 0.15 0.15 {}
C {nfet.sym} 720 1300 0 0 {name=MN43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1300 0 0 {name=l121 lab=hold}
C {lab_pin.sym} 740 1270 0 1 {name=l122 lab=rstb}
C {lab_pin.sym} 740 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l124 lab=vss}
T {hold forces reset} 680 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1300 0 0 {name=MP41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1300 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 1100 1270 0 1 {name=l126 lab=or_mid}
C {lab_pin.sym} 1100 1330 0 1 {name=l127 lab=free_mid}
C {lab_pin.sym} 1100 1300 0 1 {name=l128 lab=vdd}
T {pull-up, hold low} 1040 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1300 0 0 {name=MP42 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1300 0 0 {name=l129 lab=up}
C {lab_pin.sym} 1460 1270 0 1 {name=l130 lab=rstb}
C {lab_pin.sym} 1460 1330 0 1 {name=l131 lab=or_mid}
C {lab_pin.sym} 1460 1300 0 1 {name=l132 lab=vdd}
T {pull-up, up low} 1400 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1300 0 0 {name=MP43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1300 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 1820 1270 0 1 {name=l134 lab=rstb}
C {lab_pin.sym} 1820 1330 0 1 {name=l135 lab=or_mid}
C {lab_pin.sym} 1820 1300 0 1 {name=l136 lab=vdd}
T {pull-up, dn low} 1760 1345 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=MP44 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 1500 0 0 {name=l137 lab=rstb}
C {lab_pin.sym} 20 1470 0 1 {name=l138 lab=rst}
C {lab_pin.sym} 20 1530 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l140 lab=vdd}
T {reset driver, sets the 30 ps pulse} -40 1545 0 0 0.15 0.15 {}
C {nfet.sym} 360 1500 0 0 {name=MN44 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 1500 0 0 {name=l141 lab=rstb}
C {lab_pin.sym} 380 1470 0 1 {name=l142 lab=rst}
C {lab_pin.sym} 380 1530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 380 1500 0 1 {name=l144 lab=vss}
T {reset driver} 320 1545 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 1610 0 0 0.25 0.25 {}
C {cap.sym} 0 1700 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1670 0 1 {name=l145 lab=dn}
C {lab_pin.sym} 0 1730 0 1 {name=l146 lab=vss}
C {cap.sym} 360 1700 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 1670 0 1 {name=l147 lab=dnb}
C {lab_pin.sym} 360 1730 0 1 {name=l148 lab=vss}
C {cap.sym} 720 1700 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 1670 0 1 {name=l149 lab=up}
C {lab_pin.sym} 720 1730 0 1 {name=l150 lab=vss}
C {cap.sym} 1080 1700 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 1670 0 1 {name=l151 lab=upb}
C {lab_pin.sym} 1080 1730 0 1 {name=l152 lab=vss}
C {cap.sym} 1440 1700 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 1670 0 1 {name=l153 lab=and_mid}
C {lab_pin.sym} 1440 1730 0 1 {name=l154 lab=vss}
C {cap.sym} 1800 1700 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 1670 0 1 {name=l155 lab=buffer_dn}
C {lab_pin.sym} 1800 1730 0 1 {name=l156 lab=vss}
C {cap.sym} 0 1900 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 1870 0 1 {name=l157 lab=buffer_up}
C {lab_pin.sym} 0 1930 0 1 {name=l158 lab=vss}
C {cap.sym} 360 1900 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 1870 0 1 {name=l159 lab=delay_dn}
C {lab_pin.sym} 360 1930 0 1 {name=l160 lab=vss}
C {cap.sym} 720 1900 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 1870 0 1 {name=l161 lab=delay_up}
C {lab_pin.sym} 720 1930 0 1 {name=l162 lab=vss}
C {cap.sym} 1080 1900 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 1870 0 1 {name=l163 lab=foot_dn}
C {lab_pin.sym} 1080 1930 0 1 {name=l164 lab=vss}
C {cap.sym} 1440 1900 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 1870 0 1 {name=l165 lab=foot_up}
C {lab_pin.sym} 1440 1930 0 1 {name=l166 lab=vss}
C {cap.sym} 1800 1900 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 1870 0 1 {name=l167 lab=latch_dn}
C {lab_pin.sym} 1800 1930 0 1 {name=l168 lab=vss}
C {cap.sym} 0 2100 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 2070 0 1 {name=l169 lab=latch_up}
C {lab_pin.sym} 0 2130 0 1 {name=l170 lab=vss}
C {cap.sym} 360 2100 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 2070 0 1 {name=l171 lab=or_mid}
C {lab_pin.sym} 360 2130 0 1 {name=l172 lab=vss}
C {cap.sym} 720 2100 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 2070 0 1 {name=l173 lab=pre_dn}
C {lab_pin.sym} 720 2130 0 1 {name=l174 lab=vss}
C {cap.sym} 1080 2100 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 2070 0 1 {name=l175 lab=pre_up}
C {lab_pin.sym} 1080 2130 0 1 {name=l176 lab=vss}
C {cap.sym} 1440 2100 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 2070 0 1 {name=l177 lab=rst}
C {lab_pin.sym} 1440 2130 0 1 {name=l178 lab=vss}
C {cap.sym} 1800 2100 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 2070 0 1 {name=l179 lab=rstb}
C {lab_pin.sym} 1800 2130 0 1 {name=l180 lab=vss}
C {cap.sym} 0 2300 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 2270 0 1 {name=l181 lab=stack_dn}
C {lab_pin.sym} 0 2330 0 1 {name=l182 lab=vss}
C {cap.sym} 360 2300 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 2270 0 1 {name=l183 lab=stack_up}
C {lab_pin.sym} 360 2330 0 1 {name=l184 lab=vss}
T {---- reference-loss latch ----} -40 2410 0 0 0.25 0.25 {}
C {pfet.sym} 0 2500 0 0 {name=MP51 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2500 0 0 {name=l185 lab=dnb}
C {lab_pin.sym} 20 2470 0 1 {name=l186 lab=arm_stack}
C {lab_pin.sym} 20 2530 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2500 0 1 {name=l188 lab=vdd}
T {precharge only while dn is set} -40 2545 0 0 0.15 0.15 {}
C {pfet.sym} 360 2500 0 0 {name=MP52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2500 0 0 {name=l189 lab=fb}
C {lab_pin.sym} 380 2470 0 1 {name=l190 lab=seen_dn}
C {lab_pin.sym} 380 2530 0 1 {name=l191 lab=arm_stack}
C {lab_pin.sym} 380 2500 0 1 {name=l192 lab=vdd}
T {and while fb is low} 320 2545 0 0 0.15 0.15 {}
C {nfet.sym} 720 2500 0 0 {name=MN51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2500 0 0 {name=l193 lab=dnb}
C {lab_pin.sym} 740 2470 0 1 {name=l194 lab=seen_dn}
C {lab_pin.sym} 740 2530 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 740 2500 0 1 {name=l196 lab=vss}
T {cleared while dn is low} 680 2545 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2500 0 0 {name=MP53 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2500 0 0 {name=l197 lab=seen_dn}
C {lab_pin.sym} 1100 2470 0 1 {name=l198 lab=armb}
C {lab_pin.sym} 1100 2530 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1100 2500 0 1 {name=l200 lab=vdd}
T {restores armb} 1040 2545 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2500 0 0 {name=MN52 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2500 0 0 {name=l201 lab=seen_dn}
C {lab_pin.sym} 1460 2470 0 1 {name=l202 lab=armb}
C {lab_pin.sym} 1460 2530 0 1 {name=l203 lab=arm_foot}
C {lab_pin.sym} 1460 2500 0 1 {name=l204 lab=vss}
T {evaluate} 1400 2545 0 0 0.15 0.15 {}
C {nfet.sym} 1800 2500 0 0 {name=MN53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 2500 0 0 {name=l205 lab=fb}
C {lab_pin.sym} 1820 2470 0 1 {name=l206 lab=arm_foot}
C {lab_pin.sym} 1820 2530 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1820 2500 0 1 {name=l208 lab=vss}
T {clocked foot} 1760 2545 0 0 0.15 0.15 {}
C {pfet.sym} 0 2700 0 0 {name=MP54 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2700 0 0 {name=l209 lab=heldb}
C {lab_pin.sym} 20 2670 0 1 {name=l210 lab=clr_stack}
C {lab_pin.sym} 20 2730 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2700 0 1 {name=l212 lab=vdd}
T {precharge only while held} -40 2745 0 0 0.15 0.15 {}
C {pfet.sym} 360 2700 0 0 {name=MP55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2700 0 0 {name=l213 lab=ref}
C {lab_pin.sym} 380 2670 0 1 {name=l214 lab=ref_low}
C {lab_pin.sym} 380 2730 0 1 {name=l215 lab=clr_stack}
C {lab_pin.sym} 380 2700 0 1 {name=l216 lab=vdd}
T {and while ref is low} 320 2745 0 0 0.15 0.15 {}
C {nfet.sym} 720 2700 0 0 {name=MN54 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2700 0 0 {name=l217 lab=heldb}
C {lab_pin.sym} 740 2670 0 1 {name=l218 lab=ref_low}
C {lab_pin.sym} 740 2730 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 740 2700 0 1 {name=l220 lab=vss}
T {cleared while not held} 680 2745 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2700 0 0 {name=MP56 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2700 0 0 {name=l221 lab=ref_low}
C {lab_pin.sym} 1100 2670 0 1 {name=l222 lab=clrb}
C {lab_pin.sym} 1100 2730 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1100 2700 0 1 {name=l224 lab=vdd}
T {restores clrb} 1040 2745 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2700 0 0 {name=MN55 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2700 0 0 {name=l225 lab=ref_low}
C {lab_pin.sym} 1460 2670 0 1 {name=l226 lab=clrb}
C {lab_pin.sym} 1460 2730 0 1 {name=l227 lab=clr_foot}
C {lab_pin.sym} 1460 2700 0 1 {name=l228 lab=vss}
T {evaluate} 1400 2745 0 0 0.15 0.15 {}
C {nfet.sym} 1800 2700 0 0 {name=MN56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 2700 0 0 {name=l229 lab=ref}
C {lab_pin.sym} 1820 2670 0 1 {name=l230 lab=clr_foot}
C {lab_pin.sym} 1820 2730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1820 2700 0 1 {name=l232 lab=vss}
T {clocked foot} 1760 2745 0 0 0.15 0.15 {}
C {pfet.sym} 0 2900 0 0 {name=MP57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2900 0 0 {name=l233 lab=armb}
C {lab_pin.sym} 20 2870 0 1 {name=l234 lab=held}
C {lab_pin.sym} 20 2930 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 20 2900 0 1 {name=l236 lab=vdd}
T {set side of the latch} -40 2945 0 0 0.15 0.15 {}
C {pfet.sym} 360 2900 0 0 {name=MP58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2900 0 0 {name=l237 lab=heldb}
C {lab_pin.sym} 380 2870 0 1 {name=l238 lab=held}
C {lab_pin.sym} 380 2930 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 380 2900 0 1 {name=l240 lab=vdd}
T {set side of the latch} 320 2945 0 0 0.15 0.15 {}
C {nfet.sym} 720 2900 0 0 {name=MN57 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 2900 0 0 {name=l241 lab=armb}
C {lab_pin.sym} 740 2870 0 1 {name=l242 lab=held}
C {lab_pin.sym} 740 2930 0 1 {name=l243 lab=set_mid}
C {lab_pin.sym} 740 2900 0 1 {name=l244 lab=vss}
T {set side of the latch} 680 2945 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2900 0 0 {name=MN58 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2900 0 0 {name=l245 lab=heldb}
C {lab_pin.sym} 1100 2870 0 1 {name=l246 lab=set_mid}
C {lab_pin.sym} 1100 2930 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1100 2900 0 1 {name=l248 lab=vss}
T {set side of the latch} 1040 2945 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2900 0 0 {name=MP59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 2900 0 0 {name=l249 lab=clrb}
C {lab_pin.sym} 1460 2870 0 1 {name=l250 lab=heldb}
C {lab_pin.sym} 1460 2930 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1460 2900 0 1 {name=l252 lab=vdd}
T {clear side of the latch} 1400 2945 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2900 0 0 {name=MP60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 2900 0 0 {name=l253 lab=held}
C {lab_pin.sym} 1820 2870 0 1 {name=l254 lab=heldb}
C {lab_pin.sym} 1820 2930 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1820 2900 0 1 {name=l256 lab=vdd}
T {clear side of the latch} 1760 2945 0 0 0.15 0.15 {}
C {nfet.sym} 0 3100 0 0 {name=MN59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3100 0 0 {name=l257 lab=held}
C {lab_pin.sym} 20 3070 0 1 {name=l258 lab=heldb}
C {lab_pin.sym} 20 3130 0 1 {name=l259 lab=clr_mid}
C {lab_pin.sym} 20 3100 0 1 {name=l260 lab=vss}
T {clear side of the latch} -40 3145 0 0 0.15 0.15 {}
C {nfet.sym} 360 3100 0 0 {name=MN60 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 3100 0 0 {name=l261 lab=clrb}
C {lab_pin.sym} 380 3070 0 1 {name=l262 lab=clr_mid}
C {lab_pin.sym} 380 3130 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 380 3100 0 1 {name=l264 lab=vss}
T {clear side of the latch} 320 3145 0 0 0.15 0.15 {}
C {nfet.sym} 720 3100 0 0 {name=MN45 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 3100 0 0 {name=l265 lab=held}
C {lab_pin.sym} 740 3070 0 1 {name=l266 lab=rstb}
C {lab_pin.sym} 740 3130 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 740 3100 0 1 {name=l268 lab=vss}
T {held forces reset} 680 3145 0 0 0.15 0.15 {}
C {pfet.sym} 1080 3100 0 0 {name=MP45 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 3100 0 0 {name=l269 lab=held}
C {lab_pin.sym} 1100 3070 0 1 {name=l270 lab=free_mid}
C {lab_pin.sym} 1100 3130 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1100 3100 0 1 {name=l272 lab=vdd}
T {pull-up, not held; wide for the third series device} 1040 3145 0 0 0.15 0.15 {}
C {cap.sym} 0 3400 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 0 3370 0 1 {name=l273 lab=arm_stack}
C {lab_pin.sym} 0 3430 0 1 {name=l274 lab=vss}
C {cap.sym} 360 3400 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 360 3370 0 1 {name=l275 lab=seen_dn}
C {lab_pin.sym} 360 3430 0 1 {name=l276 lab=vss}
C {cap.sym} 720 3400 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 720 3370 0 1 {name=l277 lab=armb}
C {lab_pin.sym} 720 3430 0 1 {name=l278 lab=vss}
C {cap.sym} 1080 3400 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1080 3370 0 1 {name=l279 lab=arm_foot}
C {lab_pin.sym} 1080 3430 0 1 {name=l280 lab=vss}
C {cap.sym} 1440 3400 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 1440 3370 0 1 {name=l281 lab=clr_stack}
C {lab_pin.sym} 1440 3430 0 1 {name=l282 lab=vss}
C {cap.sym} 1800 3400 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 1800 3370 0 1 {name=l283 lab=ref_low}
C {lab_pin.sym} 1800 3430 0 1 {name=l284 lab=vss}
C {cap.sym} 0 3600 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 0 3570 0 1 {name=l285 lab=clrb}
C {lab_pin.sym} 0 3630 0 1 {name=l286 lab=vss}
C {cap.sym} 360 3600 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 360 3570 0 1 {name=l287 lab=clr_foot}
C {lab_pin.sym} 360 3630 0 1 {name=l288 lab=vss}
C {cap.sym} 720 3600 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 720 3570 0 1 {name=l289 lab=held}
C {lab_pin.sym} 720 3630 0 1 {name=l290 lab=vss}
C {cap.sym} 1080 3600 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1080 3570 0 1 {name=l291 lab=heldb}
C {lab_pin.sym} 1080 3630 0 1 {name=l292 lab=vss}
C {cap.sym} 1440 3600 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 1440 3570 0 1 {name=l293 lab=set_mid}
C {lab_pin.sym} 1440 3630 0 1 {name=l294 lab=vss}
C {cap.sym} 1800 3600 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 1800 3570 0 1 {name=l295 lab=clr_mid}
C {lab_pin.sym} 1800 3630 0 1 {name=l296 lab=vss}
C {cap.sym} 0 3800 0 0 {name=CW33 value=\{cwire\}}
C {lab_pin.sym} 0 3770 0 1 {name=l297 lab=free_mid}
C {lab_pin.sym} 0 3830 0 1 {name=l298 lab=vss}
