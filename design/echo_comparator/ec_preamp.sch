v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ec_preamp : stage 1 preamp with auto-zero storage} -760 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MT
W=4
L=2
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=src}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -120 0 0 {name=M1
W=5
L=0.5
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 -90 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -120 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 -150 0 1 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} -180 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=M2
W=5
L=0.5
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -120 0 0 {name=l10 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 -150 0 1 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 220 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 80 0 0 {name=R1
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -240 50 0 1 {name=l100 sig_type=std_logic lab=outn}
C {lab_pin.sym} -240 110 0 1 {name=l101 sig_type=std_logic lab=rn1}
C {lab_pin.sym} -260 80 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -180 80 0 0 {name=R3
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -180 50 0 1 {name=l103 sig_type=std_logic lab=rn1}
C {lab_pin.sym} -180 110 0 1 {name=l104 sig_type=std_logic lab=rn2}
C {lab_pin.sym} -200 80 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -120 80 0 0 {name=R5
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -120 50 0 1 {name=l106 sig_type=std_logic lab=rn2}
C {lab_pin.sym} -120 110 0 1 {name=l107 sig_type=std_logic lab=rn3}
C {lab_pin.sym} -140 80 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 80 0 0 {name=R7
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -60 50 0 1 {name=l109 sig_type=std_logic lab=rn3}
C {lab_pin.sym} -60 110 0 1 {name=l110 sig_type=std_logic lab=rn4}
C {lab_pin.sym} -80 80 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=R9
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 50 0 1 {name=l112 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 0 110 0 1 {name=l113 sig_type=std_logic lab=rn5}
C {lab_pin.sym} -20 80 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 80 0 0 {name=R11
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 60 50 0 1 {name=l115 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 60 110 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 80 0 0 {name=R2
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 160 50 0 1 {name=l118 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 110 0 1 {name=l119 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 140 80 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 80 0 0 {name=R4
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 50 0 1 {name=l121 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 220 110 0 1 {name=l122 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 200 80 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 80 0 0 {name=R6
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 280 50 0 1 {name=l124 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 280 110 0 1 {name=l125 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 260 80 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 80 0 0 {name=R8
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 340 50 0 1 {name=l127 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 340 110 0 1 {name=l128 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 320 80 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 80 0 0 {name=R10
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 50 0 1 {name=l130 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 400 110 0 1 {name=l131 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 380 80 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 80 0 0 {name=R12
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 460 50 0 1 {name=l133 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 460 110 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 80 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -440 -120 0 0 {name=S1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -420 -150 0 1 {name=l19 sig_type=std_logic lab=gp}
C {lab_pin.sym} -460 -120 0 0 {name=l20 sig_type=std_logic lab=az}
C {lab_pin.sym} -420 -90 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 -120 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -120 0 0 {name=S2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -150 0 1 {name=l23 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 -120 0 0 {name=l24 sig_type=std_logic lab=az}
C {lab_pin.sym} 460 -90 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 -120 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -120 0 0 {name=C1
model=cap_mim_m3_1 W=18.45 L=18.45 MF=4 spiceprefix=X
}
C {lab_pin.sym} -640 -150 0 1 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} -640 -90 0 1 {name=l28 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -120 0 0 {name=C2
model=cap_mim_m3_1 W=18.45 L=18.45 MF=4 spiceprefix=X
}
C {lab_pin.sym} 640 -150 0 1 {name=l29 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 -90 0 1 {name=l30 sig_type=std_logic lab=inn}
C {iopin.sym} -740 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -740 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} -740 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -740 -390 0 0 {name=p4 lab=inn}
C {ipin.sym} -740 -360 0 0 {name=p5 lab=az}
C {ipin.sym} -740 -330 0 0 {name=p6 lab=vbp}
C {iopin.sym} -740 -300 0 1 {name=p7 lab=gp}
C {iopin.sym} -740 -270 0 1 {name=p8 lab=gn}
C {opin.sym} -740 -240 0 1 {name=p9 lab=outp}
C {opin.sym} -740 -210 0 1 {name=p10 lab=outn}
