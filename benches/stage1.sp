* stage1 : ec_bias driving ec_preamp from power-up through receive
* ------------------------------------------------------------------

.param vcm=0.6 vhold={7/24*vdd} vover=-0.21 itest=10n

* ==================================================================
* Supplies and bias
* ==================================================================
* The supply and the bias current ramp up together in 1 us. The tail
* load on vbp is that of both paths: 16 units in the four copies of the
* stage below and 8 more here, whose current, at a fixed drain, times
* the start-up of the bias.
vsup  vdd   0    pwl(0 0 1u {vdd})
vpre  vddq  vdd  0
vbsup vddb  vdd  0
iref  vdd   ibias pwl(0 0 1u 1u)
xbias vddb  0    ibias vbp ec_bias
xtail tail  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8
vtail tail  0    0.95
bkt   hr    0    v=4*1.380649e-23*(temper+273.15)/1.602176634e-19+0.05

* ==================================================================
* Stimulus
* ==================================================================
* az covers power-up and ends at 3.5 us. A 10 mV differential step at
* 2.5 us, inside az, times the auto-zero loop. After release the common
* mode rises 50 mV, then 30 mV more, and returns, and a 1 mV step at
* 5.1 us gives the gain and bandwidth.
vaz   az    0    pwl(0 0 1u {vdd} 3.5u {vdd} 3.501u 0)
vaz2  az2   0    pwl(0 0 1u {vdd} 3.55u {vdd} 3.551u 0)
vcm   cm    0    pwl(0 0 1u {vcm} 4u {vcm} 4.001u {vcm+0.05} 4.5u {vcm+0.05} 4.501u {vcm+0.08}
+                    5u {vcm+0.08} 5.001u {vcm})
vdif  dif   0    pwl(0 0 2.5u 0 2.501u 10m 5.1u 10m 5.101u 11m)
binp  inp   0    v=v(cm)+0.5*v(dif)
binn  inn   0    v=v(cm)-0.5*v(dif)

xdut  vddq 0 inp inn az vbp gp gn outp outn ec_preamp

* ==================================================================
* Load: Cc and a stage 2 pair gate on each output
* ==================================================================
xccp  g2p  outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xccn  g2n  outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xg2p  n2   g2p  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 m=2
xg2n  n2   g2n  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 m=2
xs2p  g2p  az2  n2   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xs2n  g2n  az2  n2   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
vn2   n2    0    {vhold}
vs2   s2    0    0.9

* ==================================================================
* Switch copies: on, hold and overload
* ==================================================================
vcq   cq    0    pwl(0 0 1u {vcm})
xon   vdd 0 cq cq vdd vbp gpa gna outpa outna ec_preamp
ion1  0 gpi pwl(0 0 1u 0 1.1u {itest})
vion1 gpi gpa 0
ion2  0 gna pwl(0 0 1u 0 1.1u {itest})

xhold vdd 0 cq cq 0 vbp gpb gnb outpb outnb ec_preamp
vgpb  gpb 0  pwl(0 0 1u {vhold})
vgnb  gnb 0  pwl(0 0 1u {vhold})

xover vdd 0 cq cq 0 vbp gpc gnc outpc outnc ec_preamp
vgpc  gpc 0  pwl(0 0 1u {vover})
vgnc  gnc 0  pwl(0 0 1u {vhold})

.control
tran 2n 6.2u

* start-up: a tail unit current of the bias, then the stage 1 outputs'
* common mode, which settles with Cin (Ron + R) and is taken against its
* level at the end of az
meas tran unit_final find i(vtail) at=2.5u
let cm_out  = (v(outp)+v(outn))/2
meas tran cm_final find cm_out at=3.45u
let window  = (time ge 1u) * (time le 2.5u)
let away_t  = window * (abs(i(vtail)-unit_final) gt abs(0.01*unit_final))
let window_cm = (time ge 1u) * (time le 3.45u)
let away_cm = window_cm * (abs(cm_out-cm_final) gt 0.01*cm_final)
let latest  = vector(2)
let latest[0] = vecmax(away_t*time)
let latest[1] = 1u
let settle_us = (vecmax(latest) - 1u)*1e6
let latest[0] = vecmax(away_cm*time)
let node_settle_us = (vecmax(latest) - 1u)*1e6
meas tran cm_error find cm_out at=2u
let cm_error_mv = (cm_error - cm_final)*1e3

* auto-zero loop
let held    = v(gp)-v(gn)
meas tran held_base find held at=2.499u
meas tran held_peak max held from=2.5u to=2.6u
let held_level = held_base + 0.36788*(held_peak - held_base)
meas tran t_decay when held=$&held_level fall=1 from=2.501u
let az_tau_ns = (t_decay - 2.501u)*1e9

* operating point after release
meas tran node_v   find v(outp)     at=3.45u
meas tran node_n_v find v(outn)     at=3.45u
meas tran src_v    find v(xdut.src) at=3.8u
meas tran out_v    find v(outp)     at=3.8u
meas tran gate_v   find v(gp)       at=3.8u
meas tran hr_v     find v(hr)       at=3.8u
meas tran vdd_v    find v(vdd)      at=3.8u
meas tran idd_a    find i(vpre)     at=3.8u
meas tran ibias_a  find i(vbsup)    at=3.8u
meas tran vbp_v    find v(vbp)      at=3.8u
meas tran ibias_v  find v(ibias)    at=3.8u
meas tran src_cm_v find v(xdut.src) at=4.45u
meas tran src_dac_v find v(xdut.src) at=4.95u
meas tran out_dac_v find v(outp)    at=4.95u
let tail_vsd_v        = vdd_v - src_v
let pair_vsd_v        = src_v - out_v
let tail_margin_v     = tail_vsd_v - hr_v
let pair_margin_v     = pair_vsd_v - hr_v
let tail_margin_cm_v  = vdd_v - src_cm_v - hr_v
let tail_margin_dac_v = vdd_v - src_dac_v - hr_v
let tail_ua           = -idd_a*1e6
let bias_ua           = -ibias_a*1e6 + 1

* gain and bandwidth into the load
let vdiff = v(outp)-v(outn)
meas tran diff0 find vdiff at=5.1u
meas tran diff1 find vdiff at=6.1u
let gain = (diff1-diff0)/1m
let level  = diff0 + 0.63212*(diff1-diff0)
meas tran t_rise when vdiff=$&level rise=1 from=5.1u
let tau_ns = (t_rise-5.1005u)*1e9
let bw_mhz = 1e3/(2*pi*tau_ns)

* switches
meas tran gpa_v   find v(gpa)   at=6.1u
meas tran outna_v find v(outna) at=6.1u
meas tran ihold_a find i(vgpb)  at=6.1u
meas tran iover_a find i(vgpc)  at=6.1u
meas tran itest_a find i(vion1) at=6.1u
let ron_kohm    = (gpa_v-outna_v)/itest_a/1e3
let hold_pa     = abs(ihold_a)*1e12
let overload_na = abs(iover_a)*1e9

print settle_us node_settle_us cm_error_mv node_v node_n_v az_tau_ns
print tail_vsd_v pair_vsd_v tail_margin_v pair_margin_v tail_margin_cm_v tail_margin_dac_v
print tail_ua bias_ua vbp_v ibias_v gain tau_ns bw_mhz
print ron_kohm hold_pa overload_na
.endc
.end
