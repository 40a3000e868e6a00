* gm_array alone: transconductance against code, input and output capacitance
.include benches/code_lines.spice
.param code=31 half=0 quarter=0 ain=0.5 aout=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* inputs, outputs and vdum held at mid-supply; ain drives the inputs and aout the outputs
vinp inp 0 dc {vdd/2} ac {ain}
vinn inn 0 dc {vdd/2} ac {-ain}
vop outp 0 dc {vdd/2} ac {aout}
von outn 0 dc {vdd/2} ac {-aout}
vdum vdum 0 {vdd/2}

* tail lines from diodes at 333 nA a unit; the p diode stands in for the common-mode loop
ibn vdda vbn 10.33u
xbn vbn vbn 0 0 sg13_lv_nmos w=15.5u l=2u ng=31
ibp vbp 0 10.33u
xbp vbp vbp vdda vdda sg13_lv_pmos w=31u l=1u ng=31

* slice enables through kit buffers
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vddd 0 code_drivers slices={code} half={half} quarter={quarter} level={vddd}

xarray inp inn outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vbn vbp vdum vdda 0 gm_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inputs driven, outputs shorted in ac: transconductance and input capacitance
foreach c 1 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  alterparam ain=0.5
  alterparam aout=0
  reset
  ac lin 1 1e6 1e6
  wrdata array_in_code{$c}.txt i(vop) i(von) i(vinp) i(vinn)
end

* the half and the quarter slice alone
alterparam code=0
alterparam half=1
reset
ac lin 1 1e6 1e6
wrdata array_in_half.txt i(vop) i(von) i(vinp) i(vinn)
alterparam half=0
alterparam quarter=1
reset
ac lin 1 1e6 1e6
wrdata array_in_quarter.txt i(vop) i(von) i(vinp) i(vinn)
alterparam quarter=0

* outputs driven, inputs shorted in ac: output capacitance
foreach c 1 31
  alterparam code=$c
  alterparam ain=0
  alterparam aout=0.5
  reset
  ac lin 1 1e6 1e6
  wrdata array_out_code{$c}.txt i(vop) i(von)
end
.endc
.end
