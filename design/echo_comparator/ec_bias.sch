v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ec_bias : replica-loop bias of the tail gate line} -760 -560 0 0 0.4 0.4 {}
C {iopin.sym} -740 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -740 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} -740 -420 0 0 {name=p3 lab=ibias}
C {opin.sym} -740 -390 0 1 {name=p4 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -300 0 0 {name=MRT
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -580 -270 0 1 {name=l1 sig_type=std_logic lab=repsrc}
C {lab_pin.sym} -620 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -160 0 0 {name=MRP
W=5
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -580 -130 0 1 {name=l5 sig_type=std_logic lab=rep}
C {lab_pin.sym} -620 -160 0 0 {name=l6 sig_type=std_logic lab=rep}
C {lab_pin.sym} -580 -190 0 1 {name=l7 sig_type=std_logic lab=repsrc}
C {lab_pin.sym} -580 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} -580 0 0 0 {name=RR[11:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -580 -30 0 1 {name=l9 sig_type=std_logic lab=rep,rr[10:0]}
C {lab_pin.sym} -580 30 0 1 {name=l10 sig_type=std_logic lab=rr[10:0],vss}
C {lab_pin.sym} -600 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -200 0 0 {name=RDT[33:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -400 -230 0 1 {name=l12 sig_type=std_logic lab=vdd,dt[32:0]}
C {lab_pin.sym} -400 -170 0 1 {name=l13 sig_type=std_logic lab=dt[32:0],vref}
C {lab_pin.sym} -420 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=RDB[13:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -400 -30 0 1 {name=l15 sig_type=std_logic lab=vref,db[12:0]}
C {lab_pin.sym} -400 30 0 1 {name=l16 sig_type=std_logic lab=db[12:0],vss}
C {lab_pin.sym} -420 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MIF
W=4
L=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 -270 0 1 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} -220 -300 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} -180 -330 0 1 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MIR
W=4
L=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l22 sig_type=std_logic lab=down}
C {lab_pin.sym} -20 -300 0 0 {name=l23 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 -330 0 1 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=MLC
W=1
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 70 0 1 {name=l26 sig_type=std_logic lab=common}
C {lab_pin.sym} -120 100 0 0 {name=l27 sig_type=std_logic lab=common}
C {lab_pin.sym} -80 130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MLU
W=1
L=1
nf=1
mult=14
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 70 0 1 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} -220 100 0 0 {name=l31 sig_type=std_logic lab=common}
C {lab_pin.sym} -180 130 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MLD
W=1
L=1
nf=1
mult=14
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l34 sig_type=std_logic lab=down}
C {lab_pin.sym} -20 100 0 0 {name=l35 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -100 0 0 {name=RAU[15:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} -200 -130 0 1 {name=l38 sig_type=std_logic lab=up,au[14:0]}
C {lab_pin.sym} -200 -70 0 1 {name=l39 sig_type=std_logic lab=au[14:0],common}
C {lab_pin.sym} -220 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=RAD[15:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -130 0 1 {name=l41 sig_type=std_logic lab=down,ad[14:0]}
C {lab_pin.sym} 0 -70 0 1 {name=l42 sig_type=std_logic lab=ad[14:0],common}
C {lab_pin.sym} -20 -100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MSK
W=1
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 100 0 0 {name=l45 sig_type=std_logic lab=down}
C {lab_pin.sym} 320 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MSR
W=1
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l48 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 180 100 0 0 {name=l49 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 130 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPR
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l52 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 180 -300 0 0 {name=l53 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 220 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPU
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -300 0 0 {name=l57 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 320 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -320 0 0 {name=RZ[1:0]
L=25.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 450 -350 0 1 {name=l60 sig_type=std_logic lab=vbp,zero[0]}
C {lab_pin.sym} 450 -290 0 1 {name=l61 sig_type=std_logic lab=zero[0],vz}
C {lab_pin.sym} 430 -320 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -200 0 0 {name=CD
model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X
}
C {lab_pin.sym} 450 -230 0 1 {name=l63 sig_type=std_logic lab=vz}
C {lab_pin.sym} 450 -170 0 1 {name=l64 sig_type=std_logic lab=vdd}
