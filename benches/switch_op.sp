* switch_op : ec_preamp auto-zero switches, on and off
* ------------------------------------------------------------------
* Three copies of the stage at DC. xon is in auto-zero with 10 nA fed
* into each gate, which returns through the switch. xhold and xover
* are released with their gates forced, at the node level and at the
* -0.16 V of a rail-to-rail overload, and the forcing source reads the
* off-current of the switch.

.param itest=10n vhold=0.38 vover=-0.16

* ==================================================================
* Supplies and replica stand-in
* ==================================================================
vsup  vdd   0 {vdd}
xrep  rep   vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4
xrr1  rep   0    0   sky130_fd_pr__res_xhigh_po_0p35 l=27.15
xrr2  rep   0    0   sky130_fd_pr__res_xhigh_po_0p35 l=27.15
bamp  vbpx  0    v=0.6+0.6*tanh(200*(v(rep)-v(vdd)/3))
rbp   vbpx  vbp  1meg
cbp   vbp   0    10p
vcm   cm    0    0.6

* ==================================================================
* On, hold and overload
* ==================================================================
xon   vdd 0 cm cm vdd vbp gpa gna outpa outna ec_preamp
ion1  0 gpa {itest}
ion2  0 gna {itest}

xhold vdd 0 cm cm 0 vbp gpb gnb outpb outnb ec_preamp
vgpb  gpb 0 {vhold}
vgnb  gnb 0 {vhold}

xover vdd 0 cm cm 0 vbp gpc gnc outpc outnc ec_preamp
vgpc  gpc 0 {vover}
vgnc  gnc 0 {vhold}

.control
op
let ron_kohm    = (v(gpa)-v(outna))/10n/1e3
let hold_pa     = abs(i(vgpb))*1e12
let overload_na = abs(i(vgpc))*1e9
let node_v      = v(outna)
print ron_kohm
print hold_pa
print overload_na
print node_v
.endc
.end
