** schematic.spice : xschem-style netlist for the size-check tests
.subckt pair_cell vdd vss gp gn outp outn src
XM1 outn gp src vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=2 m=2
XM2 outp gn src vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 mult=2 m=2
XR1 vss outn vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1 m=1
XR2 vss outp vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1 m=1
XC1 gp gn sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=2 m=2
.ends
