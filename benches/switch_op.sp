* switch_op : ec_preamp auto-zero switches, on and off
* ------------------------------------------------------------------
* Three copies of the stage at DC. xon is in auto-zero with 10 nA fed
* into each gate, which returns through the switch. xhold and xover
* are released with their gates forced, at the node level and at the
* -0.16 V of a rail-to-rail overload, and the forcing source reads the
* off-current of the switch.

.param itest=10n vhold=0.38 vover=-0.16

* ==================================================================
* Supplies and bias stand-in
* ==================================================================
vsup  vdd   0 {vdd}
xbias vdd   vbp  bias_standin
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
