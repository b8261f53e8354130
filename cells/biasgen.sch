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
T {replica of two ring stages for the pumps' spread, loads gated by vctl} 0 0 0 0 0.25 0.25 {}
C {pfet.sym} 60 280 0 0 {name=MRLD_B_1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 40 280 0 0 {name=l331 lab=rep}
C {lab_pin.sym} 80 250 0 1 {name=l332 lab=rep}
C {lab_pin.sym} 80 310 0 1 {name=l333 lab=rld_b_1}
C {lab_pin.sym} 80 280 0 1 {name=l334 lab=vdd}
C {pfet.sym} 60 340 0 0 {name=MRLD_B_2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 40 340 0 0 {name=l335 lab=rep}
C {lab_pin.sym} 80 370 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 80 340 0 1 {name=l337 lab=vdd}
T {diode load, two ring stages, 2 x 20 nm} 20 385 0 0 0.15 0.15 {}
C {pfet.sym} 380 280 0 0 {name=MRLB_B_1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 360 280 0 0 {name=l338 lab=vctl}
C {lab_pin.sym} 400 250 0 1 {name=l339 lab=rep}
C {lab_pin.sym} 400 310 0 1 {name=l340 lab=rlb_b_1}
C {lab_pin.sym} 400 280 0 1 {name=l341 lab=vdd}
C {pfet.sym} 380 340 0 0 {name=MRLB_B_2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 360 340 0 0 {name=l342 lab=vctl}
C {lab_pin.sym} 400 370 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 400 340 0 1 {name=l344 lab=vdd}
T {bias load, two ring stages, 2 x 20 nm} 340 385 0 0 0.15 0.15 {}
C {nfet.sym} 60 440 0 0 {name=MRIN_B model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 40 440 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 410 0 1 {name=l10 lab=rep}
C {lab_pin.sym} 80 470 0 1 {name=l11 lab=rcs_b}
C {lab_pin.sym} 80 440 0 1 {name=l12 lab=vss}
T {input held on, two ring stages} 20 485 0 0 0.15 0.15 {}
C {nfet.sym} 380 600 0 0 {name=MRT_B_1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 360 600 0 0 {name=l345 lab=vbn}
C {lab_pin.sym} 400 570 0 1 {name=l346 lab=rcs_b}
C {lab_pin.sym} 400 630 0 1 {name=l347 lab=rt_b_1}
C {lab_pin.sym} 400 600 0 1 {name=l348 lab=vss}
C {nfet.sym} 380 660 0 0 {name=MRT_B_2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 360 660 0 0 {name=l349 lab=vbn}
C {lab_pin.sym} 400 690 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l351 lab=vss}
T {tail, two ring stages, 2 x 20 nm} 340 705 0 0 0.15 0.15 {}
C {pfet.sym} 1820 120 0 0 {name=MRSP_1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1800 120 0 0 {name=l17 lab=band0b}
C {lab_pin.sym} 1840 90 0 1 {name=l18 lab=rtop_1}
C {lab_pin.sym} 1840 150 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1840 120 0 1 {name=l20 lab=vdd}
T {load switch, two ring stages} 1780 165 0 0 0.15 0.15 {}
C {nfet.sym} 1820 440 0 0 {name=MRSN_1 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1800 440 0 0 {name=l21 lab=band0}
C {lab_pin.sym} 1840 410 0 1 {name=l22 lab=rcs_1}
C {lab_pin.sym} 1840 470 0 1 {name=l23 lab=rtl_1}
C {lab_pin.sym} 1840 440 0 1 {name=l24 lab=vss}
T {tail switch, two ring stages} 1780 485 0 0 0.15 0.15 {}
C {pfet.sym} 1180 280 0 0 {name=MRLD_1_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1160 280 0 0 {name=l352 lab=rep}
C {lab_pin.sym} 1200 250 0 1 {name=l353 lab=rep}
C {lab_pin.sym} 1200 310 0 1 {name=l354 lab=rld_1_1}
C {lab_pin.sym} 1200 280 0 1 {name=l355 lab=vdd}
C {pfet.sym} 1180 340 0 0 {name=MRLD_1_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1160 340 0 0 {name=l356 lab=rep}
C {lab_pin.sym} 1200 370 0 1 {name=l357 lab=rtop_1}
C {lab_pin.sym} 1200 340 0 1 {name=l358 lab=vdd}
T {diode load, two ring stages, 2 x 20 nm} 1140 385 0 0 0.15 0.15 {}
C {pfet.sym} 1500 280 0 0 {name=MRLB_1_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1480 280 0 0 {name=l359 lab=vctl}
C {lab_pin.sym} 1520 250 0 1 {name=l360 lab=rep}
C {lab_pin.sym} 1520 310 0 1 {name=l361 lab=rlb_1_1}
C {lab_pin.sym} 1520 280 0 1 {name=l362 lab=vdd}
C {pfet.sym} 1500 340 0 0 {name=MRLB_1_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1480 340 0 0 {name=l363 lab=vctl}
C {lab_pin.sym} 1520 370 0 1 {name=l364 lab=rtop_1}
C {lab_pin.sym} 1520 340 0 1 {name=l365 lab=vdd}
T {bias load, two ring stages, 2 x 20 nm} 1460 385 0 0 0.15 0.15 {}
C {nfet.sym} 1180 440 0 0 {name=MRIN_1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1160 440 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 410 0 1 {name=l34 lab=rep}
C {lab_pin.sym} 1200 470 0 1 {name=l35 lab=rcs_1}
C {lab_pin.sym} 1200 440 0 1 {name=l36 lab=vss}
T {input held on, two ring stages} 1140 485 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=MRT_1_1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1480 600 0 0 {name=l366 lab=vbn}
C {lab_pin.sym} 1520 570 0 1 {name=l367 lab=rtl_1}
C {lab_pin.sym} 1520 630 0 1 {name=l368 lab=rt_1_1}
C {lab_pin.sym} 1520 600 0 1 {name=l369 lab=vss}
C {nfet.sym} 1500 660 0 0 {name=MRT_1_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1480 660 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 1520 690 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1520 660 0 1 {name=l372 lab=vss}
T {tail, two ring stages, 2 x 20 nm} 1460 705 0 0 0.15 0.15 {}
C {pfet.sym} 2940 120 0 0 {name=MRSP_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2920 120 0 0 {name=l41 lab=band1b}
C {lab_pin.sym} 2960 90 0 1 {name=l42 lab=rtop_2}
C {lab_pin.sym} 2960 150 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2960 120 0 1 {name=l44 lab=vdd}
T {load switch, two ring stages} 2900 165 0 0 0.15 0.15 {}
C {nfet.sym} 2940 440 0 0 {name=MRSN_2 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 2920 440 0 0 {name=l45 lab=band1}
C {lab_pin.sym} 2960 410 0 1 {name=l46 lab=rcs_2}
C {lab_pin.sym} 2960 470 0 1 {name=l47 lab=rtl_2}
C {lab_pin.sym} 2960 440 0 1 {name=l48 lab=vss}
T {tail switch, two ring stages} 2900 485 0 0 0.15 0.15 {}
C {pfet.sym} 2300 280 0 0 {name=MRLD_2_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2280 280 0 0 {name=l373 lab=rep}
C {lab_pin.sym} 2320 250 0 1 {name=l374 lab=rep}
C {lab_pin.sym} 2320 310 0 1 {name=l375 lab=rld_2_1}
C {lab_pin.sym} 2320 280 0 1 {name=l376 lab=vdd}
C {pfet.sym} 2300 340 0 0 {name=MRLD_2_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2280 340 0 0 {name=l377 lab=rep}
C {lab_pin.sym} 2320 370 0 1 {name=l378 lab=rtop_2}
C {lab_pin.sym} 2320 340 0 1 {name=l379 lab=vdd}
T {diode load, two ring stages, 2 x 20 nm} 2260 385 0 0 0.15 0.15 {}
C {pfet.sym} 2620 280 0 0 {name=MRLB_2_1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2600 280 0 0 {name=l380 lab=vctl}
C {lab_pin.sym} 2640 250 0 1 {name=l381 lab=rep}
C {lab_pin.sym} 2640 310 0 1 {name=l382 lab=rlb_2_1}
C {lab_pin.sym} 2640 280 0 1 {name=l383 lab=vdd}
C {pfet.sym} 2620 340 0 0 {name=MRLB_2_2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2600 340 0 0 {name=l384 lab=vctl}
C {lab_pin.sym} 2640 370 0 1 {name=l385 lab=rtop_2}
C {lab_pin.sym} 2640 340 0 1 {name=l386 lab=vdd}
T {bias load, two ring stages, 2 x 20 nm} 2580 385 0 0 0.15 0.15 {}
C {nfet.sym} 2300 440 0 0 {name=MRIN_2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2280 440 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 410 0 1 {name=l58 lab=rep}
C {lab_pin.sym} 2320 470 0 1 {name=l59 lab=rcs_2}
C {lab_pin.sym} 2320 440 0 1 {name=l60 lab=vss}
T {input held on, two ring stages} 2260 485 0 0 0.15 0.15 {}
C {nfet.sym} 2620 600 0 0 {name=MRT_2_1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2600 600 0 0 {name=l387 lab=vbn}
C {lab_pin.sym} 2640 570 0 1 {name=l388 lab=rtl_2}
C {lab_pin.sym} 2640 630 0 1 {name=l389 lab=rt_2_1}
C {lab_pin.sym} 2640 600 0 1 {name=l390 lab=vss}
C {nfet.sym} 2620 660 0 0 {name=MRT_2_2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2600 660 0 0 {name=l391 lab=vbn}
C {lab_pin.sym} 2640 690 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 2640 660 0 1 {name=l393 lab=vss}
T {tail, two ring stages, 2 x 20 nm} 2580 705 0 0 0.15 0.15 {}
C {pfet.sym} 4060 120 0 0 {name=MRSP_4 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 4040 120 0 0 {name=l65 lab=band2b}
C {lab_pin.sym} 4080 90 0 1 {name=l66 lab=rtop_4}
C {lab_pin.sym} 4080 150 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4080 120 0 1 {name=l68 lab=vdd}
T {load switch, two ring stages} 4020 165 0 0 0.15 0.15 {}
C {nfet.sym} 4060 440 0 0 {name=MRSN_4 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 4040 440 0 0 {name=l69 lab=band2}
C {lab_pin.sym} 4080 410 0 1 {name=l70 lab=rcs_4}
C {lab_pin.sym} 4080 470 0 1 {name=l71 lab=rtl_4}
C {lab_pin.sym} 4080 440 0 1 {name=l72 lab=vss}
T {tail switch, two ring stages} 4020 485 0 0 0.15 0.15 {}
C {pfet.sym} 3420 280 0 0 {name=MRLD_4_1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 3400 280 0 0 {name=l394 lab=rep}
C {lab_pin.sym} 3440 250 0 1 {name=l395 lab=rep}
C {lab_pin.sym} 3440 310 0 1 {name=l396 lab=rld_4_1}
C {lab_pin.sym} 3440 280 0 1 {name=l397 lab=vdd}
C {pfet.sym} 3420 340 0 0 {name=MRLD_4_2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 3400 340 0 0 {name=l398 lab=rep}
C {lab_pin.sym} 3440 370 0 1 {name=l399 lab=rtop_4}
C {lab_pin.sym} 3440 340 0 1 {name=l400 lab=vdd}
T {diode load, two ring stages, 2 x 20 nm} 3380 385 0 0 0.15 0.15 {}
C {pfet.sym} 3740 280 0 0 {name=MRLB_4_1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 3720 280 0 0 {name=l401 lab=vctl}
C {lab_pin.sym} 3760 250 0 1 {name=l402 lab=rep}
C {lab_pin.sym} 3760 310 0 1 {name=l403 lab=rlb_4_1}
C {lab_pin.sym} 3760 280 0 1 {name=l404 lab=vdd}
C {pfet.sym} 3740 340 0 0 {name=MRLB_4_2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 3720 340 0 0 {name=l405 lab=vctl}
C {lab_pin.sym} 3760 370 0 1 {name=l406 lab=rtop_4}
C {lab_pin.sym} 3760 340 0 1 {name=l407 lab=vdd}
T {bias load, two ring stages, 2 x 20 nm} 3700 385 0 0 0.15 0.15 {}
C {nfet.sym} 3420 440 0 0 {name=MRIN_4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 3400 440 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3440 410 0 1 {name=l82 lab=rep}
C {lab_pin.sym} 3440 470 0 1 {name=l83 lab=rcs_4}
C {lab_pin.sym} 3440 440 0 1 {name=l84 lab=vss}
T {input held on, two ring stages} 3380 485 0 0 0.15 0.15 {}
C {nfet.sym} 3740 600 0 0 {name=MRT_4_1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 3720 600 0 0 {name=l408 lab=vbn}
C {lab_pin.sym} 3760 570 0 1 {name=l409 lab=rtl_4}
C {lab_pin.sym} 3760 630 0 1 {name=l410 lab=rt_4_1}
C {lab_pin.sym} 3760 600 0 1 {name=l411 lab=vss}
C {nfet.sym} 3740 660 0 0 {name=MRT_4_2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 3720 660 0 0 {name=l412 lab=vbn}
C {lab_pin.sym} 3760 690 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 3760 660 0 1 {name=l414 lab=vss}
T {tail, two ring stages, 2 x 20 nm} 3700 705 0 0 0.15 0.15 {}
T {vbp half-buffer, output resistance y/gm} 0 740 0 0 0.25 0.25 {}
C {pfet.sym} 60 1020 0 0 {name=MHLD_B_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 40 1020 0 0 {name=l415 lab=vbp}
C {lab_pin.sym} 80 990 0 1 {name=l416 lab=vbp}
C {lab_pin.sym} 80 1050 0 1 {name=l417 lab=hld_b_1}
C {lab_pin.sym} 80 1020 0 1 {name=l418 lab=vdd}
C {pfet.sym} 60 1080 0 0 {name=MHLD_B_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 40 1080 0 0 {name=l419 lab=vbp}
C {lab_pin.sym} 80 1110 0 1 {name=l420 lab=vdd}
C {lab_pin.sym} 80 1080 0 1 {name=l421 lab=vdd}
T {diode load, ring stage at 1/2 sets y, 2 x 20 nm} 20 1125 0 0 0.15 0.15 {}
C {pfet.sym} 380 1020 0 0 {name=MHLB_B_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 360 1020 0 0 {name=l422 lab=vbp}
C {lab_pin.sym} 400 990 0 1 {name=l423 lab=vbp}
C {lab_pin.sym} 400 1050 0 1 {name=l424 lab=hlb_b_1}
C {lab_pin.sym} 400 1020 0 1 {name=l425 lab=vdd}
C {pfet.sym} 380 1080 0 0 {name=MHLB_B_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 360 1080 0 0 {name=l426 lab=vbp}
C {lab_pin.sym} 400 1110 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 400 1080 0 1 {name=l428 lab=vdd}
T {bias load, ring stage at 1/2 sets y, 2 x 20 nm} 340 1125 0 0 0.15 0.15 {}
C {nfet.sym} 60 1180 0 0 {name=MHIN_B model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 40 1180 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 1150 0 1 {name=l98 lab=vbp}
C {lab_pin.sym} 80 1210 0 1 {name=l99 lab=hcs_b}
C {lab_pin.sym} 80 1180 0 1 {name=l100 lab=vss}
T {input held on, ring stage at 1/2 sets y} 20 1225 0 0 0.15 0.15 {}
C {nfet.sym} 380 1340 0 0 {name=MHT_B_1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 360 1340 0 0 {name=l429 lab=vbn}
C {lab_pin.sym} 400 1310 0 1 {name=l430 lab=hcs_b}
C {lab_pin.sym} 400 1370 0 1 {name=l431 lab=ht_b_1}
C {lab_pin.sym} 400 1340 0 1 {name=l432 lab=vss}
C {nfet.sym} 380 1400 0 0 {name=MHT_B_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 360 1400 0 0 {name=l433 lab=vbn}
C {lab_pin.sym} 400 1430 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 400 1400 0 1 {name=l435 lab=vss}
T {tail, ring stage at 1/2 sets y, 2 x 20 nm} 340 1445 0 0 0.15 0.15 {}
C {pfet.sym} 1820 860 0 0 {name=MHSP_1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1800 860 0 0 {name=l105 lab=band0b}
C {lab_pin.sym} 1840 830 0 1 {name=l106 lab=htop_1}
C {lab_pin.sym} 1840 890 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1840 860 0 1 {name=l108 lab=vdd}
T {load switch, ring stage at 1/2 sets y} 1780 905 0 0 0.15 0.15 {}
C {nfet.sym} 1820 1180 0 0 {name=MHSN_1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1800 1180 0 0 {name=l109 lab=band0}
C {lab_pin.sym} 1840 1150 0 1 {name=l110 lab=hcs_1}
C {lab_pin.sym} 1840 1210 0 1 {name=l111 lab=htl_1}
C {lab_pin.sym} 1840 1180 0 1 {name=l112 lab=vss}
T {tail switch, ring stage at 1/2 sets y} 1780 1225 0 0 0.15 0.15 {}
C {pfet.sym} 1180 1020 0 0 {name=MHLD_1_1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1160 1020 0 0 {name=l436 lab=vbp}
C {lab_pin.sym} 1200 990 0 1 {name=l437 lab=vbp}
C {lab_pin.sym} 1200 1050 0 1 {name=l438 lab=hld_1_1}
C {lab_pin.sym} 1200 1020 0 1 {name=l439 lab=vdd}
C {pfet.sym} 1180 1080 0 0 {name=MHLD_1_2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1160 1080 0 0 {name=l440 lab=vbp}
C {lab_pin.sym} 1200 1110 0 1 {name=l441 lab=htop_1}
C {lab_pin.sym} 1200 1080 0 1 {name=l442 lab=vdd}
T {diode load, ring stage at 1/2 sets y, 2 x 20 nm} 1140 1125 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1020 0 0 {name=MHLB_1_1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1480 1020 0 0 {name=l443 lab=vbp}
C {lab_pin.sym} 1520 990 0 1 {name=l444 lab=vbp}
C {lab_pin.sym} 1520 1050 0 1 {name=l445 lab=hlb_1_1}
C {lab_pin.sym} 1520 1020 0 1 {name=l446 lab=vdd}
C {pfet.sym} 1500 1080 0 0 {name=MHLB_1_2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1480 1080 0 0 {name=l447 lab=vbp}
C {lab_pin.sym} 1520 1110 0 1 {name=l448 lab=htop_1}
C {lab_pin.sym} 1520 1080 0 1 {name=l449 lab=vdd}
T {bias load, ring stage at 1/2 sets y, 2 x 20 nm} 1460 1125 0 0 0.15 0.15 {}
C {nfet.sym} 1180 1180 0 0 {name=MHIN_1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1160 1180 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1200 1150 0 1 {name=l122 lab=vbp}
C {lab_pin.sym} 1200 1210 0 1 {name=l123 lab=hcs_1}
C {lab_pin.sym} 1200 1180 0 1 {name=l124 lab=vss}
T {input held on, ring stage at 1/2 sets y} 1140 1225 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1340 0 0 {name=MHT_1_1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1480 1340 0 0 {name=l450 lab=vbn}
C {lab_pin.sym} 1520 1310 0 1 {name=l451 lab=htl_1}
C {lab_pin.sym} 1520 1370 0 1 {name=l452 lab=ht_1_1}
C {lab_pin.sym} 1520 1340 0 1 {name=l453 lab=vss}
C {nfet.sym} 1500 1400 0 0 {name=MHT_1_2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1480 1400 0 0 {name=l454 lab=vbn}
C {lab_pin.sym} 1520 1430 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l456 lab=vss}
T {tail, ring stage at 1/2 sets y, 2 x 20 nm} 1460 1445 0 0 0.15 0.15 {}
C {pfet.sym} 2940 860 0 0 {name=MHSP_2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2920 860 0 0 {name=l129 lab=band1b}
C {lab_pin.sym} 2960 830 0 1 {name=l130 lab=htop_2}
C {lab_pin.sym} 2960 890 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2960 860 0 1 {name=l132 lab=vdd}
T {load switch, ring stage at 1/2 sets y} 2900 905 0 0 0.15 0.15 {}
C {nfet.sym} 2940 1180 0 0 {name=MHSN_2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2920 1180 0 0 {name=l133 lab=band1}
C {lab_pin.sym} 2960 1150 0 1 {name=l134 lab=hcs_2}
C {lab_pin.sym} 2960 1210 0 1 {name=l135 lab=htl_2}
C {lab_pin.sym} 2960 1180 0 1 {name=l136 lab=vss}
T {tail switch, ring stage at 1/2 sets y} 2900 1225 0 0 0.15 0.15 {}
C {pfet.sym} 2300 1020 0 0 {name=MHLD_2_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2280 1020 0 0 {name=l457 lab=vbp}
C {lab_pin.sym} 2320 990 0 1 {name=l458 lab=vbp}
C {lab_pin.sym} 2320 1050 0 1 {name=l459 lab=hld_2_1}
C {lab_pin.sym} 2320 1020 0 1 {name=l460 lab=vdd}
C {pfet.sym} 2300 1080 0 0 {name=MHLD_2_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2280 1080 0 0 {name=l461 lab=vbp}
C {lab_pin.sym} 2320 1110 0 1 {name=l462 lab=htop_2}
C {lab_pin.sym} 2320 1080 0 1 {name=l463 lab=vdd}
T {diode load, ring stage at 1/2 sets y, 2 x 20 nm} 2260 1125 0 0 0.15 0.15 {}
C {pfet.sym} 2620 1020 0 0 {name=MHLB_2_1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2600 1020 0 0 {name=l464 lab=vbp}
C {lab_pin.sym} 2640 990 0 1 {name=l465 lab=vbp}
C {lab_pin.sym} 2640 1050 0 1 {name=l466 lab=hlb_2_1}
C {lab_pin.sym} 2640 1020 0 1 {name=l467 lab=vdd}
C {pfet.sym} 2620 1080 0 0 {name=MHLB_2_2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2600 1080 0 0 {name=l468 lab=vbp}
C {lab_pin.sym} 2640 1110 0 1 {name=l469 lab=htop_2}
C {lab_pin.sym} 2640 1080 0 1 {name=l470 lab=vdd}
T {bias load, ring stage at 1/2 sets y, 2 x 20 nm} 2580 1125 0 0 0.15 0.15 {}
C {nfet.sym} 2300 1180 0 0 {name=MHIN_2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2280 1180 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2320 1150 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 2320 1210 0 1 {name=l147 lab=hcs_2}
C {lab_pin.sym} 2320 1180 0 1 {name=l148 lab=vss}
T {input held on, ring stage at 1/2 sets y} 2260 1225 0 0 0.15 0.15 {}
C {nfet.sym} 2620 1340 0 0 {name=MHT_2_1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2600 1340 0 0 {name=l471 lab=vbn}
C {lab_pin.sym} 2640 1310 0 1 {name=l472 lab=htl_2}
C {lab_pin.sym} 2640 1370 0 1 {name=l473 lab=ht_2_1}
C {lab_pin.sym} 2640 1340 0 1 {name=l474 lab=vss}
C {nfet.sym} 2620 1400 0 0 {name=MHT_2_2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2600 1400 0 0 {name=l475 lab=vbn}
C {lab_pin.sym} 2640 1430 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 2640 1400 0 1 {name=l477 lab=vss}
T {tail, ring stage at 1/2 sets y, 2 x 20 nm} 2580 1445 0 0 0.15 0.15 {}
C {pfet.sym} 4060 860 0 0 {name=MHSP_4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 4040 860 0 0 {name=l153 lab=band2b}
C {lab_pin.sym} 4080 830 0 1 {name=l154 lab=htop_4}
C {lab_pin.sym} 4080 890 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 4080 860 0 1 {name=l156 lab=vdd}
T {load switch, ring stage at 1/2 sets y} 4020 905 0 0 0.15 0.15 {}
C {nfet.sym} 4060 1180 0 0 {name=MHSN_4 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 4040 1180 0 0 {name=l157 lab=band2}
C {lab_pin.sym} 4080 1150 0 1 {name=l158 lab=hcs_4}
C {lab_pin.sym} 4080 1210 0 1 {name=l159 lab=htl_4}
C {lab_pin.sym} 4080 1180 0 1 {name=l160 lab=vss}
T {tail switch, ring stage at 1/2 sets y} 4020 1225 0 0 0.15 0.15 {}
C {pfet.sym} 3420 1020 0 0 {name=MHLD_4_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3400 1020 0 0 {name=l478 lab=vbp}
C {lab_pin.sym} 3440 990 0 1 {name=l479 lab=vbp}
C {lab_pin.sym} 3440 1050 0 1 {name=l480 lab=hld_4_1}
C {lab_pin.sym} 3440 1020 0 1 {name=l481 lab=vdd}
C {pfet.sym} 3420 1080 0 0 {name=MHLD_4_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3400 1080 0 0 {name=l482 lab=vbp}
C {lab_pin.sym} 3440 1110 0 1 {name=l483 lab=htop_4}
C {lab_pin.sym} 3440 1080 0 1 {name=l484 lab=vdd}
T {diode load, ring stage at 1/2 sets y, 2 x 20 nm} 3380 1125 0 0 0.15 0.15 {}
C {pfet.sym} 3740 1020 0 0 {name=MHLB_4_1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3720 1020 0 0 {name=l485 lab=vbp}
C {lab_pin.sym} 3760 990 0 1 {name=l486 lab=vbp}
C {lab_pin.sym} 3760 1050 0 1 {name=l487 lab=hlb_4_1}
C {lab_pin.sym} 3760 1020 0 1 {name=l488 lab=vdd}
C {pfet.sym} 3740 1080 0 0 {name=MHLB_4_2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 3720 1080 0 0 {name=l489 lab=vbp}
C {lab_pin.sym} 3760 1110 0 1 {name=l490 lab=htop_4}
C {lab_pin.sym} 3760 1080 0 1 {name=l491 lab=vdd}
T {bias load, ring stage at 1/2 sets y, 2 x 20 nm} 3700 1125 0 0 0.15 0.15 {}
C {nfet.sym} 3420 1180 0 0 {name=MHIN_4 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3400 1180 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3440 1150 0 1 {name=l170 lab=vbp}
C {lab_pin.sym} 3440 1210 0 1 {name=l171 lab=hcs_4}
C {lab_pin.sym} 3440 1180 0 1 {name=l172 lab=vss}
T {input held on, ring stage at 1/2 sets y} 3380 1225 0 0 0.15 0.15 {}
C {nfet.sym} 3740 1340 0 0 {name=MHT_4_1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3720 1340 0 0 {name=l492 lab=vbn}
C {lab_pin.sym} 3760 1310 0 1 {name=l493 lab=htl_4}
C {lab_pin.sym} 3760 1370 0 1 {name=l494 lab=ht_4_1}
C {lab_pin.sym} 3760 1340 0 1 {name=l495 lab=vss}
C {nfet.sym} 3740 1400 0 0 {name=MHT_4_2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3720 1400 0 0 {name=l496 lab=vbn}
C {lab_pin.sym} 3760 1430 0 1 {name=l497 lab=vss}
C {lab_pin.sym} 3760 1400 0 1 {name=l498 lab=vss}
T {tail, ring stage at 1/2 sets y, 2 x 20 nm} 3700 1445 0 0 0.15 0.15 {}
T {amplifier, PMOS input takes 0.25 V to vdd - 0.25 V, symmetric mirrors to vbn} 0 1480 0 0 0.25 0.25 {}
C {pfet.sym} 60 1600 0 0 {name=MRP_1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 40 1600 0 0 {name=l499 lab=pb}
C {lab_pin.sym} 80 1570 0 1 {name=l500 lab=pb}
C {lab_pin.sym} 80 1630 0 1 {name=l501 lab=rp_1}
C {lab_pin.sym} 80 1600 0 1 {name=l502 lab=vdd}
C {pfet.sym} 60 1660 0 0 {name=MRP_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 40 1660 0 0 {name=l503 lab=pb}
C {lab_pin.sym} 80 1690 0 1 {name=l504 lab=vdd}
C {lab_pin.sym} 80 1660 0 1 {name=l505 lab=vdd}
T {reference diode, 156 uA at tt sets the amplifier's 1/gm noise, 2 x 20 nm} 20 1705 0 0 0.15 0.15 {}
C {nfet.sym} 60 1760 0 0 {name=MRN_1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 40 1760 0 0 {name=l506 lab=en}
C {lab_pin.sym} 80 1730 0 1 {name=l507 lab=pb}
C {lab_pin.sym} 80 1790 0 1 {name=l508 lab=rn_1}
C {lab_pin.sym} 80 1760 0 1 {name=l509 lab=vss}
C {nfet.sym} 60 1820 0 0 {name=MRN_2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 40 1820 0 0 {name=l510 lab=en}
C {lab_pin.sym} 80 1850 0 1 {name=l511 lab=rn_2}
C {lab_pin.sym} 80 1820 0 1 {name=l512 lab=vss}
C {nfet.sym} 60 1880 0 0 {name=MRN_3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 40 1880 0 0 {name=l513 lab=en}
C {lab_pin.sym} 80 1910 0 1 {name=l514 lab=rn_3}
C {lab_pin.sym} 80 1880 0 1 {name=l515 lab=vss}
C {nfet.sym} 60 1940 0 0 {name=MRN_4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 40 1940 0 0 {name=l516 lab=en}
C {lab_pin.sym} 80 1970 0 1 {name=l517 lab=rn_4}
C {lab_pin.sym} 80 1940 0 1 {name=l518 lab=vss}
C {nfet.sym} 60 2000 0 0 {name=MRN_5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 40 2000 0 0 {name=l519 lab=en}
C {lab_pin.sym} 80 2030 0 1 {name=l520 lab=vss}
C {lab_pin.sym} 80 2000 0 1 {name=l521 lab=vss}
T {reference and enable, sets about 156 uA at tt, 5 x 20 nm} 20 2045 0 0 0.15 0.15 {}
C {pfet.sym} 380 1600 0 0 {name=MPB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 1600 0 0 {name=l185 lab=en}
C {lab_pin.sym} 400 1570 0 1 {name=l186 lab=pb}
C {lab_pin.sym} 400 1630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 400 1600 0 1 {name=l188 lab=vdd}
T {start-up clamp, holds pb off while en is low} 340 1645 0 0 0.15 0.15 {}
C {pfet.sym} 700 1600 0 0 {name=MAT_1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 680 1600 0 0 {name=l522 lab=pb}
C {lab_pin.sym} 720 1570 0 1 {name=l523 lab=at}
C {lab_pin.sym} 720 1630 0 1 {name=l524 lab=at_1}
C {lab_pin.sym} 720 1600 0 1 {name=l525 lab=vdd}
C {pfet.sym} 700 1660 0 0 {name=MAT_2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 680 1660 0 0 {name=l526 lab=pb}
C {lab_pin.sym} 720 1690 0 1 {name=l527 lab=vdd}
C {lab_pin.sym} 720 1660 0 1 {name=l528 lab=vdd}
T {input tail, equals the reference, 2 x 20 nm} 660 1705 0 0 0.15 0.15 {}
C {pfet.sym} 1020 1760 0 0 {name=MA1_1 model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1000 1760 0 0 {name=l529 lab=vctl}
C {lab_pin.sym} 1040 1730 0 1 {name=l530 lab=am}
C {lab_pin.sym} 1040 1790 0 1 {name=l531 lab=a1_1}
C {lab_pin.sym} 1040 1760 0 1 {name=l532 lab=vdd}
C {pfet.sym} 1020 1820 0 0 {name=MA1_2 model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1000 1820 0 0 {name=l533 lab=vctl}
C {lab_pin.sym} 1040 1850 0 1 {name=l534 lab=at}
C {lab_pin.sym} 1040 1820 0 1 {name=l535 lab=vdd}
T {input, slvt and wide, weak inversion at 71 uA for gm and headroom, 768 fins for the offset, 2 x 20 nm} 980 1865 0 0 0.15 0.15 {}
C {pfet.sym} 1340 1760 0 0 {name=MA2_1 model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1320 1760 0 0 {name=l536 lab=rep}
C {lab_pin.sym} 1360 1730 0 1 {name=l537 lab=o1}
C {lab_pin.sym} 1360 1790 0 1 {name=l538 lab=a2_1}
C {lab_pin.sym} 1360 1760 0 1 {name=l539 lab=vdd}
C {pfet.sym} 1340 1820 0 0 {name=MA2_2 model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1320 1820 0 0 {name=l540 lab=rep}
C {lab_pin.sym} 1360 1850 0 1 {name=l541 lab=at}
C {lab_pin.sym} 1360 1820 0 1 {name=l542 lab=vdd}
T {input, matches MA1, 2 x 20 nm} 1300 1865 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1920 0 0 {name=MAM1_1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1000 1920 0 0 {name=l543 lab=am}
C {lab_pin.sym} 1040 1890 0 1 {name=l544 lab=am}
C {lab_pin.sym} 1040 1950 0 1 {name=l545 lab=am1_1}
C {lab_pin.sym} 1040 1920 0 1 {name=l546 lab=vss}
C {nfet.sym} 1020 1980 0 0 {name=MAM1_2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1000 1980 0 0 {name=l547 lab=am}
C {lab_pin.sym} 1040 2010 0 1 {name=l548 lab=vss}
C {lab_pin.sym} 1040 1980 0 1 {name=l549 lab=vss}
T {diode of the vctl branch, 128 fins for the offset, 2 x 20 nm} 980 2025 0 0 0.15 0.15 {}
C {nfet.sym} 1340 1920 0 0 {name=MAM2_1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1320 1920 0 0 {name=l550 lab=o1}
C {lab_pin.sym} 1360 1890 0 1 {name=l551 lab=o1}
C {lab_pin.sym} 1360 1950 0 1 {name=l552 lab=am2_1}
C {lab_pin.sym} 1360 1920 0 1 {name=l553 lab=vss}
C {nfet.sym} 1340 1980 0 0 {name=MAM2_2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1320 1980 0 0 {name=l554 lab=o1}
C {lab_pin.sym} 1360 2010 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 1360 1980 0 1 {name=l556 lab=vss}
T {diode of the rep branch, matches MAM1, 2 x 20 nm} 1300 2025 0 0 0.15 0.15 {}
C {nfet.sym} 700 1920 0 0 {name=MAM3_1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 680 1920 0 0 {name=l557 lab=am}
C {lab_pin.sym} 720 1890 0 1 {name=l558 lab=ap}
C {lab_pin.sym} 720 1950 0 1 {name=l559 lab=am3_1}
C {lab_pin.sym} 720 1920 0 1 {name=l560 lab=vss}
C {nfet.sym} 700 1980 0 0 {name=MAM3_2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 680 1980 0 0 {name=l561 lab=am}
C {lab_pin.sym} 720 2010 0 1 {name=l562 lab=vss}
C {lab_pin.sym} 720 1980 0 1 {name=l563 lab=vss}
T {turns the vctl branch up, matches MAM1, 2 x 20 nm} 660 2025 0 0 0.15 0.15 {}
C {pfet.sym} 380 1920 0 0 {name=MAP1_1 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 360 1920 0 0 {name=l564 lab=ap}
C {lab_pin.sym} 400 1890 0 1 {name=l565 lab=ap}
C {lab_pin.sym} 400 1950 0 1 {name=l566 lab=ap1_1}
C {lab_pin.sym} 400 1920 0 1 {name=l567 lab=vdd}
C {pfet.sym} 380 1980 0 0 {name=MAP1_2 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 360 1980 0 0 {name=l568 lab=ap}
C {lab_pin.sym} 400 2010 0 1 {name=l569 lab=vdd}
C {lab_pin.sym} 400 1980 0 1 {name=l570 lab=vdd}
T {diode of the turned branch, 128 fins for the offset, 2 x 20 nm} 340 2025 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1600 0 0 {name=MA4_1 model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1640 1600 0 0 {name=l571 lab=ap}
C {lab_pin.sym} 1680 1570 0 1 {name=l572 lab=vbn}
C {lab_pin.sym} 1680 1630 0 1 {name=l573 lab=a4_1}
C {lab_pin.sym} 1680 1600 0 1 {name=l574 lab=vdd}
C {pfet.sym} 1660 1660 0 0 {name=MA4_2 model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1640 1660 0 0 {name=l575 lab=ap}
C {lab_pin.sym} 1680 1690 0 1 {name=l576 lab=vdd}
C {lab_pin.sym} 1680 1660 0 1 {name=l577 lab=vdd}
T {output source, 2 times MAP1, 2 x 20 nm} 1620 1705 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1920 0 0 {name=MA3_1 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1640 1920 0 0 {name=l578 lab=o1}
C {lab_pin.sym} 1680 1890 0 1 {name=l579 lab=vbn}
C {lab_pin.sym} 1680 1950 0 1 {name=l580 lab=a3_1}
C {lab_pin.sym} 1680 1920 0 1 {name=l581 lab=vss}
C {nfet.sym} 1660 1980 0 0 {name=MA3_2 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1640 1980 0 0 {name=l582 lab=o1}
C {lab_pin.sym} 1680 2010 0 1 {name=l583 lab=vss}
C {lab_pin.sym} 1680 1980 0 1 {name=l584 lab=vss}
T {output sink, 2 times MAM2, 2 x 20 nm} 1620 2025 0 0 0.15 0.15 {}
C {cap.sym} 1980 1920 0 0 {name=CC value=\{6.4e-12*cap_scale\}}
C {lab_pin.sym} 1980 1890 0 1 {name=l225 lab=vbn}
C {lab_pin.sym} 1980 1950 0 1 {name=l226 lab=vss}
T {dominant pole at vbn, scaled with gm so vbn still follows vctl near 300 MHz} 1940 1965 0 0 0.15 0.15 {}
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
T {Stack nodes are shared diffusion with no wiring, so they carry no wire load.} 0 2550 0 0 0.15 0.15 {}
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
