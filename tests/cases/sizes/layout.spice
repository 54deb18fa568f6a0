* layout.spice : Magic-style flat extraction for the size-check tests
.option scale=1e-6
X0 outn gp src vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 src gn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 outp gn src vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 src gp outn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X5 outn vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27.15
X6 vss outp vss sky130_fd_pr__res_xhigh_po_0p35 l=27.15
X7 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27.15
X8 gp gn sky130_fd_pr__cap_mim_m3_1 l=18.45 w=18.45
X9 gp gn sky130_fd_pr__cap_mim_m3_1 l=18.45 w=18.45
