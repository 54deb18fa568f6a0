* bias_standin : ideal stand-in for the replica-loop bias
* ------------------------------------------------------------------
* A copy of the preamp tail feeds two parallel loads, and an ideal
* amplifier moves vbp until they sit at vdd / 3. The 1 Mohm and 10 pF
* give the loop one dominant pole, so the transient start is clean.

.subckt bias_standin vdd vbp
xrep  rep   vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4
xrr1  rep   0    0   sky130_fd_pr__res_xhigh_po_0p35 l=27.15
xrr2  rep   0    0   sky130_fd_pr__res_xhigh_po_0p35 l=27.15
bamp  vbpx  0    v=0.6+0.6*tanh(200*(v(rep)-v(vdd)/3))
rbp   vbpx  vbp  1meg
cbp   vbp   0    10p
.ends bias_standin
