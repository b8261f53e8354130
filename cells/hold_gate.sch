v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -260 0 0 0.3 0.3 {}
T {hold_gate           pfd reset from hold or freeze} 0 -230 0 0 0.3 0.3 {}
T {============================================================} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=hold}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=freeze}
C {opin.sym} 240 -120 0 0 {name=p3 lab=out}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=vss}
T {---- nor and inverter ----} -40 10 0 0 0.25 0.25 {}
C {pfet.sym} 0 100 0 0 {name=MP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=nor_stack}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {nor pull-up, both inputs change slowly} -40 145 0 0 0.15 0.15 {}
C {pfet.sym} 360 100 0 0 {name=MP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=freeze}
C {lab_pin.sym} 380 70 0 1 {name=l6 lab=nor}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=nor_stack}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=vdd}
T {nor pull-up} 320 145 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 740 70 0 1 {name=l10 lab=nor}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {nor pull-down} 680 145 0 0 0.15 0.15 {}
C {nfet.sym} 1080 100 0 0 {name=MN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 100 0 0 {name=l13 lab=freeze}
C {lab_pin.sym} 1100 70 0 1 {name=l14 lab=nor}
C {lab_pin.sym} 1100 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 100 0 1 {name=l16 lab=vss}
T {nor pull-down} 1040 145 0 0 0.15 0.15 {}
C {pfet.sym} 1440 100 0 0 {name=MP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 100 0 0 {name=l17 lab=nor}
C {lab_pin.sym} 1460 70 0 1 {name=l18 lab=out}
C {lab_pin.sym} 1460 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 100 0 1 {name=l20 lab=vdd}
T {drives two 2-fin gates in the pfd} 1400 145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 100 0 0 {name=MN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=nor}
C {lab_pin.sym} 1820 70 0 1 {name=l22 lab=out}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=vss}
T {drives two 2-fin gates in the pfd} 1760 145 0 0 0.15 0.15 {}
T {---- wire loads ----} -40 210 0 0 0.25 0.25 {}
C {cap.sym} 0 300 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=nor}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=vss}
C {cap.sym} 360 300 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 360 270 0 1 {name=l27 lab=out}
C {lab_pin.sym} 360 330 0 1 {name=l28 lab=vss}
