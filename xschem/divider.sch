v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 30 0 0 {name=p1 lab=VLCD sim_pinnumber=1}
C {iopin.sym} -600 60 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -600 90 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {ipin.sym} -600 120 0 0 {name=p4 lab=TRIM3 sim_pinnumber=4}
C {ipin.sym} -600 150 0 0 {name=p5 lab=TRIM2 sim_pinnumber=5}
C {ipin.sym} -600 180 0 0 {name=p6 lab=TRIM1 sim_pinnumber=6}
C {ipin.sym} -600 210 0 0 {name=p7 lab=TRIM0 sim_pinnumber=7}
C {opin.sym} -600 240 0 0 {name=p8 lab=VFB sim_pinnumber=8}
T {RESISTOR STRING} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RTOP1 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VLCD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=U1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {upper string unit, equal drop per unit} 30 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RTOP2 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l4 lab=U1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=U2}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
T {upper string unit, equal drop per unit} 30 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RTOP3 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=U2}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=U3}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=VSS}
T {upper string unit, equal drop per unit} 30 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RTOP4 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=U3}
C {lab_pin.sym} 0 330 0 0 {name=l11 lab=U4}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=VSS}
T {upper string unit, equal drop per unit} 30 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RTOP5 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=U4}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=U5}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=VSS}
T {upper string unit, equal drop per unit} 30 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RTOP6 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l16 lab=U5}
C {lab_pin.sym} 0 530 0 0 {name=l17 lab=U6}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=VSS}
T {upper string unit, equal drop per unit} 30 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RTOP7 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l19 lab=U6}
C {lab_pin.sym} 0 630 0 0 {name=l20 lab=U7}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=VSS}
T {upper string unit, equal drop per unit} 30 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=RTOP8 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l22 lab=U7}
C {lab_pin.sym} 0 730 0 0 {name=l23 lab=U8}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=VSS}
T {upper string unit, equal drop per unit} 30 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RTOP9 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l25 lab=U8}
C {lab_pin.sym} 0 830 0 0 {name=l26 lab=U9}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=VSS}
T {upper string unit, equal drop per unit} 30 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RTOP10 L=373.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l28 lab=U9}
C {lab_pin.sym} 0 930 0 0 {name=l29 lab=T0}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=VSS}
T {upper string unit, equal drop per unit} 30 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RSEG0 L=9.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l31 lab=T0}
C {lab_pin.sym} 300 30 0 0 {name=l32 lab=T1}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=VSS}
T {one trim step} 330 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=RSEG1 L=9.68 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l34 lab=T1}
C {lab_pin.sym} 300 130 0 0 {name=l35 lab=T2}
C {lab_pin.sym} 280 100 0 0 {name=l36 lab=VSS}
T {one trim step} 330 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=RSEG2 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l37 lab=T2}
C {lab_pin.sym} 300 230 0 0 {name=l38 lab=T3}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=VSS}
T {one trim step} 330 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=RSEG3 L=9.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l40 lab=T3}
C {lab_pin.sym} 300 330 0 0 {name=l41 lab=T4}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=VSS}
T {one trim step} 330 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=RSEG4 L=9.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l43 lab=T4}
C {lab_pin.sym} 300 430 0 0 {name=l44 lab=T5}
C {lab_pin.sym} 280 400 0 0 {name=l45 lab=VSS}
T {one trim step} 330 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=RSEG5 L=9.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l46 lab=T5}
C {lab_pin.sym} 300 530 0 0 {name=l47 lab=T6}
C {lab_pin.sym} 280 500 0 0 {name=l48 lab=VSS}
T {one trim step} 330 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=RSEG6 L=8.84 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l49 lab=T6}
C {lab_pin.sym} 300 630 0 0 {name=l50 lab=T7}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=VSS}
T {one trim step} 330 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=RSEG7 L=8.68 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l52 lab=T7}
C {lab_pin.sym} 300 730 0 0 {name=l53 lab=T8}
C {lab_pin.sym} 280 700 0 0 {name=l54 lab=VSS}
T {one trim step} 330 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=RSEG8 L=8.53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l55 lab=T8}
C {lab_pin.sym} 300 830 0 0 {name=l56 lab=T9}
C {lab_pin.sym} 280 800 0 0 {name=l57 lab=VSS}
T {one trim step} 330 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=RSEG9 L=8.38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l58 lab=T9}
C {lab_pin.sym} 300 930 0 0 {name=l59 lab=T10}
C {lab_pin.sym} 280 900 0 0 {name=l60 lab=VSS}
T {one trim step} 330 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RSEG10 L=8.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l61 lab=T10}
C {lab_pin.sym} 600 30 0 0 {name=l62 lab=T11}
C {lab_pin.sym} 580 0 0 0 {name=l63 lab=VSS}
T {one trim step} 630 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 100 0 0 {name=RSEG11 L=8.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l64 lab=T11}
C {lab_pin.sym} 600 130 0 0 {name=l65 lab=T12}
C {lab_pin.sym} 580 100 0 0 {name=l66 lab=VSS}
T {one trim step} 630 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RSEG12 L=7.95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l67 lab=T12}
C {lab_pin.sym} 600 230 0 0 {name=l68 lab=T13}
C {lab_pin.sym} 580 200 0 0 {name=l69 lab=VSS}
T {one trim step} 630 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 300 0 0 {name=RSEG13 L=7.82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l70 lab=T13}
C {lab_pin.sym} 600 330 0 0 {name=l71 lab=T14}
C {lab_pin.sym} 580 300 0 0 {name=l72 lab=VSS}
T {one trim step} 630 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RSEG14 L=7.69 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l73 lab=T14}
C {lab_pin.sym} 600 430 0 0 {name=l74 lab=T15}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=VSS}
T {one trim step} 630 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 500 0 0 {name=RFOOT1 L=378.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l76 lab=T15}
C {lab_pin.sym} 600 530 0 0 {name=l77 lab=F1}
C {lab_pin.sym} 580 500 0 0 {name=l78 lab=VSS}
T {foot unit, equal drop per unit} 630 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=RFOOT2 L=378.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l79 lab=F1}
C {lab_pin.sym} 600 630 0 0 {name=l80 lab=F2}
C {lab_pin.sym} 580 600 0 0 {name=l81 lab=VSS}
T {foot unit, equal drop per unit} 630 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 700 0 0 {name=RFOOT3 L=378.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l82 lab=F2}
C {lab_pin.sym} 600 730 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l84 lab=VSS}
T {foot unit, equal drop per unit} 630 735 0 0 0.15 0.15 {}
T {COMPENSATION} 1000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CUP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l85 lab=T8}
C {lab_pin.sym} 1000 30 0 0 {name=l86 lab=VLCD}
T {matches the upper string to CDN; bottom plate on VLCD} 1030 35 0 0 0.15 0.15 {}
C {capa.sym} 1000 150 0 0 {name=CBP value=24f}
C {lab_pin.sym} 1000 120 0 0 {name=l87 lab=VLCD}
C {lab_pin.sym} 1000 180 0 0 {name=l88 lab=VSS}
T {estimate, CUP bottom plate} 1030 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CDN W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l89 lab=VFB}
C {lab_pin.sym} 1000 330 0 0 {name=l90 lab=VSS}
T {lower arm, holds VFB against kickback} 1030 335 0 0 0.15 0.15 {}
T {TRIM INVERTERS} 1400 -140 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1450 0 0 0 {name=xinv0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 0 0 0 {name=l91 lab=TRIM0}
C {lab_pin.sym} 1490 0 0 1 {name=l92 lab=NTRIM0}
T {drives two to sixteen small gates} 1480 35 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1450 100 0 0 {name=xinv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 100 0 0 {name=l93 lab=TRIM1}
C {lab_pin.sym} 1490 100 0 1 {name=l94 lab=NTRIM1}
T {drives two to sixteen small gates} 1480 135 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1450 200 0 0 {name=xinv2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 200 0 0 {name=l95 lab=TRIM2}
C {lab_pin.sym} 1490 200 0 1 {name=l96 lab=NTRIM2}
T {drives two to sixteen small gates} 1480 235 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1450 300 0 0 {name=xinv3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 300 0 0 {name=l97 lab=TRIM3}
C {lab_pin.sym} 1490 300 0 1 {name=l98 lab=NTRIM3}
T {drives two to sixteen small gates} 1480 335 0 0 0.15 0.15 {}
T {TAP SELECTOR} 1800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN000 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l99 lab=T0}
C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=NTRIM0}
C {lab_pin.sym} 1820 30 0 1 {name=l101 lab=A0}
C {lab_pin.sym} 1820 0 0 1 {name=l102 lab=VSS}
T {low R into CDN, gate load only} 1830 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MP000 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l103 lab=A0}
C {lab_pin.sym} 1900 0 0 0 {name=l104 lab=TRIM0}
C {lab_pin.sym} 1940 -30 0 1 {name=l105 lab=T0}
C {lab_pin.sym} 1940 0 0 1 {name=l106 lab=VDD}
T {low R into CDN, gate load only} 1950 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=MN001 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 1 {name=l107 lab=T1}
C {lab_pin.sym} 2030 0 0 0 {name=l108 lab=TRIM0}
C {lab_pin.sym} 2070 30 0 1 {name=l109 lab=A0}
C {lab_pin.sym} 2070 0 0 1 {name=l110 lab=VSS}
T {low R into CDN, gate load only} 2080 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 0 0 0 {name=MP001 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 30 0 1 {name=l111 lab=A0}
C {lab_pin.sym} 2150 0 0 0 {name=l112 lab=NTRIM0}
C {lab_pin.sym} 2190 -30 0 1 {name=l113 lab=T1}
C {lab_pin.sym} 2190 0 0 1 {name=l114 lab=VDD}
T {low R into CDN, gate load only} 2200 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN010 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l115 lab=T2}
C {lab_pin.sym} 1780 200 0 0 {name=l116 lab=NTRIM0}
C {lab_pin.sym} 1820 230 0 1 {name=l117 lab=A1}
C {lab_pin.sym} 1820 200 0 1 {name=l118 lab=VSS}
T {low R into CDN, gate load only} 1830 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MP010 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l119 lab=A1}
C {lab_pin.sym} 1900 200 0 0 {name=l120 lab=TRIM0}
C {lab_pin.sym} 1940 170 0 1 {name=l121 lab=T2}
C {lab_pin.sym} 1940 200 0 1 {name=l122 lab=VDD}
T {low R into CDN, gate load only} 1950 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 200 0 0 {name=MN011 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 170 0 1 {name=l123 lab=T3}
C {lab_pin.sym} 2030 200 0 0 {name=l124 lab=TRIM0}
C {lab_pin.sym} 2070 230 0 1 {name=l125 lab=A1}
C {lab_pin.sym} 2070 200 0 1 {name=l126 lab=VSS}
T {low R into CDN, gate load only} 2080 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 200 0 0 {name=MP011 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 230 0 1 {name=l127 lab=A1}
C {lab_pin.sym} 2150 200 0 0 {name=l128 lab=NTRIM0}
C {lab_pin.sym} 2190 170 0 1 {name=l129 lab=T3}
C {lab_pin.sym} 2190 200 0 1 {name=l130 lab=VDD}
T {low R into CDN, gate load only} 2200 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN020 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l131 lab=T4}
C {lab_pin.sym} 1780 400 0 0 {name=l132 lab=NTRIM0}
C {lab_pin.sym} 1820 430 0 1 {name=l133 lab=A2}
C {lab_pin.sym} 1820 400 0 1 {name=l134 lab=VSS}
T {low R into CDN, gate load only} 1830 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MP020 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 430 0 1 {name=l135 lab=A2}
C {lab_pin.sym} 1900 400 0 0 {name=l136 lab=TRIM0}
C {lab_pin.sym} 1940 370 0 1 {name=l137 lab=T4}
C {lab_pin.sym} 1940 400 0 1 {name=l138 lab=VDD}
T {low R into CDN, gate load only} 1950 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 400 0 0 {name=MN021 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 370 0 1 {name=l139 lab=T5}
C {lab_pin.sym} 2030 400 0 0 {name=l140 lab=TRIM0}
C {lab_pin.sym} 2070 430 0 1 {name=l141 lab=A2}
C {lab_pin.sym} 2070 400 0 1 {name=l142 lab=VSS}
T {low R into CDN, gate load only} 2080 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 400 0 0 {name=MP021 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 430 0 1 {name=l143 lab=A2}
C {lab_pin.sym} 2150 400 0 0 {name=l144 lab=NTRIM0}
C {lab_pin.sym} 2190 370 0 1 {name=l145 lab=T5}
C {lab_pin.sym} 2190 400 0 1 {name=l146 lab=VDD}
T {low R into CDN, gate load only} 2200 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN030 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l147 lab=T6}
C {lab_pin.sym} 1780 600 0 0 {name=l148 lab=NTRIM0}
C {lab_pin.sym} 1820 630 0 1 {name=l149 lab=A3}
C {lab_pin.sym} 1820 600 0 1 {name=l150 lab=VSS}
T {low R into CDN, gate load only} 1830 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MP030 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l151 lab=A3}
C {lab_pin.sym} 1900 600 0 0 {name=l152 lab=TRIM0}
C {lab_pin.sym} 1940 570 0 1 {name=l153 lab=T6}
C {lab_pin.sym} 1940 600 0 1 {name=l154 lab=VDD}
T {low R into CDN, gate load only} 1950 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 600 0 0 {name=MN031 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 570 0 1 {name=l155 lab=T7}
C {lab_pin.sym} 2030 600 0 0 {name=l156 lab=TRIM0}
C {lab_pin.sym} 2070 630 0 1 {name=l157 lab=A3}
C {lab_pin.sym} 2070 600 0 1 {name=l158 lab=VSS}
T {low R into CDN, gate load only} 2080 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 600 0 0 {name=MP031 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 630 0 1 {name=l159 lab=A3}
C {lab_pin.sym} 2150 600 0 0 {name=l160 lab=NTRIM0}
C {lab_pin.sym} 2190 570 0 1 {name=l161 lab=T7}
C {lab_pin.sym} 2190 600 0 1 {name=l162 lab=VDD}
T {low R into CDN, gate load only} 2200 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN040 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l163 lab=T8}
C {lab_pin.sym} 1780 800 0 0 {name=l164 lab=NTRIM0}
C {lab_pin.sym} 1820 830 0 1 {name=l165 lab=A4}
C {lab_pin.sym} 1820 800 0 1 {name=l166 lab=VSS}
T {low R into CDN, gate load only} 1830 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 800 0 0 {name=MP040 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 830 0 1 {name=l167 lab=A4}
C {lab_pin.sym} 1900 800 0 0 {name=l168 lab=TRIM0}
C {lab_pin.sym} 1940 770 0 1 {name=l169 lab=T8}
C {lab_pin.sym} 1940 800 0 1 {name=l170 lab=VDD}
T {low R into CDN, gate load only} 1950 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 800 0 0 {name=MN041 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 770 0 1 {name=l171 lab=T9}
C {lab_pin.sym} 2030 800 0 0 {name=l172 lab=TRIM0}
C {lab_pin.sym} 2070 830 0 1 {name=l173 lab=A4}
C {lab_pin.sym} 2070 800 0 1 {name=l174 lab=VSS}
T {low R into CDN, gate load only} 2080 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 800 0 0 {name=MP041 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 830 0 1 {name=l175 lab=A4}
C {lab_pin.sym} 2150 800 0 0 {name=l176 lab=NTRIM0}
C {lab_pin.sym} 2190 770 0 1 {name=l177 lab=T9}
C {lab_pin.sym} 2190 800 0 1 {name=l178 lab=VDD}
T {low R into CDN, gate load only} 2200 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN050 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l179 lab=T10}
C {lab_pin.sym} 1780 1000 0 0 {name=l180 lab=NTRIM0}
C {lab_pin.sym} 1820 1030 0 1 {name=l181 lab=A5}
C {lab_pin.sym} 1820 1000 0 1 {name=l182 lab=VSS}
T {low R into CDN, gate load only} 1830 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1000 0 0 {name=MP050 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1030 0 1 {name=l183 lab=A5}
C {lab_pin.sym} 1900 1000 0 0 {name=l184 lab=TRIM0}
C {lab_pin.sym} 1940 970 0 1 {name=l185 lab=T10}
C {lab_pin.sym} 1940 1000 0 1 {name=l186 lab=VDD}
T {low R into CDN, gate load only} 1950 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1000 0 0 {name=MN051 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 970 0 1 {name=l187 lab=T11}
C {lab_pin.sym} 2030 1000 0 0 {name=l188 lab=TRIM0}
C {lab_pin.sym} 2070 1030 0 1 {name=l189 lab=A5}
C {lab_pin.sym} 2070 1000 0 1 {name=l190 lab=VSS}
T {low R into CDN, gate load only} 2080 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 1000 0 0 {name=MP051 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 1030 0 1 {name=l191 lab=A5}
C {lab_pin.sym} 2150 1000 0 0 {name=l192 lab=NTRIM0}
C {lab_pin.sym} 2190 970 0 1 {name=l193 lab=T11}
C {lab_pin.sym} 2190 1000 0 1 {name=l194 lab=VDD}
T {low R into CDN, gate load only} 2200 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN060 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l195 lab=T12}
C {lab_pin.sym} 1780 1200 0 0 {name=l196 lab=NTRIM0}
C {lab_pin.sym} 1820 1230 0 1 {name=l197 lab=A6}
C {lab_pin.sym} 1820 1200 0 1 {name=l198 lab=VSS}
T {low R into CDN, gate load only} 1830 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MP060 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 1 {name=l199 lab=A6}
C {lab_pin.sym} 1900 1200 0 0 {name=l200 lab=TRIM0}
C {lab_pin.sym} 1940 1170 0 1 {name=l201 lab=T12}
C {lab_pin.sym} 1940 1200 0 1 {name=l202 lab=VDD}
T {low R into CDN, gate load only} 1950 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1200 0 0 {name=MN061 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1170 0 1 {name=l203 lab=T13}
C {lab_pin.sym} 2030 1200 0 0 {name=l204 lab=TRIM0}
C {lab_pin.sym} 2070 1230 0 1 {name=l205 lab=A6}
C {lab_pin.sym} 2070 1200 0 1 {name=l206 lab=VSS}
T {low R into CDN, gate load only} 2080 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 1200 0 0 {name=MP061 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 1230 0 1 {name=l207 lab=A6}
C {lab_pin.sym} 2150 1200 0 0 {name=l208 lab=NTRIM0}
C {lab_pin.sym} 2190 1170 0 1 {name=l209 lab=T13}
C {lab_pin.sym} 2190 1200 0 1 {name=l210 lab=VDD}
T {low R into CDN, gate load only} 2200 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MN070 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l211 lab=T14}
C {lab_pin.sym} 1780 1400 0 0 {name=l212 lab=NTRIM0}
C {lab_pin.sym} 1820 1430 0 1 {name=l213 lab=A7}
C {lab_pin.sym} 1820 1400 0 1 {name=l214 lab=VSS}
T {low R into CDN, gate load only} 1830 1435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1400 0 0 {name=MP070 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1430 0 1 {name=l215 lab=A7}
C {lab_pin.sym} 1900 1400 0 0 {name=l216 lab=TRIM0}
C {lab_pin.sym} 1940 1370 0 1 {name=l217 lab=T14}
C {lab_pin.sym} 1940 1400 0 1 {name=l218 lab=VDD}
T {low R into CDN, gate load only} 1950 1435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1400 0 0 {name=MN071 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1370 0 1 {name=l219 lab=T15}
C {lab_pin.sym} 2030 1400 0 0 {name=l220 lab=TRIM0}
C {lab_pin.sym} 2070 1430 0 1 {name=l221 lab=A7}
C {lab_pin.sym} 2070 1400 0 1 {name=l222 lab=VSS}
T {low R into CDN, gate load only} 2080 1435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2170 1400 0 0 {name=MP071 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2190 1430 0 1 {name=l223 lab=A7}
C {lab_pin.sym} 2150 1400 0 0 {name=l224 lab=NTRIM0}
C {lab_pin.sym} 2190 1370 0 1 {name=l225 lab=T15}
C {lab_pin.sym} 2190 1400 0 1 {name=l226 lab=VDD}
T {low R into CDN, gate load only} 2200 1435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN100 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l227 lab=A0}
C {lab_pin.sym} 2380 0 0 0 {name=l228 lab=NTRIM1}
C {lab_pin.sym} 2420 30 0 1 {name=l229 lab=B0}
C {lab_pin.sym} 2420 0 0 1 {name=l230 lab=VSS}
T {low R into CDN, gate load only} 2430 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MP100 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l231 lab=B0}
C {lab_pin.sym} 2500 0 0 0 {name=l232 lab=TRIM1}
C {lab_pin.sym} 2540 -30 0 1 {name=l233 lab=A0}
C {lab_pin.sym} 2540 0 0 1 {name=l234 lab=VDD}
T {low R into CDN, gate load only} 2550 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 0 0 0 {name=MN101 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 -30 0 1 {name=l235 lab=A1}
C {lab_pin.sym} 2630 0 0 0 {name=l236 lab=TRIM1}
C {lab_pin.sym} 2670 30 0 1 {name=l237 lab=B0}
C {lab_pin.sym} 2670 0 0 1 {name=l238 lab=VSS}
T {low R into CDN, gate load only} 2680 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2770 0 0 0 {name=MP101 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 30 0 1 {name=l239 lab=B0}
C {lab_pin.sym} 2750 0 0 0 {name=l240 lab=NTRIM1}
C {lab_pin.sym} 2790 -30 0 1 {name=l241 lab=A1}
C {lab_pin.sym} 2790 0 0 1 {name=l242 lab=VDD}
T {low R into CDN, gate load only} 2800 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MN110 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l243 lab=A2}
C {lab_pin.sym} 2380 400 0 0 {name=l244 lab=NTRIM1}
C {lab_pin.sym} 2420 430 0 1 {name=l245 lab=B1}
C {lab_pin.sym} 2420 400 0 1 {name=l246 lab=VSS}
T {low R into CDN, gate load only} 2430 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=MP110 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l247 lab=B1}
C {lab_pin.sym} 2500 400 0 0 {name=l248 lab=TRIM1}
C {lab_pin.sym} 2540 370 0 1 {name=l249 lab=A2}
C {lab_pin.sym} 2540 400 0 1 {name=l250 lab=VDD}
T {low R into CDN, gate load only} 2550 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 400 0 0 {name=MN111 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 370 0 1 {name=l251 lab=A3}
C {lab_pin.sym} 2630 400 0 0 {name=l252 lab=TRIM1}
C {lab_pin.sym} 2670 430 0 1 {name=l253 lab=B1}
C {lab_pin.sym} 2670 400 0 1 {name=l254 lab=VSS}
T {low R into CDN, gate load only} 2680 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2770 400 0 0 {name=MP111 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 430 0 1 {name=l255 lab=B1}
C {lab_pin.sym} 2750 400 0 0 {name=l256 lab=NTRIM1}
C {lab_pin.sym} 2790 370 0 1 {name=l257 lab=A3}
C {lab_pin.sym} 2790 400 0 1 {name=l258 lab=VDD}
T {low R into CDN, gate load only} 2800 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MN120 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l259 lab=A4}
C {lab_pin.sym} 2380 800 0 0 {name=l260 lab=NTRIM1}
C {lab_pin.sym} 2420 830 0 1 {name=l261 lab=B2}
C {lab_pin.sym} 2420 800 0 1 {name=l262 lab=VSS}
T {low R into CDN, gate load only} 2430 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 800 0 0 {name=MP120 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l263 lab=B2}
C {lab_pin.sym} 2500 800 0 0 {name=l264 lab=TRIM1}
C {lab_pin.sym} 2540 770 0 1 {name=l265 lab=A4}
C {lab_pin.sym} 2540 800 0 1 {name=l266 lab=VDD}
T {low R into CDN, gate load only} 2550 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 800 0 0 {name=MN121 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 770 0 1 {name=l267 lab=A5}
C {lab_pin.sym} 2630 800 0 0 {name=l268 lab=TRIM1}
C {lab_pin.sym} 2670 830 0 1 {name=l269 lab=B2}
C {lab_pin.sym} 2670 800 0 1 {name=l270 lab=VSS}
T {low R into CDN, gate load only} 2680 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2770 800 0 0 {name=MP121 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 830 0 1 {name=l271 lab=B2}
C {lab_pin.sym} 2750 800 0 0 {name=l272 lab=NTRIM1}
C {lab_pin.sym} 2790 770 0 1 {name=l273 lab=A5}
C {lab_pin.sym} 2790 800 0 1 {name=l274 lab=VDD}
T {low R into CDN, gate load only} 2800 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MN130 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l275 lab=A6}
C {lab_pin.sym} 2380 1200 0 0 {name=l276 lab=NTRIM1}
C {lab_pin.sym} 2420 1230 0 1 {name=l277 lab=B3}
C {lab_pin.sym} 2420 1200 0 1 {name=l278 lab=VSS}
T {low R into CDN, gate load only} 2430 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1200 0 0 {name=MP130 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l279 lab=B3}
C {lab_pin.sym} 2500 1200 0 0 {name=l280 lab=TRIM1}
C {lab_pin.sym} 2540 1170 0 1 {name=l281 lab=A6}
C {lab_pin.sym} 2540 1200 0 1 {name=l282 lab=VDD}
T {low R into CDN, gate load only} 2550 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 1200 0 0 {name=MN131 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 1170 0 1 {name=l283 lab=A7}
C {lab_pin.sym} 2630 1200 0 0 {name=l284 lab=TRIM1}
C {lab_pin.sym} 2670 1230 0 1 {name=l285 lab=B3}
C {lab_pin.sym} 2670 1200 0 1 {name=l286 lab=VSS}
T {low R into CDN, gate load only} 2680 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2770 1200 0 0 {name=MP131 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 1230 0 1 {name=l287 lab=B3}
C {lab_pin.sym} 2750 1200 0 0 {name=l288 lab=NTRIM1}
C {lab_pin.sym} 2790 1170 0 1 {name=l289 lab=A7}
C {lab_pin.sym} 2790 1200 0 1 {name=l290 lab=VDD}
T {low R into CDN, gate load only} 2800 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN200 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l291 lab=B0}
C {lab_pin.sym} 2980 0 0 0 {name=l292 lab=NTRIM2}
C {lab_pin.sym} 3020 30 0 1 {name=l293 lab=C0}
C {lab_pin.sym} 3020 0 0 1 {name=l294 lab=VSS}
T {low R into CDN, gate load only} 3030 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 0 0 0 {name=MP200 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=l295 lab=C0}
C {lab_pin.sym} 3100 0 0 0 {name=l296 lab=TRIM2}
C {lab_pin.sym} 3140 -30 0 1 {name=l297 lab=B0}
C {lab_pin.sym} 3140 0 0 1 {name=l298 lab=VDD}
T {low R into CDN, gate load only} 3150 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 0 0 0 {name=MN201 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 1 {name=l299 lab=B1}
C {lab_pin.sym} 3230 0 0 0 {name=l300 lab=TRIM2}
C {lab_pin.sym} 3270 30 0 1 {name=l301 lab=C0}
C {lab_pin.sym} 3270 0 0 1 {name=l302 lab=VSS}
T {low R into CDN, gate load only} 3280 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3370 0 0 0 {name=MP201 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3390 30 0 1 {name=l303 lab=C0}
C {lab_pin.sym} 3350 0 0 0 {name=l304 lab=NTRIM2}
C {lab_pin.sym} 3390 -30 0 1 {name=l305 lab=B1}
C {lab_pin.sym} 3390 0 0 1 {name=l306 lab=VDD}
T {low R into CDN, gate load only} 3400 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MN210 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l307 lab=B2}
C {lab_pin.sym} 2980 800 0 0 {name=l308 lab=NTRIM2}
C {lab_pin.sym} 3020 830 0 1 {name=l309 lab=C1}
C {lab_pin.sym} 3020 800 0 1 {name=l310 lab=VSS}
T {low R into CDN, gate load only} 3030 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 800 0 0 {name=MP210 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 830 0 1 {name=l311 lab=C1}
C {lab_pin.sym} 3100 800 0 0 {name=l312 lab=TRIM2}
C {lab_pin.sym} 3140 770 0 1 {name=l313 lab=B2}
C {lab_pin.sym} 3140 800 0 1 {name=l314 lab=VDD}
T {low R into CDN, gate load only} 3150 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 800 0 0 {name=MN211 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 770 0 1 {name=l315 lab=B3}
C {lab_pin.sym} 3230 800 0 0 {name=l316 lab=TRIM2}
C {lab_pin.sym} 3270 830 0 1 {name=l317 lab=C1}
C {lab_pin.sym} 3270 800 0 1 {name=l318 lab=VSS}
T {low R into CDN, gate load only} 3280 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3370 800 0 0 {name=MP211 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3390 830 0 1 {name=l319 lab=C1}
C {lab_pin.sym} 3350 800 0 0 {name=l320 lab=NTRIM2}
C {lab_pin.sym} 3390 770 0 1 {name=l321 lab=B3}
C {lab_pin.sym} 3390 800 0 1 {name=l322 lab=VDD}
T {low R into CDN, gate load only} 3400 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN300 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l323 lab=C0}
C {lab_pin.sym} 3580 0 0 0 {name=l324 lab=NTRIM3}
C {lab_pin.sym} 3620 30 0 1 {name=l325 lab=VFB}
C {lab_pin.sym} 3620 0 0 1 {name=l326 lab=VSS}
T {low R into CDN, gate load only} 3630 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 0 0 0 {name=MP300 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 30 0 1 {name=l327 lab=VFB}
C {lab_pin.sym} 3700 0 0 0 {name=l328 lab=TRIM3}
C {lab_pin.sym} 3740 -30 0 1 {name=l329 lab=C0}
C {lab_pin.sym} 3740 0 0 1 {name=l330 lab=VDD}
T {low R into CDN, gate load only} 3750 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 0 0 0 {name=MN301 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -30 0 1 {name=l331 lab=C1}
C {lab_pin.sym} 3830 0 0 0 {name=l332 lab=TRIM3}
C {lab_pin.sym} 3870 30 0 1 {name=l333 lab=VFB}
C {lab_pin.sym} 3870 0 0 1 {name=l334 lab=VSS}
T {low R into CDN, gate load only} 3880 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3970 0 0 0 {name=MP301 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3990 30 0 1 {name=l335 lab=VFB}
C {lab_pin.sym} 3950 0 0 0 {name=l336 lab=NTRIM3}
C {lab_pin.sym} 3990 -30 0 1 {name=l337 lab=C1}
C {lab_pin.sym} 3990 0 0 1 {name=l338 lab=VDD}
T {low R into CDN, gate load only} 4000 35 0 0 0.15 0.15 {}
