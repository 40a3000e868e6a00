.subckt gm_unit INP INN OUTP OUTN EN VBN VBP VDUM VDDA VSS

* enable inverse
xinvn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum inverter, drives two switch gates
xinvp enb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* n tail and steering
xnt ntail VBN VSS VSS sg13_lv_nmos w=0.5u l=2u     $ 150 nA at gm/id near 17, saturated from 0.1 V, 5 fF on the line
xns nmain EN ntail VSS sg13_lv_nmos w=0.3u l=0.13u  $ switch drops a few mV at 150 nA
xnsd ndum enb ntail VSS sg13_lv_nmos w=0.3u l=0.13u

* n pairs, main and dummy
xn1 OUTN INP nmain VSS sg13_lv_nmos w=0.75u l=1u   $ w/l 0.75 at 0.75 um2: the higher vgs is also its vds, which lifts gm/gds at fast_hot
xn2 OUTP INN nmain VSS sg13_lv_nmos w=0.75u l=1u
xnd1 VDUM INP ndum VSS sg13_lv_nmos w=0.75u l=1u   $ dummy equals the main pair so the gates see the same load
xnd2 VDUM INN ndum VSS sg13_lv_nmos w=0.75u l=1u

* p tail and steering
xpt ptail VBP VDDA VDDA sg13_lv_pmos w=0.5u l=2u    $ mirrors the cmfb or q line, 7 fF on the line
xps pmain enb ptail VDDA sg13_lv_pmos w=0.3u l=0.13u
xpsd pdum EN ptail VDDA sg13_lv_pmos w=0.3u l=0.13u

* p pairs in their own wells
xp1 OUTN INP pmain pmain sg13_lv_pmos w=2u l=0.5u   $ well on source saves the body effect at 1.14 V, gm/id near 29
xp2 OUTP INN pmain pmain sg13_lv_pmos w=2u l=0.5u
xpd1 VDUM INP pdum pdum sg13_lv_pmos w=2u l=0.5u
xpd2 VDUM INN pdum pdum sg13_lv_pmos w=2u l=0.5u

.ends gm_unit
