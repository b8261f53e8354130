v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {lock_det            phase error over 40 ps, sampled on delayed ref} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=up}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=dn}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=ref}
C {opin.sym} 360 -120 0 0 {name=p4 lab=phase_ok}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=vss}
T {---- one of up and dn ----} -40 100 0 0 0.25 0.25 {}
C {pfet.sym} 0 190 0 0 {name=MP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 190 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 160 0 1 {name=l2 lab=both_b}
C {lab_pin.sym} 20 220 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l4 lab=vdd}
T {one fin, light load on up} -40 235 0 0 0.15 0.15 {}
C {pfet.sym} 360 190 0 0 {name=MP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 190 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 380 160 0 1 {name=l6 lab=both_b}
C {lab_pin.sym} 380 220 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 190 0 1 {name=l8 lab=vdd}
T {one fin, light load on dn} 320 235 0 0 0.15 0.15 {}
C {nfet.sym} 720 190 0 0 {name=MN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 190 0 0 {name=l9 lab=up}
C {lab_pin.sym} 740 160 0 1 {name=l10 lab=both_b}
C {lab_pin.sym} 740 220 0 1 {name=l11 lab=nand_mid}
C {lab_pin.sym} 740 190 0 1 {name=l12 lab=vss}
T {both high} 680 235 0 0 0.15 0.15 {}
C {nfet.sym} 1080 190 0 0 {name=MN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 190 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 1100 160 0 1 {name=l14 lab=nand_mid}
C {lab_pin.sym} 1100 220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 190 0 1 {name=l16 lab=vss}
T {both high} 1040 235 0 0 0.15 0.15 {}
C {pfet.sym} 1440 190 0 0 {name=MP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 190 0 0 {name=l17 lab=up}
C {lab_pin.sym} 1460 160 0 1 {name=l18 lab=or_stack}
C {lab_pin.sym} 1460 220 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 190 0 1 {name=l20 lab=vdd}
T {neither high} 1400 235 0 0 0.15 0.15 {}
C {pfet.sym} 1800 190 0 0 {name=MP4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 190 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 1820 160 0 1 {name=l22 lab=one_b}
C {lab_pin.sym} 1820 220 0 1 {name=l23 lab=or_stack}
C {lab_pin.sym} 1820 190 0 1 {name=l24 lab=vdd}
T {neither high} 1760 235 0 0 0.15 0.15 {}
C {pfet.sym} 0 390 0 0 {name=MP5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 390 0 0 {name=l25 lab=both_b}
C {lab_pin.sym} 20 360 0 1 {name=l26 lab=one_b}
C {lab_pin.sym} 20 420 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 390 0 1 {name=l28 lab=vdd}
T {both high} -40 435 0 0 0.15 0.15 {}
C {nfet.sym} 360 390 0 0 {name=MN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 390 0 0 {name=l29 lab=up}
C {lab_pin.sym} 380 360 0 1 {name=l30 lab=one_b}
C {lab_pin.sym} 380 420 0 1 {name=l31 lab=oai_mid}
C {lab_pin.sym} 380 390 0 1 {name=l32 lab=vss}
T {one of them high} 320 435 0 0 0.15 0.15 {}
C {nfet.sym} 720 390 0 0 {name=MN4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 390 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 740 360 0 1 {name=l34 lab=one_b}
C {lab_pin.sym} 740 420 0 1 {name=l35 lab=oai_mid}
C {lab_pin.sym} 740 390 0 1 {name=l36 lab=vss}
T {one of them high} 680 435 0 0 0.15 0.15 {}
C {nfet.sym} 1080 390 0 0 {name=MN5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 390 0 0 {name=l37 lab=both_b}
C {lab_pin.sym} 1100 360 0 1 {name=l38 lab=oai_mid}
C {lab_pin.sym} 1100 420 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 390 0 1 {name=l40 lab=vss}
T {and not both} 1040 435 0 0 0.15 0.15 {}
T {---- threshold delay ----} -40 650 0 0 0.25 0.25 {}
C {pfet.sym} 0 740 0 0 {name=MPT1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 740 0 0 {name=l41 lab=one_b}
C {lab_pin.sym} 20 710 0 1 {name=l42 lab=thr1_drv}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l44 lab=vdd}
T {drives the delay resistor} -40 785 0 0 0.15 0.15 {}
C {nfet.sym} 360 740 0 0 {name=MNT1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 740 0 0 {name=l45 lab=one_b}
C {lab_pin.sym} 380 710 0 1 {name=l46 lab=thr1_drv}
C {lab_pin.sym} 380 770 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 740 0 1 {name=l48 lab=vss}
T {drives the delay resistor} 320 785 0 0 0.15 0.15 {}
C {nfet.sym} 720 740 0 0 {name=MC1N_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 740 0 0 {name=l49 lab=thr1}
C {lab_pin.sym} 740 710 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 740 770 0 1 {name=l51 lab=thr1_cn}
C {lab_pin.sym} 740 740 0 1 {name=l52 lab=vss}
T {gate capacitance, on above vth} 680 785 0 0 0.15 0.15 {}
C {nfet.sym} 1080 740 0 0 {name=MC1N_2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 740 0 0 {name=l53 lab=thr1}
C {lab_pin.sym} 1100 710 0 1 {name=l54 lab=thr1_cn}
C {lab_pin.sym} 1100 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 740 0 1 {name=l56 lab=vss}
T {gate capacitance, on above vth} 1040 785 0 0 0.15 0.15 {}
C {pfet.sym} 1440 740 0 0 {name=MC1P_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 740 0 0 {name=l57 lab=thr1}
C {lab_pin.sym} 1460 710 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1460 770 0 1 {name=l59 lab=thr1_cp}
C {lab_pin.sym} 1460 740 0 1 {name=l60 lab=vdd}
T {gate capacitance, on below vdd - vth} 1400 785 0 0 0.15 0.15 {}
C {pfet.sym} 1800 740 0 0 {name=MC1P_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 740 0 0 {name=l61 lab=thr1}
C {lab_pin.sym} 1820 710 0 1 {name=l62 lab=thr1_cp}
C {lab_pin.sym} 1820 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 740 0 1 {name=l64 lab=vdd}
T {gate capacitance, on below vdd - vth} 1760 785 0 0 0.15 0.15 {}
C {pfet.sym} 0 940 0 0 {name=MPT2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 940 0 0 {name=l65 lab=thr1}
C {lab_pin.sym} 20 910 0 1 {name=l66 lab=one_dly_b}
C {lab_pin.sym} 20 970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 940 0 1 {name=l68 lab=vdd}
T {threshold delay} -40 985 0 0 0.15 0.15 {}
C {nfet.sym} 360 940 0 0 {name=MNT2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 940 0 0 {name=l69 lab=thr1}
C {lab_pin.sym} 380 910 0 1 {name=l70 lab=one_dly_b}
C {lab_pin.sym} 380 970 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 940 0 1 {name=l72 lab=vss}
T {threshold delay} 320 985 0 0 0.15 0.15 {}
T {---- set and error latch ----} -40 1200 0 0 0.25 0.25 {}
C {pfet.sym} 0 1290 0 0 {name=MP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1290 0 0 {name=l73 lab=one_b}
C {lab_pin.sym} 20 1260 0 1 {name=l74 lab=set_stack}
C {lab_pin.sym} 20 1320 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1290 0 1 {name=l76 lab=vdd}
T {set: still one high after the delay} -40 1335 0 0 0.15 0.15 {}
C {pfet.sym} 360 1290 0 0 {name=MP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1290 0 0 {name=l77 lab=one_dly_b}
C {lab_pin.sym} 380 1260 0 1 {name=l78 lab=set}
C {lab_pin.sym} 380 1320 0 1 {name=l79 lab=set_stack}
C {lab_pin.sym} 380 1290 0 1 {name=l80 lab=vdd}
T {set, two fins for a fast rise} 320 1335 0 0 0.15 0.15 {}
C {nfet.sym} 720 1290 0 0 {name=MN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 1290 0 0 {name=l81 lab=one_b}
C {lab_pin.sym} 740 1260 0 1 {name=l82 lab=set}
C {lab_pin.sym} 740 1320 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 1290 0 1 {name=l84 lab=vss}
T {set} 680 1335 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1290 0 0 {name=MN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1290 0 0 {name=l85 lab=one_dly_b}
C {lab_pin.sym} 1100 1260 0 1 {name=l86 lab=set}
C {lab_pin.sym} 1100 1320 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 1290 0 1 {name=l88 lab=vss}
T {set} 1040 1335 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1290 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1290 0 0 {name=l89 lab=clr}
C {lab_pin.sym} 1460 1260 0 1 {name=l90 lab=err_p}
C {lab_pin.sym} 1460 1320 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 1290 0 1 {name=l92 lab=vdd}
T {error latch, two fins to catch a short set} 1400 1335 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1290 0 0 {name=MP9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1290 0 0 {name=l93 lab=err_b}
C {lab_pin.sym} 1820 1260 0 1 {name=l94 lab=err}
C {lab_pin.sym} 1820 1320 0 1 {name=l95 lab=err_p}
C {lab_pin.sym} 1820 1290 0 1 {name=l96 lab=vdd}
T {error latch, two fins to catch a short set} 1760 1335 0 0 0.15 0.15 {}
C {nfet.sym} 0 1490 0 0 {name=MN8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1490 0 0 {name=l97 lab=clr}
C {lab_pin.sym} 20 1460 0 1 {name=l98 lab=err}
C {lab_pin.sym} 20 1520 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1490 0 1 {name=l100 lab=vss}
T {error latch, cleared by late ref} -40 1535 0 0 0.15 0.15 {}
C {nfet.sym} 360 1490 0 0 {name=MN9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1490 0 0 {name=l101 lab=err_b}
C {lab_pin.sym} 380 1460 0 1 {name=l102 lab=err}
C {lab_pin.sym} 380 1520 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 1490 0 1 {name=l104 lab=vss}
T {error latch} 320 1535 0 0 0.15 0.15 {}
C {pfet.sym} 720 1490 0 0 {name=MP10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 1490 0 0 {name=l105 lab=set}
C {lab_pin.sym} 740 1460 0 1 {name=l106 lab=err_bp}
C {lab_pin.sym} 740 1520 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 740 1490 0 1 {name=l108 lab=vdd}
T {error latch} 680 1535 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1490 0 0 {name=MP11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1490 0 0 {name=l109 lab=err}
C {lab_pin.sym} 1100 1460 0 1 {name=l110 lab=err_b}
C {lab_pin.sym} 1100 1520 0 1 {name=l111 lab=err_bp}
C {lab_pin.sym} 1100 1490 0 1 {name=l112 lab=vdd}
T {error latch} 1040 1535 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1490 0 0 {name=MN10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1490 0 0 {name=l113 lab=set}
C {lab_pin.sym} 1460 1460 0 1 {name=l114 lab=err_b}
C {lab_pin.sym} 1460 1520 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1460 1490 0 1 {name=l116 lab=vss}
T {error latch, set} 1400 1535 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1490 0 0 {name=MN11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 1490 0 0 {name=l117 lab=err}
C {lab_pin.sym} 1820 1460 0 1 {name=l118 lab=err_b}
C {lab_pin.sym} 1820 1520 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 1490 0 1 {name=l120 lab=vss}
T {error latch} 1760 1535 0 0 0.15 0.15 {}
T {---- delayed ref ----} -40 1750 0 0 0.25 0.25 {}
C {pfet.sym} 0 1840 0 0 {name=MPR1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 1840 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 20 1810 0 1 {name=l122 lab=rd1_drv}
C {lab_pin.sym} 20 1870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1840 0 1 {name=l124 lab=vdd}
T {drives the delay resistor} -40 1885 0 0 0.15 0.15 {}
C {nfet.sym} 360 1840 0 0 {name=MNR1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1840 0 0 {name=l125 lab=ref}
C {lab_pin.sym} 380 1810 0 1 {name=l126 lab=rd1_drv}
C {lab_pin.sym} 380 1870 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 380 1840 0 1 {name=l128 lab=vss}
T {drives the delay resistor} 320 1885 0 0 0.15 0.15 {}
C {nfet.sym} 720 1840 0 0 {name=MCR1N_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 1840 0 0 {name=l129 lab=rd1}
C {lab_pin.sym} 740 1810 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 740 1870 0 1 {name=l131 lab=rd1_cn}
C {lab_pin.sym} 740 1840 0 1 {name=l132 lab=vss}
T {gate capacitance, on above vth} 680 1885 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1840 0 0 {name=MCR1N_2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1840 0 0 {name=l133 lab=rd1}
C {lab_pin.sym} 1100 1810 0 1 {name=l134 lab=rd1_cn}
C {lab_pin.sym} 1100 1870 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1100 1840 0 1 {name=l136 lab=vss}
T {gate capacitance, on above vth} 1040 1885 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1840 0 0 {name=MCR1P_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1840 0 0 {name=l137 lab=rd1}
C {lab_pin.sym} 1460 1810 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1460 1870 0 1 {name=l139 lab=rd1_cp}
C {lab_pin.sym} 1460 1840 0 1 {name=l140 lab=vdd}
T {gate capacitance, on below vdd - vth} 1400 1885 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1840 0 0 {name=MCR1P_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 1840 0 0 {name=l141 lab=rd1}
C {lab_pin.sym} 1820 1810 0 1 {name=l142 lab=rd1_cp}
C {lab_pin.sym} 1820 1870 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 1840 0 1 {name=l144 lab=vdd}
T {gate capacitance, on below vdd - vth} 1760 1885 0 0 0.15 0.15 {}
C {pfet.sym} 0 2040 0 0 {name=MPR2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2040 0 0 {name=l145 lab=rd1}
C {lab_pin.sym} 20 2010 0 1 {name=l146 lab=rd2}
C {lab_pin.sym} 20 2070 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 2040 0 1 {name=l148 lab=vdd}
T {sharpens the edge} -40 2085 0 0 0.15 0.15 {}
C {nfet.sym} 360 2040 0 0 {name=MNR2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2040 0 0 {name=l149 lab=rd1}
C {lab_pin.sym} 380 2010 0 1 {name=l150 lab=rd2}
C {lab_pin.sym} 380 2070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 380 2040 0 1 {name=l152 lab=vss}
T {sharpens the edge} 320 2085 0 0 0.15 0.15 {}
C {pfet.sym} 720 2040 0 0 {name=MPR3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2040 0 0 {name=l153 lab=rd2}
C {lab_pin.sym} 740 2010 0 1 {name=l154 lab=rd3}
C {lab_pin.sym} 740 2070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 740 2040 0 1 {name=l156 lab=vdd}
T {sharpens the edge} 680 2085 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2040 0 0 {name=MNR3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2040 0 0 {name=l157 lab=rd2}
C {lab_pin.sym} 1100 2010 0 1 {name=l158 lab=rd3}
C {lab_pin.sym} 1100 2070 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1100 2040 0 1 {name=l160 lab=vss}
T {sharpens the edge} 1040 2085 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2040 0 0 {name=MPR4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2040 0 0 {name=l161 lab=rd3}
C {lab_pin.sym} 1460 2010 0 1 {name=l162 lab=dref}
C {lab_pin.sym} 1460 2070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1460 2040 0 1 {name=l164 lab=vdd}
T {sharpens the edge} 1400 2085 0 0 0.15 0.15 {}
C {nfet.sym} 1800 2040 0 0 {name=MNR4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2040 0 0 {name=l165 lab=rd3}
C {lab_pin.sym} 1820 2010 0 1 {name=l166 lab=dref}
C {lab_pin.sym} 1820 2070 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 2040 0 1 {name=l168 lab=vss}
T {sharpens the edge} 1760 2085 0 0 0.15 0.15 {}
C {pfet.sym} 0 2240 0 0 {name=MPR5A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2240 0 0 {name=l169 lab=dref}
C {lab_pin.sym} 20 2210 0 1 {name=l170 lab=rd5_p}
C {lab_pin.sym} 20 2270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l172 lab=vdd}
T {clear after dref, stacked for 2x delay} -40 2285 0 0 0.15 0.15 {}
C {pfet.sym} 360 2240 0 0 {name=MPR5B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2240 0 0 {name=l173 lab=dref}
C {lab_pin.sym} 380 2210 0 1 {name=l174 lab=rd5}
C {lab_pin.sym} 380 2270 0 1 {name=l175 lab=rd5_p}
C {lab_pin.sym} 380 2240 0 1 {name=l176 lab=vdd}
T {clear after dref, stacked for 2x delay} 320 2285 0 0 0.15 0.15 {}
C {nfet.sym} 720 2240 0 0 {name=MNR5A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2240 0 0 {name=l177 lab=dref}
C {lab_pin.sym} 740 2210 0 1 {name=l178 lab=rd5}
C {lab_pin.sym} 740 2270 0 1 {name=l179 lab=rd5_n}
C {lab_pin.sym} 740 2240 0 1 {name=l180 lab=vss}
T {clear after dref, stacked for 2x delay} 680 2285 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2240 0 0 {name=MNR5B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2240 0 0 {name=l181 lab=dref}
C {lab_pin.sym} 1100 2210 0 1 {name=l182 lab=rd5_n}
C {lab_pin.sym} 1100 2270 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1100 2240 0 1 {name=l184 lab=vss}
T {clear after dref, stacked for 2x delay} 1040 2285 0 0 0.15 0.15 {}
C {pfet.sym} 1440 2240 0 0 {name=MPR6A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2240 0 0 {name=l185 lab=rd5}
C {lab_pin.sym} 1460 2210 0 1 {name=l186 lab=rd6_p}
C {lab_pin.sym} 1460 2270 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 2240 0 1 {name=l188 lab=vdd}
T {clear after dref, stacked for 2x delay} 1400 2285 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2240 0 0 {name=MPR6B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2240 0 0 {name=l189 lab=rd5}
C {lab_pin.sym} 1820 2210 0 1 {name=l190 lab=rd6}
C {lab_pin.sym} 1820 2270 0 1 {name=l191 lab=rd6_p}
C {lab_pin.sym} 1820 2240 0 1 {name=l192 lab=vdd}
T {clear after dref, stacked for 2x delay} 1760 2285 0 0 0.15 0.15 {}
C {nfet.sym} 0 2440 0 0 {name=MNR6A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2440 0 0 {name=l193 lab=rd5}
C {lab_pin.sym} 20 2410 0 1 {name=l194 lab=rd6}
C {lab_pin.sym} 20 2470 0 1 {name=l195 lab=rd6_n}
C {lab_pin.sym} 20 2440 0 1 {name=l196 lab=vss}
T {clear after dref, stacked for 2x delay} -40 2485 0 0 0.15 0.15 {}
C {nfet.sym} 360 2440 0 0 {name=MNR6B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2440 0 0 {name=l197 lab=rd5}
C {lab_pin.sym} 380 2410 0 1 {name=l198 lab=rd6_n}
C {lab_pin.sym} 380 2470 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 380 2440 0 1 {name=l200 lab=vss}
T {clear after dref, stacked for 2x delay} 320 2485 0 0 0.15 0.15 {}
C {pfet.sym} 720 2440 0 0 {name=MPR7A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2440 0 0 {name=l201 lab=rd6}
C {lab_pin.sym} 740 2410 0 1 {name=l202 lab=rd7_p}
C {lab_pin.sym} 740 2470 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 740 2440 0 1 {name=l204 lab=vdd}
T {clear after dref, stacked for 2x delay} 680 2485 0 0 0.15 0.15 {}
C {pfet.sym} 1080 2440 0 0 {name=MPR7B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2440 0 0 {name=l205 lab=rd6}
C {lab_pin.sym} 1100 2410 0 1 {name=l206 lab=rd7}
C {lab_pin.sym} 1100 2470 0 1 {name=l207 lab=rd7_p}
C {lab_pin.sym} 1100 2440 0 1 {name=l208 lab=vdd}
T {clear after dref, stacked for 2x delay} 1040 2485 0 0 0.15 0.15 {}
C {nfet.sym} 1440 2440 0 0 {name=MNR7A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 2440 0 0 {name=l209 lab=rd6}
C {lab_pin.sym} 1460 2410 0 1 {name=l210 lab=rd7}
C {lab_pin.sym} 1460 2470 0 1 {name=l211 lab=rd7_n}
C {lab_pin.sym} 1460 2440 0 1 {name=l212 lab=vss}
T {clear after dref, stacked for 2x delay} 1400 2485 0 0 0.15 0.15 {}
C {nfet.sym} 1800 2440 0 0 {name=MNR7B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 2440 0 0 {name=l213 lab=rd6}
C {lab_pin.sym} 1820 2410 0 1 {name=l214 lab=rd7_n}
C {lab_pin.sym} 1820 2470 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1820 2440 0 1 {name=l216 lab=vss}
T {clear after dref, stacked for 2x delay} 1760 2485 0 0 0.15 0.15 {}
C {pfet.sym} 0 2640 0 0 {name=MPR8A model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 2640 0 0 {name=l217 lab=rd7}
C {lab_pin.sym} 20 2610 0 1 {name=l218 lab=clr_p}
C {lab_pin.sym} 20 2670 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l220 lab=vdd}
T {clear after dref, stacked for 2x delay} -40 2685 0 0 0.15 0.15 {}
C {pfet.sym} 360 2640 0 0 {name=MPR8B model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2640 0 0 {name=l221 lab=rd7}
C {lab_pin.sym} 380 2610 0 1 {name=l222 lab=clr}
C {lab_pin.sym} 380 2670 0 1 {name=l223 lab=clr_p}
C {lab_pin.sym} 380 2640 0 1 {name=l224 lab=vdd}
T {clear after dref, stacked for 2x delay} 320 2685 0 0 0.15 0.15 {}
C {nfet.sym} 720 2640 0 0 {name=MNR8A model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 2640 0 0 {name=l225 lab=rd7}
C {lab_pin.sym} 740 2610 0 1 {name=l226 lab=clr}
C {lab_pin.sym} 740 2670 0 1 {name=l227 lab=clr_n}
C {lab_pin.sym} 740 2640 0 1 {name=l228 lab=vss}
T {clear after dref, stacked for 2x delay} 680 2685 0 0 0.15 0.15 {}
C {nfet.sym} 1080 2640 0 0 {name=MNR8B model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2640 0 0 {name=l229 lab=rd7}
C {lab_pin.sym} 1100 2610 0 1 {name=l230 lab=clr_n}
C {lab_pin.sym} 1100 2670 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1100 2640 0 1 {name=l232 lab=vss}
T {clear after dref, stacked for 2x delay} 1040 2685 0 0 0.15 0.15 {}
C {resistor.sym} 0 2990 0 0 {name=R1 value=33k}
C {lab_pin.sym} 0 2960 0 1 {name=l233 lab=thr1_drv}
C {lab_pin.sym} 0 3020 0 1 {name=l234 lab=thr1}
C {resistor.sym} 360 2990 0 0 {name=RR1 value=300k}
C {lab_pin.sym} 360 2960 0 1 {name=l235 lab=rd1_drv}
C {lab_pin.sym} 360 3020 0 1 {name=l236 lab=rd1}
T {Each gate capacitor is a pair in series, because one device with drain and source on a rail leaves its internal nodes singular at the operating point.} -40 2950 0 0 0.15 0.15 {}
T {The kit has no resistor, so ideal resistors stand in for it. R1 sets most of the threshold delay, so it moves less with the corner than a chain of gates.} -40 2910 0 0 0.15 0.15 {}
T {R1: 33k with the gate capacitance of MC1N and MC1P puts the threshold near 40 ps. RR1: 300k delays ref by about 200 ps, past the latest set of a lagging error.} -40 2930 0 0 0.15 0.15 {}
T {---- sampling flip-flop ----} -40 3160 0 0 0.25 0.25 {}
C {pfet.sym} 0 3250 0 0 {name=MP12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3250 0 0 {name=l237 lab=err}
C {lab_pin.sym} 20 3220 0 1 {name=l238 lab=f_stack}
C {lab_pin.sym} 20 3280 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 3250 0 1 {name=l240 lab=vdd}
T {transparent while dref is low} -40 3295 0 0 0.15 0.15 {}
C {pfet.sym} 360 3250 0 0 {name=MP13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3250 0 0 {name=l241 lab=dref}
C {lab_pin.sym} 380 3220 0 1 {name=l242 lab=fa}
C {lab_pin.sym} 380 3280 0 1 {name=l243 lab=f_stack}
C {lab_pin.sym} 380 3250 0 1 {name=l244 lab=vdd}
T {transparent while dref is low} 320 3295 0 0 0.15 0.15 {}
C {nfet.sym} 720 3250 0 0 {name=MN12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3250 0 0 {name=l245 lab=err}
C {lab_pin.sym} 740 3220 0 1 {name=l246 lab=fa}
C {lab_pin.sym} 740 3280 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 740 3250 0 1 {name=l248 lab=vss}
T {transparent while dref is low} 680 3295 0 0 0.15 0.15 {}
C {pfet.sym} 1080 3250 0 0 {name=MP14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 3250 0 0 {name=l249 lab=dref}
C {lab_pin.sym} 1100 3220 0 1 {name=l250 lab=fy}
C {lab_pin.sym} 1100 3280 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1100 3250 0 1 {name=l252 lab=vdd}
T {precharge} 1040 3295 0 0 0.15 0.15 {}
C {nfet.sym} 1440 3250 0 0 {name=MN13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 3250 0 0 {name=l253 lab=fa}
C {lab_pin.sym} 1460 3220 0 1 {name=l254 lab=fy}
C {lab_pin.sym} 1460 3280 0 1 {name=l255 lab=fy_foot}
C {lab_pin.sym} 1460 3250 0 1 {name=l256 lab=vss}
T {evaluate} 1400 3295 0 0 0.15 0.15 {}
C {nfet.sym} 1800 3250 0 0 {name=MN14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 3250 0 0 {name=l257 lab=dref}
C {lab_pin.sym} 1820 3220 0 1 {name=l258 lab=fy_foot}
C {lab_pin.sym} 1820 3280 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1820 3250 0 1 {name=l260 lab=vss}
T {clocked foot} 1760 3295 0 0 0.15 0.15 {}
C {pfet.sym} 0 3450 0 0 {name=MP15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 3450 0 0 {name=l261 lab=fy}
C {lab_pin.sym} 20 3420 0 1 {name=l262 lab=fq}
C {lab_pin.sym} 20 3480 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 20 3450 0 1 {name=l264 lab=vdd}
T {output stage} -40 3495 0 0 0.15 0.15 {}
C {nfet.sym} 360 3450 0 0 {name=MN15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3450 0 0 {name=l265 lab=fy}
C {lab_pin.sym} 380 3420 0 1 {name=l266 lab=fq}
C {lab_pin.sym} 380 3480 0 1 {name=l267 lab=fq_foot}
C {lab_pin.sym} 380 3450 0 1 {name=l268 lab=vss}
T {output stage} 320 3495 0 0 0.15 0.15 {}
C {nfet.sym} 720 3450 0 0 {name=MN16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 3450 0 0 {name=l269 lab=dref}
C {lab_pin.sym} 740 3420 0 1 {name=l270 lab=fq_foot}
C {lab_pin.sym} 740 3480 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 740 3450 0 1 {name=l272 lab=vss}
T {clocked foot} 680 3495 0 0 0.15 0.15 {}
C {pfet.sym} 1080 3450 0 0 {name=MP16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 3450 0 0 {name=l273 lab=fq}
C {lab_pin.sym} 1100 3420 0 1 {name=l274 lab=okb}
C {lab_pin.sym} 1100 3480 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1100 3450 0 1 {name=l276 lab=vdd}
T {static output} 1040 3495 0 0 0.15 0.15 {}
C {nfet.sym} 1440 3450 0 0 {name=MN17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 3450 0 0 {name=l277 lab=fq}
C {lab_pin.sym} 1460 3420 0 1 {name=l278 lab=okb}
C {lab_pin.sym} 1460 3480 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1460 3450 0 1 {name=l280 lab=vss}
T {static output} 1400 3495 0 0 0.15 0.15 {}
C {pfet.sym} 1800 3450 0 0 {name=MP17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 3450 0 0 {name=l281 lab=okb}
C {lab_pin.sym} 1820 3420 0 1 {name=l282 lab=phase_ok}
C {lab_pin.sym} 1820 3480 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1820 3450 0 1 {name=l284 lab=vdd}
T {drives the synchroniser and its wire} 1760 3495 0 0 0.15 0.15 {}
C {nfet.sym} 0 3650 0 0 {name=MN18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 3650 0 0 {name=l285 lab=okb}
C {lab_pin.sym} 20 3620 0 1 {name=l286 lab=phase_ok}
C {lab_pin.sym} 20 3680 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 3650 0 1 {name=l288 lab=vss}
T {drives the synchroniser and its wire} -40 3695 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 3910 0 0 0.25 0.25 {}
C {cap.sym} 0 4000 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 3970 0 1 {name=l289 lab=both_b}
C {lab_pin.sym} 0 4030 0 1 {name=l290 lab=vss}
C {cap.sym} 360 4000 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 3970 0 1 {name=l291 lab=nand_mid}
C {lab_pin.sym} 360 4030 0 1 {name=l292 lab=vss}
C {cap.sym} 720 4000 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 720 3970 0 1 {name=l293 lab=or_stack}
C {lab_pin.sym} 720 4030 0 1 {name=l294 lab=vss}
C {cap.sym} 1080 4000 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1080 3970 0 1 {name=l295 lab=one_b}
C {lab_pin.sym} 1080 4030 0 1 {name=l296 lab=vss}
C {cap.sym} 1440 4000 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1440 3970 0 1 {name=l297 lab=oai_mid}
C {lab_pin.sym} 1440 4030 0 1 {name=l298 lab=vss}
C {cap.sym} 1800 4000 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 3970 0 1 {name=l299 lab=thr1_cn}
C {lab_pin.sym} 1800 4030 0 1 {name=l300 lab=vss}
C {cap.sym} 0 4200 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 0 4170 0 1 {name=l301 lab=thr1_cp}
C {lab_pin.sym} 0 4230 0 1 {name=l302 lab=vss}
C {cap.sym} 360 4200 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 360 4170 0 1 {name=l303 lab=thr1_drv}
C {lab_pin.sym} 360 4230 0 1 {name=l304 lab=vss}
C {cap.sym} 720 4200 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 720 4170 0 1 {name=l305 lab=thr1}
C {lab_pin.sym} 720 4230 0 1 {name=l306 lab=vss}
C {cap.sym} 1080 4200 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1080 4170 0 1 {name=l307 lab=one_dly_b}
C {lab_pin.sym} 1080 4230 0 1 {name=l308 lab=vss}
C {cap.sym} 1440 4200 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1440 4170 0 1 {name=l309 lab=set_stack}
C {lab_pin.sym} 1440 4230 0 1 {name=l310 lab=vss}
C {cap.sym} 1800 4200 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1800 4170 0 1 {name=l311 lab=set}
C {lab_pin.sym} 1800 4230 0 1 {name=l312 lab=vss}
C {cap.sym} 0 4400 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 0 4370 0 1 {name=l313 lab=err_p}
C {lab_pin.sym} 0 4430 0 1 {name=l314 lab=vss}
C {cap.sym} 360 4400 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 360 4370 0 1 {name=l315 lab=err}
C {lab_pin.sym} 360 4430 0 1 {name=l316 lab=vss}
C {cap.sym} 720 4400 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 720 4370 0 1 {name=l317 lab=err_b}
C {lab_pin.sym} 720 4430 0 1 {name=l318 lab=vss}
C {cap.sym} 1080 4400 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1080 4370 0 1 {name=l319 lab=err_bp}
C {lab_pin.sym} 1080 4430 0 1 {name=l320 lab=vss}
C {cap.sym} 1440 4400 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1440 4370 0 1 {name=l321 lab=rd1_cn}
C {lab_pin.sym} 1440 4430 0 1 {name=l322 lab=vss}
C {cap.sym} 1800 4400 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1800 4370 0 1 {name=l323 lab=rd1_cp}
C {lab_pin.sym} 1800 4430 0 1 {name=l324 lab=vss}
C {cap.sym} 0 4600 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 0 4570 0 1 {name=l325 lab=rd1_drv}
C {lab_pin.sym} 0 4630 0 1 {name=l326 lab=vss}
C {cap.sym} 360 4600 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 360 4570 0 1 {name=l327 lab=rd1}
C {lab_pin.sym} 360 4630 0 1 {name=l328 lab=vss}
C {cap.sym} 720 4600 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 720 4570 0 1 {name=l329 lab=rd2}
C {lab_pin.sym} 720 4630 0 1 {name=l330 lab=vss}
C {cap.sym} 1080 4600 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1080 4570 0 1 {name=l331 lab=rd3}
C {lab_pin.sym} 1080 4630 0 1 {name=l332 lab=vss}
C {cap.sym} 1440 4600 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1440 4570 0 1 {name=l333 lab=dref}
C {lab_pin.sym} 1440 4630 0 1 {name=l334 lab=vss}
C {cap.sym} 1800 4600 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1800 4570 0 1 {name=l335 lab=rd5}
C {lab_pin.sym} 1800 4630 0 1 {name=l336 lab=vss}
C {cap.sym} 0 4800 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 0 4770 0 1 {name=l337 lab=rd5_p}
C {lab_pin.sym} 0 4830 0 1 {name=l338 lab=vss}
C {cap.sym} 360 4800 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 360 4770 0 1 {name=l339 lab=rd5_n}
C {lab_pin.sym} 360 4830 0 1 {name=l340 lab=vss}
C {cap.sym} 720 4800 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 720 4770 0 1 {name=l341 lab=rd6}
C {lab_pin.sym} 720 4830 0 1 {name=l342 lab=vss}
C {cap.sym} 1080 4800 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 1080 4770 0 1 {name=l343 lab=rd6_p}
C {lab_pin.sym} 1080 4830 0 1 {name=l344 lab=vss}
C {cap.sym} 1440 4800 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 1440 4770 0 1 {name=l345 lab=rd6_n}
C {lab_pin.sym} 1440 4830 0 1 {name=l346 lab=vss}
C {cap.sym} 1800 4800 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1800 4770 0 1 {name=l347 lab=rd7}
C {lab_pin.sym} 1800 4830 0 1 {name=l348 lab=vss}
C {cap.sym} 0 5000 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 0 4970 0 1 {name=l349 lab=rd7_p}
C {lab_pin.sym} 0 5030 0 1 {name=l350 lab=vss}
C {cap.sym} 360 5000 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 360 4970 0 1 {name=l351 lab=rd7_n}
C {lab_pin.sym} 360 5030 0 1 {name=l352 lab=vss}
C {cap.sym} 720 5000 0 0 {name=CW33 value=\{cwire\}}
C {lab_pin.sym} 720 4970 0 1 {name=l353 lab=clr}
C {lab_pin.sym} 720 5030 0 1 {name=l354 lab=vss}
C {cap.sym} 1080 5000 0 0 {name=CW34 value=\{cwire\}}
C {lab_pin.sym} 1080 4970 0 1 {name=l355 lab=clr_p}
C {lab_pin.sym} 1080 5030 0 1 {name=l356 lab=vss}
C {cap.sym} 1440 5000 0 0 {name=CW35 value=\{cwire\}}
C {lab_pin.sym} 1440 4970 0 1 {name=l357 lab=clr_n}
C {lab_pin.sym} 1440 5030 0 1 {name=l358 lab=vss}
C {cap.sym} 1800 5000 0 0 {name=CW36 value=\{cwire\}}
C {lab_pin.sym} 1800 4970 0 1 {name=l359 lab=f_stack}
C {lab_pin.sym} 1800 5030 0 1 {name=l360 lab=vss}
C {cap.sym} 0 5200 0 0 {name=CW37 value=\{cwire\}}
C {lab_pin.sym} 0 5170 0 1 {name=l361 lab=fa}
C {lab_pin.sym} 0 5230 0 1 {name=l362 lab=vss}
C {cap.sym} 360 5200 0 0 {name=CW38 value=\{cwire\}}
C {lab_pin.sym} 360 5170 0 1 {name=l363 lab=fy}
C {lab_pin.sym} 360 5230 0 1 {name=l364 lab=vss}
C {cap.sym} 720 5200 0 0 {name=CW39 value=\{cwire\}}
C {lab_pin.sym} 720 5170 0 1 {name=l365 lab=fy_foot}
C {lab_pin.sym} 720 5230 0 1 {name=l366 lab=vss}
C {cap.sym} 1080 5200 0 0 {name=CW40 value=\{cwire\}}
C {lab_pin.sym} 1080 5170 0 1 {name=l367 lab=fq}
C {lab_pin.sym} 1080 5230 0 1 {name=l368 lab=vss}
C {cap.sym} 1440 5200 0 0 {name=CW41 value=\{cwire\}}
C {lab_pin.sym} 1440 5170 0 1 {name=l369 lab=fq_foot}
C {lab_pin.sym} 1440 5230 0 1 {name=l370 lab=vss}
C {cap.sym} 1800 5200 0 0 {name=CW42 value=\{cwire\}}
C {lab_pin.sym} 1800 5170 0 1 {name=l371 lab=okb}
C {lab_pin.sym} 1800 5230 0 1 {name=l372 lab=vss}
C {cap.sym} 0 5400 0 0 {name=CW43 value=\{cwire\}}
C {lab_pin.sym} 0 5370 0 1 {name=l373 lab=phase_ok}
C {lab_pin.sym} 0 5430 0 1 {name=l374 lab=vss}
