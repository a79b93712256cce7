v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=PIN}
C {ipin.sym} 40 80 0 0 {name=p2 lab=CK}
C {opin.sym} 40 120 0 0 {name=p3 lab=DL}
C {opin.sym} 40 160 0 0 {name=p4 lab=DLB}
C {iopin.sym} 40 200 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 40 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 280 0 0 {name=p7 lab=VSS}
T {input gate and hold delay} 200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MPIN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 780 0 0 {name=l2 lab=PIN}
C {lab_pin.sym} 220 810 0 1 {name=l3 lab=DELAY0}
C {lab_pin.sym} 220 780 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=MNIN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l5 lab=DELAY0}
C {lab_pin.sym} 480 780 0 0 {name=l6 lab=PIN}
C {lab_pin.sym} 520 810 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MPHOLD0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 780 780 0 0 {name=l10 lab=DELAY0}
C {lab_pin.sym} 820 810 0 1 {name=l11 lab=DELAY1}
C {lab_pin.sym} 820 780 0 1 {name=l12 lab=VDD}
T {long, so the input arrives after the CLKP insertion delay at every corner} 860 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=MNHOLD0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l13 lab=DELAY1}
C {lab_pin.sym} 1080 780 0 0 {name=l14 lab=DELAY0}
C {lab_pin.sym} 1120 810 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1120 780 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=MPHOLD1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 1380 780 0 0 {name=l18 lab=DELAY1}
C {lab_pin.sym} 1420 810 0 1 {name=l19 lab=DELAY2}
C {lab_pin.sym} 1420 780 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MNHOLD1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l21 lab=DELAY2}
C {lab_pin.sym} 1680 780 0 0 {name=l22 lab=DELAY1}
C {lab_pin.sym} 1720 810 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=MPHOLD2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 1980 780 0 0 {name=l26 lab=DELAY2}
C {lab_pin.sym} 2020 810 0 1 {name=l27 lab=DELAY3}
C {lab_pin.sym} 2020 780 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 780 0 0 {name=MNHOLD2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l29 lab=DELAY3}
C {lab_pin.sym} 2280 780 0 0 {name=l30 lab=DELAY2}
C {lab_pin.sym} 2320 810 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2320 780 0 1 {name=l32 lab=VSS}
T {local clock} 200 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=MPCKB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 180 1080 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 220 1110 0 1 {name=l35 lab=CKB}
C {lab_pin.sym} 220 1080 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=MNCKB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l37 lab=CKB}
C {lab_pin.sym} 480 1080 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 520 1110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 1080 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1080 0 0 {name=MPCKD W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 780 1080 0 0 {name=l42 lab=CKB}
C {lab_pin.sym} 820 1110 0 1 {name=l43 lab=CKD}
C {lab_pin.sym} 820 1080 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1080 0 0 {name=MNCKD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1050 0 1 {name=l45 lab=CKD}
C {lab_pin.sym} 1080 1080 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1120 1110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 1080 0 1 {name=l48 lab=VSS}
T {master, open while CK is low} 200 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1380 0 0 {name=MPMPASS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 180 1380 0 0 {name=l50 lab=DELAY3}
C {lab_pin.sym} 220 1410 0 1 {name=l51 lab=MPASS_P}
C {lab_pin.sym} 220 1380 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1380 0 0 {name=MPMPASSE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 1 {name=l53 lab=MPASS_P}
C {lab_pin.sym} 480 1380 0 0 {name=l54 lab=CKD}
C {lab_pin.sym} 520 1410 0 1 {name=l55 lab=MASTER}
C {lab_pin.sym} 520 1380 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1380 0 0 {name=MNMPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1350 0 1 {name=l57 lab=MASTER}
C {lab_pin.sym} 780 1380 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 820 1410 0 1 {name=l59 lab=MPASS_N}
C {lab_pin.sym} 820 1380 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1380 0 0 {name=MNMPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 1 {name=l61 lab=MPASS_N}
C {lab_pin.sym} 1080 1380 0 0 {name=l62 lab=DELAY3}
C {lab_pin.sym} 1120 1410 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 1380 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1380 0 0 {name=MPMINV W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} 1380 1380 0 0 {name=l66 lab=MASTER}
C {lab_pin.sym} 1420 1410 0 1 {name=l67 lab=MASTER_B}
C {lab_pin.sym} 1420 1380 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1380 0 0 {name=MNMINV W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 1 {name=l69 lab=MASTER_B}
C {lab_pin.sym} 1680 1380 0 0 {name=l70 lab=MASTER}
C {lab_pin.sym} 1720 1410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1720 1380 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1380 0 0 {name=MPMHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 1980 1380 0 0 {name=l74 lab=MASTER_B}
C {lab_pin.sym} 2020 1410 0 1 {name=l75 lab=MHOLD_P}
C {lab_pin.sym} 2020 1380 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1380 0 0 {name=MPMHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=l77 lab=MHOLD_P}
C {lab_pin.sym} 2280 1380 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 2320 1410 0 1 {name=l79 lab=MASTER}
C {lab_pin.sym} 2320 1380 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1380 0 0 {name=MNMHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1350 0 1 {name=l81 lab=MASTER}
C {lab_pin.sym} 2580 1380 0 0 {name=l82 lab=CKD}
C {lab_pin.sym} 2620 1410 0 1 {name=l83 lab=MHOLD_N}
C {lab_pin.sym} 2620 1380 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1530 0 0 {name=MNMHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1500 0 1 {name=l85 lab=MHOLD_N}
C {lab_pin.sym} 180 1530 0 0 {name=l86 lab=MASTER_B}
C {lab_pin.sym} 220 1560 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1530 0 1 {name=l88 lab=VSS}
T {slave, open while CK is high} 200 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1830 0 0 {name=MPSPASS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1800 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 180 1830 0 0 {name=l90 lab=MASTER_B}
C {lab_pin.sym} 220 1860 0 1 {name=l91 lab=SPASS_P}
C {lab_pin.sym} 220 1830 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1830 0 0 {name=MPSPASSE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1800 0 1 {name=l93 lab=SPASS_P}
C {lab_pin.sym} 480 1830 0 0 {name=l94 lab=CKB}
C {lab_pin.sym} 520 1860 0 1 {name=l95 lab=SLAVE}
C {lab_pin.sym} 520 1830 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1830 0 0 {name=MNSPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1800 0 1 {name=l97 lab=SLAVE}
C {lab_pin.sym} 780 1830 0 0 {name=l98 lab=CKD}
C {lab_pin.sym} 820 1860 0 1 {name=l99 lab=SPASS_N}
C {lab_pin.sym} 820 1830 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1830 0 0 {name=MNSPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1800 0 1 {name=l101 lab=SPASS_N}
C {lab_pin.sym} 1080 1830 0 0 {name=l102 lab=MASTER_B}
C {lab_pin.sym} 1120 1860 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1120 1830 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1830 0 0 {name=MPSINV W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1800 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 1380 1830 0 0 {name=l106 lab=SLAVE}
C {lab_pin.sym} 1420 1860 0 1 {name=l107 lab=DL}
C {lab_pin.sym} 1420 1830 0 1 {name=l108 lab=VDD}
T {drives the decoder or driver inputs and their wire} 1460 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1830 0 0 {name=MNSINV W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1800 0 1 {name=l109 lab=DL}
C {lab_pin.sym} 1680 1830 0 0 {name=l110 lab=SLAVE}
C {lab_pin.sym} 1720 1860 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1720 1830 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1830 0 0 {name=MPSHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1800 0 1 {name=l113 lab=VDDP}
C {lab_pin.sym} 1980 1830 0 0 {name=l114 lab=DL}
C {lab_pin.sym} 2020 1860 0 1 {name=l115 lab=SHOLD_P}
C {lab_pin.sym} 2020 1830 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1830 0 0 {name=MPSHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1800 0 1 {name=l117 lab=SHOLD_P}
C {lab_pin.sym} 2280 1830 0 0 {name=l118 lab=CKD}
C {lab_pin.sym} 2320 1860 0 1 {name=l119 lab=SLAVE}
C {lab_pin.sym} 2320 1830 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1830 0 0 {name=MNSHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1800 0 1 {name=l121 lab=SLAVE}
C {lab_pin.sym} 2580 1830 0 0 {name=l122 lab=CKB}
C {lab_pin.sym} 2620 1860 0 1 {name=l123 lab=SHOLD_N}
C {lab_pin.sym} 2620 1830 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MNSHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l125 lab=SHOLD_N}
C {lab_pin.sym} 180 1980 0 0 {name=l126 lab=DL}
C {lab_pin.sym} 220 2010 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1980 0 1 {name=l128 lab=VSS}
T {complement} 200 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=MPCOMP W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l129 lab=VDDP}
C {lab_pin.sym} 180 2280 0 0 {name=l130 lab=DL}
C {lab_pin.sym} 220 2310 0 1 {name=l131 lab=DLB}
C {lab_pin.sym} 220 2280 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 2280 0 0 {name=MNCOMP W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2250 0 1 {name=l133 lab=DLB}
C {lab_pin.sym} 480 2280 0 0 {name=l134 lab=DL}
C {lab_pin.sym} 520 2310 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 520 2280 0 1 {name=l136 lab=VSS}
