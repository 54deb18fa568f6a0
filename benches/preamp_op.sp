* preamp_op : ec_preamp operating point and gain after auto-zero
* ------------------------------------------------------------------
* The tail bias is set by an ideal stand-in for the replica loop: a
* copy of the tail into two parallel loads, servoed to vdd / 3.

.param vcm=0.6

* ==================================================================
* Supplies and bias stand-in
* ==================================================================
vsup  vdd   0 {vdd}
vpre  vddq  vdd 0
xbias vdd   vbp  bias_standin

* ==================================================================
* Stimulus
* ==================================================================
vaz   az    0    pwl(0 {vdd} 2u {vdd} 2.01u 0)
vcm   cm    0    {vcm}
vinp  inp   cm   pwl(0 0 2.5u 0 2.501u 0.5m)
vinn  inn   cm   pwl(0 0 2.5u 0 2.501u -0.5m)
bkt   hr    0    v=4*1.380649e-23*(temper+273.15)/1.602176634e-19+0.05

xdut  vddq 0 inp inn az vbp gp gn outp outn ec_preamp

.control
tran 2n 3.5u
let vdiff = v(outp)-v(outn)
meas tran node_v     find v(outp)          at=1.95u
meas tran node_n_v   find v(outn)          at=1.95u
meas tran src_v      find v(xdut.src)      at=1.95u
meas tran gate_v     find v(gp)            at=1.95u
meas tran hr_v       find v(hr)            at=1.95u
meas tran idd_a      find i(vpre)          at=1.95u
meas tran diff0      find vdiff            at=2.45u
meas tran diff1      find vdiff            at=3.45u
let tail_vsd_v   = v(vdd)[0]-src_v
let pair_vsd_v   = src_v-node_v
let tail_margin_v = tail_vsd_v-hr_v
let gain         = (diff1-diff0)/1m
let tail_ua      = -idd_a*1e6
print node_v node_n_v gate_v tail_vsd_v pair_vsd_v tail_margin_v tail_ua gain
.endc
.end
