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
C {pfet.sym} 40 260 0 0 {name=MLDP_B_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 260 0 0 {name=l207 lab=outp}
C {lab_pin.sym} 60 230 0 1 {name=l208 lab=outp}
C {lab_pin.sym} 60 290 0 1 {name=l209 lab=ldp_b_1}
C {lab_pin.sym} 60 260 0 1 {name=l210 lab=vdd}
C {pfet.sym} 40 320 0 0 {name=MLDP_B_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 320 0 0 {name=l211 lab=outp}
C {lab_pin.sym} 60 350 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 60 320 0 1 {name=l213 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V, 2 x 20 nm} 0 365 0 0 0.15 0.15 {}
C {pfet.sym} 340 260 0 0 {name=MLBP_B_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 320 260 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 360 230 0 1 {name=l215 lab=outp}
C {lab_pin.sym} 360 290 0 1 {name=l216 lab=lbp_b_1}
C {lab_pin.sym} 360 260 0 1 {name=l217 lab=vdd}
C {pfet.sym} 340 320 0 0 {name=MLBP_B_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 320 320 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 360 350 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 360 320 0 1 {name=l220 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 300 365 0 0 0.15 0.15 {}
C {pfet.sym} 640 260 0 0 {name=MLBN_B_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 620 260 0 0 {name=l221 lab=vbp}
C {lab_pin.sym} 660 230 0 1 {name=l222 lab=outn}
C {lab_pin.sym} 660 290 0 1 {name=l223 lab=lbn_b_1}
C {lab_pin.sym} 660 260 0 1 {name=l224 lab=vdd}
C {pfet.sym} 640 320 0 0 {name=MLBN_B_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 620 320 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 660 350 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 660 320 0 1 {name=l227 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 600 365 0 0 0.15 0.15 {}
C {pfet.sym} 940 260 0 0 {name=MLDN_B_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 920 260 0 0 {name=l228 lab=outn}
C {lab_pin.sym} 960 230 0 1 {name=l229 lab=outn}
C {lab_pin.sym} 960 290 0 1 {name=l230 lab=ldn_b_1}
C {lab_pin.sym} 960 260 0 1 {name=l231 lab=vdd}
C {pfet.sym} 940 320 0 0 {name=MLDN_B_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 920 320 0 0 {name=l232 lab=outn}
C {lab_pin.sym} 960 350 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 960 320 0 1 {name=l234 lab=vdd}
T {diode load, matches MLDP, 2 x 20 nm} 900 365 0 0 0.15 0.15 {}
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
C {nfet.sym} 460 740 0 0 {name=MT_B_1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 440 740 0 0 {name=l235 lab=vbn}
C {lab_pin.sym} 480 710 0 1 {name=l236 lab=cs_b}
C {lab_pin.sym} 480 770 0 1 {name=l237 lab=t_b_1}
C {lab_pin.sym} 480 740 0 1 {name=l238 lab=vss}
C {nfet.sym} 460 800 0 0 {name=MT_B_2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 440 800 0 0 {name=l239 lab=vbn}
C {lab_pin.sym} 480 830 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 480 800 0 1 {name=l241 lab=vss}
T {tail, 12 fins a unit, 2 x 20 nm as pump mirror} 420 845 0 0 0.15 0.15 {}
T {1x slice, on with band0} 1300 -20 0 0 0.25 0.25 {}
C {pfet.sym} 1610 100 0 0 {name=MSPP_1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1590 100 0 0 {name=l411 lab=band0b}
C {lab_pin.sym} 1630 70 0 1 {name=l412 lab=topp_1}
C {lab_pin.sym} 1630 130 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 1630 100 0 1 {name=l414 lab=vdd}
T {load switch, 16 fins a unit a side, carries the slice when steered} 1570 145 0 0 0.15 0.15 {}
C {pfet.sym} 1910 100 0 0 {name=MSPN_1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1890 100 0 0 {name=l415 lab=band0b}
C {lab_pin.sym} 1930 70 0 1 {name=l416 lab=topn_1}
C {lab_pin.sym} 1930 130 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 1930 100 0 1 {name=l418 lab=vdd}
T {load switch, matches MSPP} 1870 145 0 0 0.15 0.15 {}
C {nfet.sym} 1610 580 0 0 {name=MSNP_1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1590 580 0 0 {name=l419 lab=band0}
C {lab_pin.sym} 1630 550 0 1 {name=l420 lab=csp_1}
C {lab_pin.sym} 1630 610 0 1 {name=l421 lab=tl_1}
C {lab_pin.sym} 1630 580 0 1 {name=l422 lab=vss}
T {tail switch, 20 fins a unit a side, carries the slice when steered} 1570 625 0 0 0.15 0.15 {}
C {nfet.sym} 1910 580 0 0 {name=MSNN_1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1890 580 0 0 {name=l423 lab=band0}
C {lab_pin.sym} 1930 550 0 1 {name=l424 lab=csn_1}
C {lab_pin.sym} 1930 610 0 1 {name=l425 lab=tl_1}
C {lab_pin.sym} 1930 580 0 1 {name=l426 lab=vss}
T {tail switch, matches MSNP} 1870 625 0 0 0.15 0.15 {}
C {pfet.sym} 1340 260 0 0 {name=MLDP_1_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1320 260 0 0 {name=l242 lab=outp}
C {lab_pin.sym} 1360 230 0 1 {name=l243 lab=outp}
C {lab_pin.sym} 1360 290 0 1 {name=l244 lab=ldp_1_1}
C {lab_pin.sym} 1360 260 0 1 {name=l245 lab=vdd}
C {pfet.sym} 1340 320 0 0 {name=MLDP_1_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1320 320 0 0 {name=l246 lab=outp}
C {lab_pin.sym} 1360 350 0 1 {name=l247 lab=topp_1}
C {lab_pin.sym} 1360 320 0 1 {name=l248 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V, 2 x 20 nm} 1300 365 0 0 0.15 0.15 {}
C {pfet.sym} 1640 260 0 0 {name=MLBP_1_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 260 0 0 {name=l249 lab=vbp}
C {lab_pin.sym} 1660 230 0 1 {name=l250 lab=outp}
C {lab_pin.sym} 1660 290 0 1 {name=l251 lab=lbp_1_1}
C {lab_pin.sym} 1660 260 0 1 {name=l252 lab=vdd}
C {pfet.sym} 1640 320 0 0 {name=MLBP_1_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 320 0 0 {name=l253 lab=vbp}
C {lab_pin.sym} 1660 350 0 1 {name=l254 lab=topp_1}
C {lab_pin.sym} 1660 320 0 1 {name=l255 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 1600 365 0 0 0.15 0.15 {}
C {pfet.sym} 1940 260 0 0 {name=MLBN_1_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1920 260 0 0 {name=l256 lab=vbp}
C {lab_pin.sym} 1960 230 0 1 {name=l257 lab=outn}
C {lab_pin.sym} 1960 290 0 1 {name=l258 lab=lbn_1_1}
C {lab_pin.sym} 1960 260 0 1 {name=l259 lab=vdd}
C {pfet.sym} 1940 320 0 0 {name=MLBN_1_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1920 320 0 0 {name=l260 lab=vbp}
C {lab_pin.sym} 1960 350 0 1 {name=l261 lab=topn_1}
C {lab_pin.sym} 1960 320 0 1 {name=l262 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 1900 365 0 0 0.15 0.15 {}
C {pfet.sym} 2240 260 0 0 {name=MLDN_1_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2220 260 0 0 {name=l263 lab=outn}
C {lab_pin.sym} 2260 230 0 1 {name=l264 lab=outn}
C {lab_pin.sym} 2260 290 0 1 {name=l265 lab=ldn_1_1}
C {lab_pin.sym} 2260 260 0 1 {name=l266 lab=vdd}
C {pfet.sym} 2240 320 0 0 {name=MLDN_1_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2220 320 0 0 {name=l267 lab=outn}
C {lab_pin.sym} 2260 350 0 1 {name=l268 lab=topn_1}
C {lab_pin.sym} 2260 320 0 1 {name=l269 lab=vdd}
T {diode load, matches MLDP, 2 x 20 nm} 2200 365 0 0 0.15 0.15 {}
C {nfet.sym} 1490 420 0 0 {name=MINN_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1470 420 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 1510 390 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 1510 450 0 1 {name=l55 lab=csp_1}
C {lab_pin.sym} 1510 420 0 1 {name=l56 lab=vss}
T {input, 12 fins a unit keep cs high} 1450 465 0 0 0.15 0.15 {}
C {nfet.sym} 2090 420 0 0 {name=MINP_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2070 420 0 0 {name=l57 lab=inp}
C {lab_pin.sym} 2110 390 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 2110 450 0 1 {name=l59 lab=csn_1}
C {lab_pin.sym} 2110 420 0 1 {name=l60 lab=vss}
T {input, matches MINN} 2050 465 0 0 0.15 0.15 {}
C {nfet.sym} 1760 740 0 0 {name=MT_1_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1740 740 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 1780 710 0 1 {name=l271 lab=tl_1}
C {lab_pin.sym} 1780 770 0 1 {name=l272 lab=t_1_1}
C {lab_pin.sym} 1780 740 0 1 {name=l273 lab=vss}
C {nfet.sym} 1760 800 0 0 {name=MT_1_2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1740 800 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 1780 830 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1780 800 0 1 {name=l276 lab=vss}
T {tail, 12 fins a unit, 2 x 20 nm as pump mirror} 1720 845 0 0 0.15 0.15 {}
T {2x slice, on with band1} 2600 -20 0 0 0.25 0.25 {}
C {pfet.sym} 2910 100 0 0 {name=MSPP_2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2890 100 0 0 {name=l427 lab=band1b}
C {lab_pin.sym} 2930 70 0 1 {name=l428 lab=topp_2}
C {lab_pin.sym} 2930 130 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 2930 100 0 1 {name=l430 lab=vdd}
T {load switch, 16 fins a unit a side, carries the slice when steered} 2870 145 0 0 0.15 0.15 {}
C {pfet.sym} 3210 100 0 0 {name=MSPN_2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3190 100 0 0 {name=l431 lab=band1b}
C {lab_pin.sym} 3230 70 0 1 {name=l432 lab=topn_2}
C {lab_pin.sym} 3230 130 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 3230 100 0 1 {name=l434 lab=vdd}
T {load switch, matches MSPP} 3170 145 0 0 0.15 0.15 {}
C {nfet.sym} 2910 580 0 0 {name=MSNP_2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 2890 580 0 0 {name=l435 lab=band1}
C {lab_pin.sym} 2930 550 0 1 {name=l436 lab=csp_2}
C {lab_pin.sym} 2930 610 0 1 {name=l437 lab=tl_2}
C {lab_pin.sym} 2930 580 0 1 {name=l438 lab=vss}
T {tail switch, 20 fins a unit a side, carries the slice when steered} 2870 625 0 0 0.15 0.15 {}
C {nfet.sym} 3210 580 0 0 {name=MSNN_2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 3190 580 0 0 {name=l439 lab=band1}
C {lab_pin.sym} 3230 550 0 1 {name=l440 lab=csn_2}
C {lab_pin.sym} 3230 610 0 1 {name=l441 lab=tl_2}
C {lab_pin.sym} 3230 580 0 1 {name=l442 lab=vss}
T {tail switch, matches MSNP} 3170 625 0 0 0.15 0.15 {}
C {pfet.sym} 2640 260 0 0 {name=MLDP_2_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2620 260 0 0 {name=l277 lab=outp}
C {lab_pin.sym} 2660 230 0 1 {name=l278 lab=outp}
C {lab_pin.sym} 2660 290 0 1 {name=l279 lab=ldp_2_1}
C {lab_pin.sym} 2660 260 0 1 {name=l280 lab=vdd}
C {pfet.sym} 2640 320 0 0 {name=MLDP_2_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2620 320 0 0 {name=l281 lab=outp}
C {lab_pin.sym} 2660 350 0 1 {name=l282 lab=topp_2}
C {lab_pin.sym} 2660 320 0 1 {name=l283 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V, 2 x 20 nm} 2600 365 0 0 0.15 0.15 {}
C {pfet.sym} 2940 260 0 0 {name=MLBP_2_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2920 260 0 0 {name=l284 lab=vbp}
C {lab_pin.sym} 2960 230 0 1 {name=l285 lab=outp}
C {lab_pin.sym} 2960 290 0 1 {name=l286 lab=lbp_2_1}
C {lab_pin.sym} 2960 260 0 1 {name=l287 lab=vdd}
C {pfet.sym} 2940 320 0 0 {name=MLBP_2_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2920 320 0 0 {name=l288 lab=vbp}
C {lab_pin.sym} 2960 350 0 1 {name=l289 lab=topp_2}
C {lab_pin.sym} 2960 320 0 1 {name=l290 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 2900 365 0 0 0.15 0.15 {}
C {pfet.sym} 3240 260 0 0 {name=MLBN_2_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3220 260 0 0 {name=l291 lab=vbp}
C {lab_pin.sym} 3260 230 0 1 {name=l292 lab=outn}
C {lab_pin.sym} 3260 290 0 1 {name=l293 lab=lbn_2_1}
C {lab_pin.sym} 3260 260 0 1 {name=l294 lab=vdd}
C {pfet.sym} 3240 320 0 0 {name=MLBN_2_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3220 320 0 0 {name=l295 lab=vbp}
C {lab_pin.sym} 3260 350 0 1 {name=l296 lab=topn_2}
C {lab_pin.sym} 3260 320 0 1 {name=l297 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 3200 365 0 0 0.15 0.15 {}
C {pfet.sym} 3540 260 0 0 {name=MLDN_2_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3520 260 0 0 {name=l298 lab=outn}
C {lab_pin.sym} 3560 230 0 1 {name=l299 lab=outn}
C {lab_pin.sym} 3560 290 0 1 {name=l300 lab=ldn_2_1}
C {lab_pin.sym} 3560 260 0 1 {name=l301 lab=vdd}
C {pfet.sym} 3540 320 0 0 {name=MLDN_2_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3520 320 0 0 {name=l302 lab=outn}
C {lab_pin.sym} 3560 350 0 1 {name=l303 lab=topn_2}
C {lab_pin.sym} 3560 320 0 1 {name=l304 lab=vdd}
T {diode load, matches MLDP, 2 x 20 nm} 3500 365 0 0 0.15 0.15 {}
C {nfet.sym} 2790 420 0 0 {name=MINN_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2770 420 0 0 {name=l89 lab=inn}
C {lab_pin.sym} 2810 390 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 2810 450 0 1 {name=l91 lab=csp_2}
C {lab_pin.sym} 2810 420 0 1 {name=l92 lab=vss}
T {input, 12 fins a unit keep cs high} 2750 465 0 0 0.15 0.15 {}
C {nfet.sym} 3390 420 0 0 {name=MINP_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3370 420 0 0 {name=l93 lab=inp}
C {lab_pin.sym} 3410 390 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 3410 450 0 1 {name=l95 lab=csn_2}
C {lab_pin.sym} 3410 420 0 1 {name=l96 lab=vss}
T {input, matches MINN} 3350 465 0 0 0.15 0.15 {}
C {nfet.sym} 3060 740 0 0 {name=MT_2_1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3040 740 0 0 {name=l305 lab=vbn}
C {lab_pin.sym} 3080 710 0 1 {name=l306 lab=tl_2}
C {lab_pin.sym} 3080 770 0 1 {name=l307 lab=t_2_1}
C {lab_pin.sym} 3080 740 0 1 {name=l308 lab=vss}
C {nfet.sym} 3060 800 0 0 {name=MT_2_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3040 800 0 0 {name=l309 lab=vbn}
C {lab_pin.sym} 3080 830 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 3080 800 0 1 {name=l311 lab=vss}
T {tail, 12 fins a unit, 2 x 20 nm as pump mirror} 3020 845 0 0 0.15 0.15 {}
T {4x slice, on with band2} 3900 -20 0 0 0.25 0.25 {}
C {pfet.sym} 4210 100 0 0 {name=MSPP_4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 4190 100 0 0 {name=l443 lab=band2b}
C {lab_pin.sym} 4230 70 0 1 {name=l444 lab=topp_4}
C {lab_pin.sym} 4230 130 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 4230 100 0 1 {name=l446 lab=vdd}
T {load switch, 16 fins a unit a side, carries the slice when steered} 4170 145 0 0 0.15 0.15 {}
C {pfet.sym} 4510 100 0 0 {name=MSPN_4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 4490 100 0 0 {name=l447 lab=band2b}
C {lab_pin.sym} 4530 70 0 1 {name=l448 lab=topn_4}
C {lab_pin.sym} 4530 130 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 4530 100 0 1 {name=l450 lab=vdd}
T {load switch, matches MSPP} 4470 145 0 0 0.15 0.15 {}
C {nfet.sym} 4210 580 0 0 {name=MSNP_4 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 4190 580 0 0 {name=l451 lab=band2}
C {lab_pin.sym} 4230 550 0 1 {name=l452 lab=csp_4}
C {lab_pin.sym} 4230 610 0 1 {name=l453 lab=tl_4}
C {lab_pin.sym} 4230 580 0 1 {name=l454 lab=vss}
T {tail switch, 20 fins a unit a side, carries the slice when steered} 4170 625 0 0 0.15 0.15 {}
C {nfet.sym} 4510 580 0 0 {name=MSNN_4 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 4490 580 0 0 {name=l455 lab=band2}
C {lab_pin.sym} 4530 550 0 1 {name=l456 lab=csn_4}
C {lab_pin.sym} 4530 610 0 1 {name=l457 lab=tl_4}
C {lab_pin.sym} 4530 580 0 1 {name=l458 lab=vss}
T {tail switch, matches MSNP} 4470 625 0 0 0.15 0.15 {}
C {pfet.sym} 3940 260 0 0 {name=MLDP_4_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3920 260 0 0 {name=l312 lab=outp}
C {lab_pin.sym} 3960 230 0 1 {name=l313 lab=outp}
C {lab_pin.sym} 3960 290 0 1 {name=l314 lab=ldp_4_1}
C {lab_pin.sym} 3960 260 0 1 {name=l315 lab=vdd}
C {pfet.sym} 3940 320 0 0 {name=MLDP_4_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3920 320 0 0 {name=l316 lab=outp}
C {lab_pin.sym} 3960 350 0 1 {name=l317 lab=topp_4}
C {lab_pin.sym} 3960 320 0 1 {name=l318 lab=vdd}
T {diode load, 4 fins a unit, slvt for drive at 0.25 V, 2 x 20 nm} 3900 365 0 0 0.15 0.15 {}
C {pfet.sym} 4240 260 0 0 {name=MLBP_4_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4220 260 0 0 {name=l319 lab=vbp}
C {lab_pin.sym} 4260 230 0 1 {name=l320 lab=outp}
C {lab_pin.sym} 4260 290 0 1 {name=l321 lab=lbp_4_1}
C {lab_pin.sym} 4260 260 0 1 {name=l322 lab=vdd}
C {pfet.sym} 4240 320 0 0 {name=MLBP_4_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4220 320 0 0 {name=l323 lab=vbp}
C {lab_pin.sym} 4260 350 0 1 {name=l324 lab=topp_4}
C {lab_pin.sym} 4260 320 0 1 {name=l325 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 4200 365 0 0 0.15 0.15 {}
C {pfet.sym} 4540 260 0 0 {name=MLBN_4_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4520 260 0 0 {name=l326 lab=vbp}
C {lab_pin.sym} 4560 230 0 1 {name=l327 lab=outn}
C {lab_pin.sym} 4560 290 0 1 {name=l328 lab=lbn_4_1}
C {lab_pin.sym} 4560 260 0 1 {name=l329 lab=vdd}
C {pfet.sym} 4540 320 0 0 {name=MLBN_4_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4520 320 0 0 {name=l330 lab=vbp}
C {lab_pin.sym} 4560 350 0 1 {name=l331 lab=topn_4}
C {lab_pin.sym} 4560 320 0 1 {name=l332 lab=vdd}
T {bias load, 2 x 20 nm for flicker} 4500 365 0 0 0.15 0.15 {}
C {pfet.sym} 4840 260 0 0 {name=MLDN_4_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4820 260 0 0 {name=l333 lab=outn}
C {lab_pin.sym} 4860 230 0 1 {name=l334 lab=outn}
C {lab_pin.sym} 4860 290 0 1 {name=l335 lab=ldn_4_1}
C {lab_pin.sym} 4860 260 0 1 {name=l336 lab=vdd}
C {pfet.sym} 4840 320 0 0 {name=MLDN_4_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4820 320 0 0 {name=l337 lab=outn}
C {lab_pin.sym} 4860 350 0 1 {name=l338 lab=topn_4}
C {lab_pin.sym} 4860 320 0 1 {name=l339 lab=vdd}
T {diode load, matches MLDP, 2 x 20 nm} 4800 365 0 0 0.15 0.15 {}
C {nfet.sym} 4090 420 0 0 {name=MINN_4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4070 420 0 0 {name=l125 lab=inn}
C {lab_pin.sym} 4110 390 0 1 {name=l126 lab=outp}
C {lab_pin.sym} 4110 450 0 1 {name=l127 lab=csp_4}
C {lab_pin.sym} 4110 420 0 1 {name=l128 lab=vss}
T {input, 12 fins a unit keep cs high} 4050 465 0 0 0.15 0.15 {}
C {nfet.sym} 4690 420 0 0 {name=MINP_4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4670 420 0 0 {name=l129 lab=inp}
C {lab_pin.sym} 4710 390 0 1 {name=l130 lab=outn}
C {lab_pin.sym} 4710 450 0 1 {name=l131 lab=csn_4}
C {lab_pin.sym} 4710 420 0 1 {name=l132 lab=vss}
T {input, matches MINN} 4650 465 0 0 0.15 0.15 {}
C {nfet.sym} 4360 740 0 0 {name=MT_4_1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4340 740 0 0 {name=l340 lab=vbn}
C {lab_pin.sym} 4380 710 0 1 {name=l341 lab=tl_4}
C {lab_pin.sym} 4380 770 0 1 {name=l342 lab=t_4_1}
C {lab_pin.sym} 4380 740 0 1 {name=l343 lab=vss}
C {nfet.sym} 4360 800 0 0 {name=MT_4_2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4340 800 0 0 {name=l344 lab=vbn}
C {lab_pin.sym} 4380 830 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 4380 800 0 1 {name=l346 lab=vss}
T {tail, 12 fins a unit, 2 x 20 nm as pump mirror} 4320 845 0 0 0.15 0.15 {}
T {load capacitors and band complements} 5200 -20 0 0 0.25 0.25 {}
T {Each cap is a pair in series, because one device with drain and source on a rail leaves its internal drain node singular at the operating point.} 5200 10 0 0 0.15 0.15 {}
C {nfet.sym} 5240 260 0 0 {name=MCNP_1 model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 5220 260 0 0 {name=l471 lab=outp}
C {lab_pin.sym} 5260 230 0 1 {name=l472 lab=vss}
C {lab_pin.sym} 5260 290 0 1 {name=l473 lab=cnp_1}
C {lab_pin.sym} 5260 260 0 1 {name=l474 lab=vss}
C {nfet.sym} 5240 320 0 0 {name=MCNP_2 model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 5220 320 0 0 {name=l475 lab=outp}
C {lab_pin.sym} 5260 350 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 5260 320 0 1 {name=l477 lab=vss}
T {NMOS load cap on vss, always in, with the 4x slice's sets ff's band 4 share, 2 x 20 nm} 5200 365 0 0 0.15 0.15 {}
C {nfet.sym} 5540 260 0 0 {name=MCNN_1 model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 5520 260 0 0 {name=l478 lab=outn}
C {lab_pin.sym} 5560 230 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 5560 290 0 1 {name=l480 lab=cnn_1}
C {lab_pin.sym} 5560 260 0 1 {name=l481 lab=vss}
C {nfet.sym} 5540 320 0 0 {name=MCNN_2 model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 5520 320 0 0 {name=l482 lab=outn}
C {lab_pin.sym} 5560 350 0 1 {name=l483 lab=vss}
C {lab_pin.sym} 5560 320 0 1 {name=l484 lab=vss}
T {matches MCNP} 5500 365 0 0 0.15 0.15 {}
C {pfet.sym} 5840 260 0 0 {name=MCPP_1 model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 5820 260 0 0 {name=l485 lab=outp}
C {lab_pin.sym} 5860 230 0 1 {name=l486 lab=vdd}
C {lab_pin.sym} 5860 290 0 1 {name=l487 lab=cpp_1}
C {lab_pin.sym} 5860 260 0 1 {name=l488 lab=vdd}
C {pfet.sym} 5840 320 0 0 {name=MCPP_2 model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 5820 320 0 0 {name=l489 lab=outp}
C {lab_pin.sym} 5860 350 0 1 {name=l490 lab=vdd}
C {lab_pin.sym} 5860 320 0 1 {name=l491 lab=vdd}
T {lvt PMOS load cap on vdd, always in, with MCLP holds the band plan} 5800 365 0 0 0.15 0.15 {}
C {pfet.sym} 6140 260 0 0 {name=MCPN_1 model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 6120 260 0 0 {name=l492 lab=outn}
C {lab_pin.sym} 6160 230 0 1 {name=l493 lab=vdd}
C {lab_pin.sym} 6160 290 0 1 {name=l494 lab=cpn_1}
C {lab_pin.sym} 6160 260 0 1 {name=l495 lab=vdd}
C {pfet.sym} 6140 320 0 0 {name=MCPN_2 model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 6120 320 0 0 {name=l496 lab=outn}
C {lab_pin.sym} 6160 350 0 1 {name=l497 lab=vdd}
C {lab_pin.sym} 6160 320 0 1 {name=l498 lab=vdd}
T {matches MCPP} 6100 365 0 0 0.15 0.15 {}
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
T {Stack nodes are shared diffusion with no wiring, so they carry no wire load.} 0 905 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 520 930 0 1 {name=l183 lab=topp_1}
C {lab_pin.sym} 520 990 0 1 {name=l184 lab=vss}
C {cap.sym} 680 960 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 930 0 1 {name=l185 lab=csp_1}
C {lab_pin.sym} 680 990 0 1 {name=l186 lab=vss}
C {cap.sym} 840 960 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 840 930 0 1 {name=l187 lab=tl_1}
C {lab_pin.sym} 840 990 0 1 {name=l188 lab=vss}
C {cap.sym} 1000 960 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1000 930 0 1 {name=l189 lab=topp_2}
C {lab_pin.sym} 1000 990 0 1 {name=l190 lab=vss}
C {cap.sym} 1160 960 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1160 930 0 1 {name=l191 lab=csp_2}
C {lab_pin.sym} 1160 990 0 1 {name=l192 lab=vss}
C {cap.sym} 1320 960 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1320 930 0 1 {name=l193 lab=tl_2}
C {lab_pin.sym} 1320 990 0 1 {name=l194 lab=vss}
C {cap.sym} 1480 960 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1480 930 0 1 {name=l195 lab=topp_4}
C {lab_pin.sym} 1480 990 0 1 {name=l196 lab=vss}
C {cap.sym} 40 1100 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 40 1070 0 1 {name=l197 lab=csp_4}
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
C {cap.sym} 840 1100 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 840 1070 0 1 {name=l459 lab=topn_1}
C {lab_pin.sym} 840 1130 0 1 {name=l460 lab=vss}
C {cap.sym} 1000 1100 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1000 1070 0 1 {name=l461 lab=csn_1}
C {lab_pin.sym} 1000 1130 0 1 {name=l462 lab=vss}
C {cap.sym} 1160 1100 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1160 1070 0 1 {name=l463 lab=topn_2}
C {lab_pin.sym} 1160 1130 0 1 {name=l464 lab=vss}
C {cap.sym} 1320 1100 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1320 1070 0 1 {name=l465 lab=csn_2}
C {lab_pin.sym} 1320 1130 0 1 {name=l466 lab=vss}
C {cap.sym} 1480 1100 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1480 1070 0 1 {name=l467 lab=topn_4}
C {lab_pin.sym} 1480 1130 0 1 {name=l468 lab=vss}
C {cap.sym} 40 1240 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 40 1210 0 1 {name=l469 lab=csn_4}
C {lab_pin.sym} 40 1270 0 1 {name=l470 lab=vss}
C {cap.sym} 200 1240 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 200 1210 0 1 {name=l545 lab=scn_1}
C {lab_pin.sym} 200 1270 0 1 {name=l546 lab=vss}
C {cap.sym} 360 1240 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 360 1210 0 1 {name=l547 lab=scp_1}
C {lab_pin.sym} 360 1270 0 1 {name=l548 lab=vss}
C {cap.sym} 520 1240 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 520 1210 0 1 {name=l581 lab=scn_2}
C {lab_pin.sym} 520 1270 0 1 {name=l582 lab=vss}
C {cap.sym} 680 1240 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 680 1210 0 1 {name=l583 lab=scp_2}
C {lab_pin.sym} 680 1270 0 1 {name=l584 lab=vss}
C {cap.sym} 840 1240 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 840 1210 0 1 {name=l617 lab=scn_4}
C {lab_pin.sym} 840 1270 0 1 {name=l618 lab=vss}
C {cap.sym} 1000 1240 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 1000 1210 0 1 {name=l619 lab=scp_4}
C {lab_pin.sym} 1000 1270 0 1 {name=l620 lab=vss}
C {pfet.sym} 6440 260 0 0 {name=MCLP_1 model=pmos_slvt l=20n nfin=148}
C {lab_pin.sym} 6420 260 0 0 {name=l499 lab=outp}
C {lab_pin.sym} 6460 230 0 1 {name=l500 lab=vdd}
C {lab_pin.sym} 6460 290 0 1 {name=l501 lab=clp_1}
C {lab_pin.sym} 6460 260 0 1 {name=l502 lab=vdd}
C {pfet.sym} 6440 320 0 0 {name=MCLP_2 model=pmos_slvt l=20n nfin=148}
C {lab_pin.sym} 6420 320 0 0 {name=l503 lab=outp}
C {lab_pin.sym} 6460 350 0 1 {name=l504 lab=vdd}
C {lab_pin.sym} 6460 320 0 1 {name=l505 lab=vdd}
T {slvt PMOS load cap on vdd, always in, pushes ss up and tt, ff down against lvt} 6400 365 0 0 0.15 0.15 {}
C {pfet.sym} 6740 260 0 0 {name=MCLN_1 model=pmos_slvt l=20n nfin=148}
C {lab_pin.sym} 6720 260 0 0 {name=l506 lab=outn}
C {lab_pin.sym} 6760 230 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 6760 290 0 1 {name=l508 lab=cln_1}
C {lab_pin.sym} 6760 260 0 1 {name=l509 lab=vdd}
C {pfet.sym} 6740 320 0 0 {name=MCLN_2 model=pmos_slvt l=20n nfin=148}
C {lab_pin.sym} 6720 320 0 0 {name=l510 lab=outn}
C {lab_pin.sym} 6760 350 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 6760 320 0 1 {name=l512 lab=vdd}
T {matches MCLP} 6700 365 0 0 0.15 0.15 {}
T {1x slice load capacitors, in with band0} 1300 1380 0 0 0.25 0.25 {}
C {nfet.sym} 1340 1500 0 0 {name=MSCNP_1 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1320 1500 0 0 {name=l513 lab=outp}
C {lab_pin.sym} 1360 1470 0 1 {name=l514 lab=scn_1}
C {lab_pin.sym} 1360 1530 0 1 {name=l515 lab=scnm_1}
C {lab_pin.sym} 1360 1500 0 1 {name=l516 lab=vss}
T {NMOS cap on vss with the slice on, sized to null ss in band 7} 1300 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1640 1500 0 0 {name=MSCNN_1 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1620 1500 0 0 {name=l517 lab=outn}
C {lab_pin.sym} 1660 1470 0 1 {name=l518 lab=scnm_1}
C {lab_pin.sym} 1660 1530 0 1 {name=l519 lab=scn_1}
C {lab_pin.sym} 1660 1500 0 1 {name=l520 lab=vss}
T {matches MSCNP, in series with it} 1600 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1940 1500 0 0 {name=MSCPP_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1920 1500 0 0 {name=l521 lab=outp}
C {lab_pin.sym} 1960 1470 0 1 {name=l522 lab=scp_1}
C {lab_pin.sym} 1960 1530 0 1 {name=l523 lab=scpm_1}
C {lab_pin.sym} 1960 1500 0 1 {name=l524 lab=vdd}
T {slvt PMOS cap on vdd with the slice on, 8 fins a unit} 1900 1545 0 0 0.15 0.15 {}
C {pfet.sym} 2240 1500 0 0 {name=MSCPN_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2220 1500 0 0 {name=l525 lab=outn}
C {lab_pin.sym} 2260 1470 0 1 {name=l526 lab=scpm_1}
C {lab_pin.sym} 2260 1530 0 1 {name=l527 lab=scp_1}
C {lab_pin.sym} 2260 1500 0 1 {name=l528 lab=vdd}
T {matches MSCPP, in series with it} 2200 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1340 1660 0 0 {name=MSRN_1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 1660 0 0 {name=l529 lab=band0}
C {lab_pin.sym} 1360 1630 0 1 {name=l530 lab=scn_1}
C {lab_pin.sym} 1360 1690 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 1360 1660 0 1 {name=l532 lab=vss}
T {return, half the cap fins, carries the pair's common current} 1300 1705 0 0 0.15 0.15 {}
C {pfet.sym} 1640 1660 0 0 {name=MSRNH_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1660 0 0 {name=l533 lab=band0}
C {lab_pin.sym} 1660 1630 0 1 {name=l534 lab=scn_1}
C {lab_pin.sym} 1660 1690 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 1660 1660 0 1 {name=l536 lab=vdd}
T {holds the NMOS caps off, minimum drive} 1600 1705 0 0 0.15 0.15 {}
C {pfet.sym} 1940 1660 0 0 {name=MSRP_1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1920 1660 0 0 {name=l537 lab=band0b}
C {lab_pin.sym} 1960 1630 0 1 {name=l538 lab=scp_1}
C {lab_pin.sym} 1960 1690 0 1 {name=l539 lab=vdd}
C {lab_pin.sym} 1960 1660 0 1 {name=l540 lab=vdd}
T {return, half the cap fins, carries the pair's common current} 1900 1705 0 0 0.15 0.15 {}
C {nfet.sym} 2240 1660 0 0 {name=MSRPL_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 1660 0 0 {name=l541 lab=band0b}
C {lab_pin.sym} 2260 1630 0 1 {name=l542 lab=scp_1}
C {lab_pin.sym} 2260 1690 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 2260 1660 0 1 {name=l544 lab=vss}
T {holds the PMOS caps off, minimum drive} 2200 1705 0 0 0.15 0.15 {}
T {2x slice load capacitors, in with band1} 2600 1380 0 0 0.25 0.25 {}
C {nfet.sym} 2640 1500 0 0 {name=MSCNP_2 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 2620 1500 0 0 {name=l549 lab=outp}
C {lab_pin.sym} 2660 1470 0 1 {name=l550 lab=scn_2}
C {lab_pin.sym} 2660 1530 0 1 {name=l551 lab=scnm_2}
C {lab_pin.sym} 2660 1500 0 1 {name=l552 lab=vss}
T {NMOS cap on vss with the slice on, sized to null tt in band 6} 2600 1545 0 0 0.15 0.15 {}
C {nfet.sym} 2940 1500 0 0 {name=MSCNN_2 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 2920 1500 0 0 {name=l553 lab=outn}
C {lab_pin.sym} 2960 1470 0 1 {name=l554 lab=scnm_2}
C {lab_pin.sym} 2960 1530 0 1 {name=l555 lab=scn_2}
C {lab_pin.sym} 2960 1500 0 1 {name=l556 lab=vss}
T {matches MSCNP, in series with it} 2900 1545 0 0 0.15 0.15 {}
C {pfet.sym} 3240 1500 0 0 {name=MSCPP_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3220 1500 0 0 {name=l557 lab=outp}
C {lab_pin.sym} 3260 1470 0 1 {name=l558 lab=scp_2}
C {lab_pin.sym} 3260 1530 0 1 {name=l559 lab=scpm_2}
C {lab_pin.sym} 3260 1500 0 1 {name=l560 lab=vdd}
T {slvt PMOS cap on vdd with the slice on, 8 fins a unit} 3200 1545 0 0 0.15 0.15 {}
C {pfet.sym} 3540 1500 0 0 {name=MSCPN_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 3520 1500 0 0 {name=l561 lab=outn}
C {lab_pin.sym} 3560 1470 0 1 {name=l562 lab=scpm_2}
C {lab_pin.sym} 3560 1530 0 1 {name=l563 lab=scp_2}
C {lab_pin.sym} 3560 1500 0 1 {name=l564 lab=vdd}
T {matches MSCPP, in series with it} 3500 1545 0 0 0.15 0.15 {}
C {nfet.sym} 2640 1660 0 0 {name=MSRN_2 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2620 1660 0 0 {name=l565 lab=band1}
C {lab_pin.sym} 2660 1630 0 1 {name=l566 lab=scn_2}
C {lab_pin.sym} 2660 1690 0 1 {name=l567 lab=vss}
C {lab_pin.sym} 2660 1660 0 1 {name=l568 lab=vss}
T {return, half the cap fins, carries the pair's common current} 2600 1705 0 0 0.15 0.15 {}
C {pfet.sym} 2940 1660 0 0 {name=MSRNH_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2920 1660 0 0 {name=l569 lab=band1}
C {lab_pin.sym} 2960 1630 0 1 {name=l570 lab=scn_2}
C {lab_pin.sym} 2960 1690 0 1 {name=l571 lab=vdd}
C {lab_pin.sym} 2960 1660 0 1 {name=l572 lab=vdd}
T {holds the NMOS caps off, minimum drive} 2900 1705 0 0 0.15 0.15 {}
C {pfet.sym} 3240 1660 0 0 {name=MSRP_2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3220 1660 0 0 {name=l573 lab=band1b}
C {lab_pin.sym} 3260 1630 0 1 {name=l574 lab=scp_2}
C {lab_pin.sym} 3260 1690 0 1 {name=l575 lab=vdd}
C {lab_pin.sym} 3260 1660 0 1 {name=l576 lab=vdd}
T {return, half the cap fins, carries the pair's common current} 3200 1705 0 0 0.15 0.15 {}
C {nfet.sym} 3540 1660 0 0 {name=MSRPL_2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3520 1660 0 0 {name=l577 lab=band1b}
C {lab_pin.sym} 3560 1630 0 1 {name=l578 lab=scp_2}
C {lab_pin.sym} 3560 1690 0 1 {name=l579 lab=vss}
C {lab_pin.sym} 3560 1660 0 1 {name=l580 lab=vss}
T {holds the PMOS caps off, minimum drive} 3500 1705 0 0 0.15 0.15 {}
T {4x slice load capacitors, in with band2} 3900 1380 0 0 0.25 0.25 {}
C {nfet.sym} 3940 1500 0 0 {name=MSCNP_4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3920 1500 0 0 {name=l585 lab=outp}
C {lab_pin.sym} 3960 1470 0 1 {name=l586 lab=scn_4}
C {lab_pin.sym} 3960 1530 0 1 {name=l587 lab=scnm_4}
C {lab_pin.sym} 3960 1500 0 1 {name=l588 lab=vss}
T {NMOS cap on vss with the slice on, small, ff's band 4 needs little} 3900 1545 0 0 0.15 0.15 {}
C {nfet.sym} 4240 1500 0 0 {name=MSCNN_4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4220 1500 0 0 {name=l589 lab=outn}
C {lab_pin.sym} 4260 1470 0 1 {name=l590 lab=scnm_4}
C {lab_pin.sym} 4260 1530 0 1 {name=l591 lab=scn_4}
C {lab_pin.sym} 4260 1500 0 1 {name=l592 lab=vss}
T {matches MSCNP, in series with it} 4200 1545 0 0 0.15 0.15 {}
C {pfet.sym} 4540 1500 0 0 {name=MSCPP_4 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 4520 1500 0 0 {name=l593 lab=outp}
C {lab_pin.sym} 4560 1470 0 1 {name=l594 lab=scp_4}
C {lab_pin.sym} 4560 1530 0 1 {name=l595 lab=scpm_4}
C {lab_pin.sym} 4560 1500 0 1 {name=l596 lab=vdd}
T {slvt PMOS cap on vdd with the slice on, 8 fins a unit} 4500 1545 0 0 0.15 0.15 {}
C {pfet.sym} 4840 1500 0 0 {name=MSCPN_4 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 4820 1500 0 0 {name=l597 lab=outn}
C {lab_pin.sym} 4860 1470 0 1 {name=l598 lab=scpm_4}
C {lab_pin.sym} 4860 1530 0 1 {name=l599 lab=scp_4}
C {lab_pin.sym} 4860 1500 0 1 {name=l600 lab=vdd}
T {matches MSCPP, in series with it} 4800 1545 0 0 0.15 0.15 {}
C {nfet.sym} 3940 1660 0 0 {name=MSRN_4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 1660 0 0 {name=l601 lab=band2}
C {lab_pin.sym} 3960 1630 0 1 {name=l602 lab=scn_4}
C {lab_pin.sym} 3960 1690 0 1 {name=l603 lab=vss}
C {lab_pin.sym} 3960 1660 0 1 {name=l604 lab=vss}
T {return, half the cap fins, carries the pair's common current} 3900 1705 0 0 0.15 0.15 {}
C {pfet.sym} 4240 1660 0 0 {name=MSRNH_4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4220 1660 0 0 {name=l605 lab=band2}
C {lab_pin.sym} 4260 1630 0 1 {name=l606 lab=scn_4}
C {lab_pin.sym} 4260 1690 0 1 {name=l607 lab=vdd}
C {lab_pin.sym} 4260 1660 0 1 {name=l608 lab=vdd}
T {holds the NMOS caps off, minimum drive} 4200 1705 0 0 0.15 0.15 {}
C {pfet.sym} 4540 1660 0 0 {name=MSRP_4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4520 1660 0 0 {name=l609 lab=band2b}
C {lab_pin.sym} 4560 1630 0 1 {name=l610 lab=scp_4}
C {lab_pin.sym} 4560 1690 0 1 {name=l611 lab=vdd}
C {lab_pin.sym} 4560 1660 0 1 {name=l612 lab=vdd}
T {return, half the cap fins, carries the pair's common current} 4500 1705 0 0 0.15 0.15 {}
C {nfet.sym} 4840 1660 0 0 {name=MSRPL_4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4820 1660 0 0 {name=l613 lab=band2b}
C {lab_pin.sym} 4860 1630 0 1 {name=l614 lab=scp_4}
C {lab_pin.sym} 4860 1690 0 1 {name=l615 lab=vss}
C {lab_pin.sym} 4860 1660 0 1 {name=l616 lab=vss}
T {holds the PMOS caps off, minimum drive} 4800 1705 0 0 0.15 0.15 {}
