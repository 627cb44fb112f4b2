v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 30 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -600 60 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -600 90 0 0 {name=p3 lab=STRB sim_pinnumber=3}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {ipin.sym} -600 150 0 0 {name=p5 lab=VFB sim_pinnumber=5}
C {opin.sym} -600 180 0 0 {name=p6 lab=LOW sim_pinnumber=6}
T {STRONGARM STAGE} -150 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 280 700 0 0 {name=l2 lab=STRB}
C {lab_pin.sym} 320 730 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l4 lab=VSS}
T {fast evaluation at ss_cold} 330 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MFB W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l5 lab=DFB}
C {lab_pin.sym} 80 500 0 0 {name=l6 lab=VFB}
C {lab_pin.sym} 120 530 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 500 0 1 {name=l8 lab=VSS}
T {sigma offset under 5 mV} 130 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MREF W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l9 lab=DREF}
C {lab_pin.sym} 480 500 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 520 530 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 520 500 0 1 {name=l12 lab=VSS}
T {sigma offset under 5 mV} 530 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNFB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l13 lab=OFB}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=OREF}
C {lab_pin.sym} 120 330 0 1 {name=l15 lab=DFB}
C {lab_pin.sym} 120 300 0 1 {name=l16 lab=VSS}
T {latch, long L for matching} 130 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNREF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l17 lab=OREF}
C {lab_pin.sym} 480 300 0 0 {name=l18 lab=OFB}
C {lab_pin.sym} 520 330 0 1 {name=l19 lab=DREF}
C {lab_pin.sym} 520 300 0 1 {name=l20 lab=VSS}
T {latch, long L for matching} 530 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPFB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l21 lab=OFB}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=OREF}
C {lab_pin.sym} 120 70 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VDD}
T {latch, long L for matching} 130 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPREF W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l25 lab=OREF}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=OFB}
C {lab_pin.sym} 520 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=VDD}
T {latch, long L for matching} 530 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 100 0 0 {name=MRFB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 130 0 1 {name=l29 lab=OFB}
C {lab_pin.sym} -170 100 0 0 {name=l30 lab=STRB}
C {lab_pin.sym} -130 70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -130 100 0 1 {name=l32 lab=VDD}
T {reset within the low half period} -120 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MRREF W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 130 0 1 {name=l33 lab=OREF}
C {lab_pin.sym} 730 100 0 0 {name=l34 lab=STRB}
C {lab_pin.sym} 770 70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 770 100 0 1 {name=l36 lab=VDD}
T {reset within the low half period} 780 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 300 0 0 {name=MDFB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 330 0 1 {name=l37 lab=DFB}
C {lab_pin.sym} -170 300 0 0 {name=l38 lab=STRB}
C {lab_pin.sym} -130 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -130 300 0 1 {name=l40 lab=VDD}
T {reset within the low half period} -120 335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MDREF W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 330 0 1 {name=l41 lab=DREF}
C {lab_pin.sym} 730 300 0 0 {name=l42 lab=STRB}
C {lab_pin.sym} 770 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 770 300 0 1 {name=l44 lab=VDD}
T {reset within the low half period} 780 335 0 0 0.15 0.15 {}
T {OUTPUT LATCH} 1000 -350 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 950 -300 0 0 {name=xbuffb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -300 0 0 {name=l45 lab=OFB}
C {lab_pin.sym} 990 -300 0 1 {name=l46 lab=NFB}
T {equal load on both outputs} 980 -265 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1150 -300 0 0 {name=xbuffb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 -300 0 0 {name=l47 lab=NFB}
C {lab_pin.sym} 1190 -300 0 1 {name=l48 lab=SFB}
T {active-low set for the latch} 1180 -265 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 950 -150 0 0 {name=xbufref1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -150 0 0 {name=l49 lab=OREF}
C {lab_pin.sym} 990 -150 0 1 {name=l50 lab=NREF}
T {equal load on both outputs} 980 -115 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1150 -150 0 0 {name=xbufref2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 -150 0 0 {name=l51 lab=NREF}
C {lab_pin.sym} 1190 -150 0 1 {name=l52 lab=SREF}
T {active-low set for the latch} 1180 -115 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1100 100 0 0 {name=xlow VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 80 0 0 {name=l53 lab=SREF}
C {lab_pin.sym} 1040 120 0 0 {name=l54 lab=LOWB}
C {lab_pin.sym} 1160 100 0 1 {name=l55 lab=LOW}
T {set when VREF wins} 1130 135 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1100 300 0 0 {name=xlowb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 280 0 0 {name=l56 lab=SFB}
C {lab_pin.sym} 1040 320 0 0 {name=l57 lab=LOW}
C {lab_pin.sym} 1160 300 0 1 {name=l58 lab=LOWB}
T {set when VFB wins} 1130 335 0 0 0.15 0.15 {}
C {code_shown.sym} 1350 100 0 0 {name=START only_toplevel=false value=".nodeset v(LOW)=0 v(LOWB)=1.8"}
T {REFERENCE FILTER} 1000 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 650 0 0 {name=CREF W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 620 0 0 {name=l59 lab=VREF}
C {lab_pin.sym} 1100 680 0 0 {name=l60 lab=VSS}
T {absorbs kickback behind the 10 kOhm source} 1130 685 0 0 0.15 0.15 {}
