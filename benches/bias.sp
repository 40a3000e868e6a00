* bias start-up from enable and from a supply ramp

.csparam supply_volts = {vdd}

* supply, meter on the block alone
vsupply supply 0 pwl(0 {vdd} 1 {vdd})
rsupply supply vdda 1
vmeter vdda vdda_bias 0

* enable and q select through kit cells
ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd})
xen_drive en en_source vdda 0 sg13g2_buf_1
xen_inv en_b en vdda 0 sg13g2_inv_1
vq1 q1_source 0 0
vq2 q2_source 0 {vdd}
vq3 q3_source 0 0
vq5 q5_source 0 0
vq10 q10_source 0 0
xq1_drive qsel1 q1_source vdda 0 sg13g2_buf_1
xq2_drive qsel2 q2_source vdda 0 sg13g2_buf_1
xq3_drive qsel3 q3_source vdda 0 sg13g2_buf_1
xq5_drive qsel5 q5_source vdda 0 sg13g2_buf_1
xq10_drive qsel10 q10_source vdda 0 sg13g2_buf_1

xbias en qsel1 qsel2 qsel3 qsel5 qsel10 vbn vbn_q vbp_q vbn_cmfb vcm vdum vdda_bias 0 bias

* tail drains, mid-range of the pair's source nodes
vdrain_n drain_n 0 0.375
vdrain_p drain_p 0 {vdd-0.275}

* vbn: two arrays of 31 n tails
xtail_n tail_n vbn 0 0 sg13_lv_nmos w=0.5u l=2u
vtail_n drain_n tail_n 0
xtails_n drain_n vbn 0 0 sg13_lv_nmos w=0.5u l=2u m=61
xwire_vbn vbn 0 cap_cmim w=5.8u l=5.8u

* vbn_q: 62 n tails of the q-scaled arrays
xtail_qn tail_qn vbn_q 0 0 sg13_lv_nmos w=0.5u l=2u
vtail_qn drain_n tail_qn 0
xtails_qn drain_n vbn_q 0 0 sg13_lv_nmos w=0.5u l=2u m=61
xwire_vbn_q vbn_q 0 cap_cmim w=5.8u l=5.8u

* vbp_q: 62 p tails of the q-scaled arrays
xtail_qp tail_qp vbp_q vdda vdda sg13_lv_pmos w=1u l=1u
vtail_qp tail_qp drain_p 0
xtails_qp drain_p vbp_q vdda vdda sg13_lv_pmos w=1u l=1u m=61
xwire_vbp_q vbp_q 0 cap_cmim w=5.8u l=5.8u

* vbn_cmfb: tails of both common-mode amplifiers
xtails_cmfb drain_n vbn_cmfb 0 0 sg13_lv_nmos w=0.5u l=2u m=20
xwire_vbn_cmfb vbn_cmfb 0 cap_cmim w=4u l=4u

* vcm: reference inputs, gates, and the power-down hold of four 2 pF nodes
vcm_drain cm_drain 0 0.9
vcm_tail cm_tail 0 0.25
xcm_inputs cm_drain vcm cm_tail 0 sg13_lv_nmos w=2u l=1u m=2
xcm_gates 0 vcm 0 0 sg13_lv_nmos w=0.5u l=0.5u m=4
xhold_n vcm en_b held 0 sg13_lv_nmos w=0.5u l=0.13u m=4
xhold_p vcm en held vdda sg13_lv_pmos w=0.5u l=0.13u m=4
xhold_cap held 0 cap_cmim w=36.5u l=36.5u m=4
xwire_vcm vcm 0 cap_cmim w=3.65u l=3.65u

* vdum: drains of the dummy pairs
xdum_cap vdum 0 cap_cmim w=14.1u l=14.1u

.save v(en) v(vdda_bias) i(vmeter) v(vbn) v(vbn_q) v(vbp_q) v(vbn_cmfb) v(vcm) v(vdum)
+ i(vtail_n) i(vtail_qn) i(vtail_qp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let full = supply_volts

* first wake at 0.5 us, power-down from 2 us, timed wake at 4 us
tran 1n 6.5u 0 4n
wrdata bias_enable.txt v(en) v(vdda_bias) i(vmeter) v(vbn) v(vbn_q) v(vbp_q) v(vbn_cmfb) v(vcm) v(vdum) i(vtail_n) i(vtail_qn) i(vtail_qp)

* the same with q 1 and q 10, each from its own operating point
reset
alter vq2 dc = 0
alter vq1 dc = full
tran 1n 6.5u 0 4n
wrdata bias_q1.txt v(en) v(vdda_bias) i(vmeter) v(vbn) v(vbn_q) v(vbp_q) v(vbn_cmfb) v(vcm) v(vdum) i(vtail_n) i(vtail_qn) i(vtail_qp)
reset
alter vq2 dc = 0
alter vq10 dc = full
tran 1n 6.5u 0 4n
wrdata bias_q10.txt v(en) v(vdda_bias) i(vmeter) v(vbn) v(vbn_q) v(vbp_q) v(vbn_cmfb) v(vcm) v(vdum) i(vtail_n) i(vtail_qn) i(vtail_qp)

* supply ramp with the enable tied to it, q 2
reset
let ramp = vector(4) * 0
let ramp[2] = 10u
let ramp[3] = full
alter @vsupply[pwl] = ramp
alter @ven[pwl] = ramp
* every node starts discharged, as the supply does
tran 1n 15u 0 4n uic
wrdata bias_ramp.txt v(en) v(vdda_bias) i(vmeter) v(vbn) v(vbn_q) v(vbp_q) v(vbn_cmfb) v(vcm) v(vdum) i(vtail_n) i(vtail_qn) i(vtail_qp)
.endc

.end
