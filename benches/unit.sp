* gm_unit alone: transconductance, output conductance and port capacitance, on and off
.include analog/gm_unit.spice
.param ain=0.5 aout=0 en=1 itail=333n

* supplies
vdda vdda 0 {vdd}
ven en 0 {vdd*en}

* inputs, outputs and vdum at mid-supply; ain drives the inputs and aout the outputs
vinp inp 0 dc {vdd/2} ac {ain}
vinn inn 0 dc {vdd/2} ac {-ain}
vop outp 0 dc {vdd/2} ac {aout}
von outn 0 dc {vdd/2} ac {-aout}
vdum vdum 0 {vdd/2}

* tail lines from one unit diode each, at the bias line's current a unit
ibn vdda vbn {itail}
xbn vbn vbn 0 0 sg13_lv_nmos w=0.5u l=2u
ibp vbp 0 {itail}
xbp vbp vbp vdda vdda sg13_lv_pmos w=1u l=1u

xunit inp inn outp outn en vbn vbp vdum vdda 0 gm_unit

.control
set num_threads=1

* on: gu with the outputs held, go with the inputs held
alterparam en=1
reset
op
let vgs_n = v(inp) - v(xunit.xslice.nmain)
let vds_ntail = v(xunit.ntail)
let vsd_ptail = v(vdda) - v(xunit.ptail)
echo "vgs_n = $&vgs_n"
echo "vds_ntail = $&vds_ntail"
echo "vsd_ptail = $&vsd_ptail"
ac lin 1 1e6 1e6
let gu = 2e6*mag(i(von))
let cin = abs(imag(i(vinp)))/(2*pi*1e6*0.5)*1e15
echo "gu_us = $&gu"
set gu_value = "$&gu"
echo "cin_ff = $&cin"
alterparam ain=0
alterparam aout=0.5
reset
ac lin 1 1e6 1e6
let go = 2e9*abs(real(i(vop)))
let cout = abs(imag(i(vop)))/(2*pi*1e6*0.5)*1e15
echo "go_ns = $&go"
echo "cout_ff = $&cout"
let ratio = 1000*$gu_value/go
echo "gu_go = $&ratio"

* off: the main pair's floating source settles at its gate, so its channels still conduct
alterparam en=0
reset
ac lin 1 1e6 1e6
let go_off = 2e9*abs(real(i(vop)))
let cout_off = abs(imag(i(vop)))/(2*pi*1e6*0.5)*1e15
echo "go_off_ns = $&go_off"
echo "cout_off_ff = $&cout_off"
alterparam ain=0.5
alterparam aout=0
reset
ac lin 1 1e6 1e6
let cin_off = abs(imag(i(vinp)))/(2*pi*1e6*0.5)*1e15
echo "cin_off_ff = $&cin_off"
.endc
.end
