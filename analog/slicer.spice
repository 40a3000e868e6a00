.subckt slicer INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDDA VSS

* strongarm
* starved tail, so the input pair runs near weak inversion and its gain hides the latch mismatch
xtail tail CLK VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1
* 6 um2 for 1.6 mV of vt sigma a device and about 60 fF at each input
xinp sp INP tail VSS sg13_lv_nmos w=4u l=1.5u ng=2
xinn sn INN tail VSS sg13_lv_nmos w=4u l=1.5u ng=2
* 1 um2 keeps their share of the offset near 0.5 mV
xlatnp op on sp VSS sg13_lv_nmos w=1u l=1u ng=1
xlatnn on op sn VSS sg13_lv_nmos w=1u l=1u ng=1
* these conduct only once the outputs have split, so their mismatch counts little
xlatpp op on VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1
xlatpn on op VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1

* precharge
* small, the reset phase lasts 50 ns
xpreop op CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xpreon on CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xpresp sp CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xpresn sn CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* trim select
* addp and addn are low for a set bit of negative and positive sign, dropp and dropn are their inverses
xgaddp3 addp3 TRIM3 TRIM4 VDDA VSS sg13g2_nand2_1
xgaddn3 addn3 TRIM4 TRIM3 VDDA VSS sg13g2_nand2b_1
xgdropp3 dropp3 addp3 VDDA VSS sg13g2_inv_1
xgdropn3 dropn3 addn3 VDDA VSS sg13g2_inv_1
xgaddp2 addp2 TRIM2 TRIM4 VDDA VSS sg13g2_nand2_1
xgaddn2 addn2 TRIM4 TRIM2 VDDA VSS sg13g2_nand2b_1
xgdropp2 dropp2 addp2 VDDA VSS sg13g2_inv_1
xgdropn2 dropn2 addn2 VDDA VSS sg13g2_inv_1
xgaddp1 addp1 TRIM1 TRIM4 VDDA VSS sg13g2_nand2_1
xgaddn1 addn1 TRIM4 TRIM1 VDDA VSS sg13g2_nand2b_1
xgdropp1 dropp1 addp1 VDDA VSS sg13g2_inv_1
xgdropn1 dropn1 addn1 VDDA VSS sg13g2_inv_1
xgaddp0 addp0 TRIM0 TRIM4 VDDA VSS sg13g2_nand2_1
xgaddn0 addn0 TRIM4 TRIM0 VDDA VSS sg13g2_nand2b_1
xgdropp0 dropp0 addp0 VDDA VSS sg13g2_inv_1
xgdropn0 dropn0 addn0 VDDA VSS sg13g2_inv_1

* trim gates
* each gate is a unit nmos whose channel is inverted, and loads its node, while its drain and source are low
* a set bit adds units to one latch output and takes as many off the other, so the load on
* op and on stays constant and the step is the same at every code
* a set bit also adds units to the opposite input node: that shift runs against the latch
* shift and grows faster from cold to hot, and the difference holds the step within 10 % from
* slow_cold to tt, where the latch units alone lose 19 %
* latch units of 0.15/0.41 um and input units of 0.15/0.205 um give about 0.8 mV a step at tt with
* the drawn slicer's wiring, about 18 ff on op and on, which dilutes the latch units' shift
* m sets the binary weights: units of one bit share a mismatch draw, which moves a step by far
* less than the residual
xuaddp3 addp3 op addp3 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=8
xudropp3 dropp3 on dropp3 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=8
xuinp3 addp3 sn addp3 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=8
xuaddp2 addp2 op addp2 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=4
xudropp2 dropp2 on dropp2 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=4
xuinp2 addp2 sn addp2 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=4
xuaddp1 addp1 op addp1 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=2
xudropp1 dropp1 on dropp1 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=2
xuinp1 addp1 sn addp1 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=2
xuaddp0 addp0 op addp0 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=1
xudropp0 dropp0 on dropp0 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=1
xuinp0 addp0 sn addp0 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=1
xuaddn3 addn3 on addn3 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=8
xudropn3 dropn3 op dropn3 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=8
xuinn3 addn3 sp addn3 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=8
xuaddn2 addn2 on addn2 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=4
xudropn2 dropn2 op dropn2 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=4
xuinn2 addn2 sp addn2 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=4
xuaddn1 addn1 on addn1 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=2
xudropn1 dropn1 op dropn1 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=2
xuinn1 addn1 sp addn1 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=2
xuaddn0 addn0 on addn0 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=1
xudropn0 dropn0 op dropn0 VSS sg13_lv_nmos w=0.15u l=0.41u ng=1 m=1
xuinn0 addn0 sp addn0 VSS sg13_lv_nmos w=0.15u l=0.205u ng=1 m=1

* output buffers
* a nand input loads its latch output differently with the stored state, which made dec toggle
* within 0.4 mV of the threshold, so two inverters sit between each output and the sr latch
xbufp1 opn op VDDA VSS sg13g2_inv_1
xbufp2 opb opn VDDA VSS sg13g2_inv_1
xbufn1 onn on VDDA VSS sg13g2_inv_1
xbufn2 onb onn VDDA VSS sg13g2_inv_1

* sr latch, set when op falls
xset DEC decb opb VDDA VSS sg13g2_nand2_1
xclr decb DEC onb VDDA VSS sg13g2_nand2_1

.ends
