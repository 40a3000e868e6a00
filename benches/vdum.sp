vdum source impedance

* supply, enable and q 2
vdda vdda 0 {vdd}
ven en 0 {vdd}
vq1 qsel1 0 0
vq2 qsel2 0 {vdd}
vq3 qsel3 0 0
vq5 qsel5 0 0
vq10 qsel10 0 0

xbias en qsel1 qsel2 qsel3 qsel5 qsel10 vbn vbn_q vbp_q vbn_cmfb vcm vdum vdda 0 bias

* tail drains, as in the bias bench
vdrain_n drain_n 0 0.375
vdrain_p drain_p 0 {vdd-0.275}

* vbn: n tails of the gm3 and gm4 arrays, 31 units, a half and a quarter each
xtails_n drain_n vbn 0 0 sg13_lv_nmos w=0.5u l=2u m=62
xhalf_n1 drain_n vbn 0 half_tail_n
xhalf_n2 drain_n vbn 0 half_tail_n
xquarter_n1 drain_n vbn 0 quarter_tail_n
xquarter_n2 drain_n vbn 0 quarter_tail_n

* vbn_q: n tails of the gm1 and gm2 arrays
xtails_qn drain_n vbn_q 0 0 sg13_lv_nmos w=0.5u l=2u m=62
xhalf_qn1 drain_n vbn_q 0 half_tail_n
xhalf_qn2 drain_n vbn_q 0 half_tail_n
xquarter_qn1 drain_n vbn_q 0 quarter_tail_n
xquarter_qn2 drain_n vbn_q 0 quarter_tail_n

* vbp_q: p tails of the gm1 and gm2 arrays
xtails_qp drain_p vbp_q vdda vdda sg13_lv_pmos w=1u l=1u m=62
xhalf_qp1 drain_p vbp_q vdda half_tail_p
xhalf_qp2 drain_p vbp_q vdda half_tail_p
xquarter_qp1 drain_p vbp_q vdda quarter_tail_p
xquarter_qp2 drain_p vbp_q vdda quarter_tail_p

* vbn_cmfb: tails of both common-mode amplifiers
xtails_cmfb drain_n vbn_cmfb 0 0 sg13_lv_nmos w=0.5u l=2u m=20

* vdum: current drawn out of the node, swept in the control section
idraw vdum 0 0

* the fractional slices' tails, stacked unit devices as in analog/gm_unit.spice
.subckt half_tail_n d g s
x1 d g m1 s sg13_lv_nmos w=0.5u l=2u
x2 m1 g s s sg13_lv_nmos w=0.5u l=2u
.ends half_tail_n

.subckt half_tail_p d g s
x1 d g m1 s sg13_lv_pmos w=1u l=1u
x2 m1 g s s sg13_lv_pmos w=1u l=1u
.ends half_tail_p

.subckt quarter_tail_n d g s
x1 d g m1 s sg13_lv_nmos w=0.5u l=2u
x2 m1 g m2 s sg13_lv_nmos w=0.5u l=2u
x3 m2 g m3 s sg13_lv_nmos w=0.5u l=2u
x4 m3 g s s sg13_lv_nmos w=0.5u l=2u
.ends quarter_tail_n

.subckt quarter_tail_p d g s
x1 d g m1 s sg13_lv_pmos w=1u l=1u
x2 m1 g m2 s sg13_lv_pmos w=1u l=1u
x3 m2 g m3 s sg13_lv_pmos w=1u l=1u
x4 m3 g s s sg13_lv_pmos w=1u l=1u
.ends quarter_tail_p

.control
set num_threads=1

dc idraw -0.5u 0.5u 0.5u
let vdum_v = v(vdum)[1]
let vdum_kohm = (v(vdum)[0] - v(vdum)[2]) / 1u / 1k
print vdum_v
print vdum_kohm
.endc

.end
