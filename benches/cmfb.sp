* duitune cmfb: loop gain of both common-mode loops by double injection, codes 1 and 31
.include analog/duitune_biquad.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include benches/control_drivers.spice
* the bias cell as a schematic for a configuration that does not list it; one that lists it
* simulates its own
.include analog/bias.spice
* gmin stepping converges from these guesses; the floating sources of unused pairs need rshunt
.option rshunt=1e12 klu noopiter
.nodeset v(bpp)=0.6 v(bpn)=0.6 v(n2p)=0.6 v(n2n)=0.6 v(vcm)=0.6 v(vdum)=0.6
+ v(vbn)=0.26 v(vbn_q)=0.18 v(vbp_q)=0.86 v(vbn_cmfb)=0.26
+ v(line1)=0.75 v(line2)=0.75 v(amp1)=0.75 v(amp2)=0.75
.param code=31

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input at mid-supply through a 10 kohm differential source
ecm cm 0 vdda 0 0.5
rinp cm inp 5k
rinn cm inn 5k

* control pins through kit cells
xbias vddd en qsel1 qsel2 qsel3 qsel5 qsel10 vddd 0 bias_drivers q=2 level={vddd}
vlo lo 0 0
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vddd 0 code_drivers slices={code} level={vddd}

* the core's blocks, with each cmfb output broken by a probe
xbias en qsel1 qsel2 qsel3 qsel5 qsel10 vbn vbn_q vbp_q vbn_cmfb vcm vdum vdda 0 bias
xfilter inp inn bpp bpn n2p n2n
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vbn vbn_q vbp_q line1 line2 vdum vcm en vdda 0 duitune_biquad
xcm1 bpp bpn vcm amp1 vbn_cmfb en vdda 0 cmfb
xcm2 n2p n2n vcm amp2 vbn_cmfb en vdda 0 cmfb
vprobe1 line1 amp1 dc 0 ac 0
iprobe1 0 line1 dc 0 ac 0
vprobe2 line2 amp2 dc 0 ac 0
iprobe2 0 line2 dc 0 ac 0

* common-mode current into each node, for its closed-loop resistance
icm1p 0 bpp dc 0 ac 0
icm1n 0 bpn dc 0 ac 0
icm2p 0 n2p dc 0 ac 0
icm2n 0 n2n dc 0 ac 0

* slicer load, idle as outside a search
xclk sclk lo lo lo vddd 0 sg13g2_mux2_1
xsl bpp bpn sclk lo lo lo lo lo dec vdda 0 slicer

* next stage
xnext bpp bpn vdda 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save amp1 line1 amp2 line2 bpp bpn n2p n2n vprobe1#branch vprobe2#branch

foreach c 1 31
  alterparam code=$c
  reset
  op
  echo "cm_node1_code{$c} = $&v(bpp)"
  echo "cm_node2_code{$c} = $&v(n2p)"

  * node 1 loop, voltage then current injection
  alter vprobe1 ac = 1
  ac dec 10 1 1e8
  let tv = -v(amp1)/v(line1)
  let re = real(tv)
  let im = imag(tv)
  wrdata cmfb_code{$c}_node1_voltage.txt re im
  alter vprobe1 ac = 0
  alter iprobe1 ac = 1
  ac dec 10 1 1e8
  let ti = i(vprobe1)/(1 - i(vprobe1))
  let re = real(ti)
  let im = imag(ti)
  wrdata cmfb_code{$c}_node1_current.txt re im
  alter iprobe1 ac = 0
  alter icm1p ac = 1
  alter icm1n ac = 1
  ac dec 10 1 1e8
  let z = (v(bpp)+v(bpn))/4
  let re = real(z)
  let im = imag(z)
  wrdata cmfb_code{$c}_node1_closed.txt re im
  alter icm1p ac = 0
  alter icm1n ac = 0

  * node 2 loop, voltage then current injection
  alter vprobe2 ac = 1
  ac dec 10 1 1e8
  let tv = -v(amp2)/v(line2)
  let re = real(tv)
  let im = imag(tv)
  wrdata cmfb_code{$c}_node2_voltage.txt re im
  alter vprobe2 ac = 0
  alter iprobe2 ac = 1
  ac dec 10 1 1e8
  let ti = i(vprobe2)/(1 - i(vprobe2))
  let re = real(ti)
  let im = imag(ti)
  wrdata cmfb_code{$c}_node2_current.txt re im
  alter iprobe2 ac = 0
  alter icm2p ac = 1
  alter icm2n ac = 1
  ac dec 10 1 1e8
  let z = (v(n2p)+v(n2n))/4
  let re = real(z)
  let im = imag(z)
  wrdata cmfb_code{$c}_node2_closed.txt re im
  alter icm2p ac = 0
  alter icm2n ac = 0
end
.endc
.end
