.subckt gm_slice INP INN OUTP OUTN EN NTAIL PTAIL VDUM VDDA VSS

* enable inverse
xinvn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum inverter, drives two switch gates
xinvp enb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* n steering
xns nmain EN NTAIL VSS sg13_lv_nmos w=0.3u l=0.13u  $ switch drops a few mV at 333 nA
xnsd ndum enb NTAIL VSS sg13_lv_nmos w=0.3u l=0.13u

* n pairs, main and dummy
xn1 OUTN INP nmain VSS sg13_lv_nmos w=0.25u l=2u   $ w/l 1/8 puts vgs, which is also its vds, near 0.33 v at tt, so gu/go stays near 57 at fast_hot
xn2 OUTP INN nmain VSS sg13_lv_nmos w=0.25u l=2u
xnd1 VDUM INP ndum VSS sg13_lv_nmos w=0.25u l=2u   $ dummy equals the main pair so the gates see the same load
xnd2 VDUM INN ndum VSS sg13_lv_nmos w=0.25u l=2u

* p steering
xps pmain enb PTAIL VDDA sg13_lv_pmos w=0.3u l=0.13u
xpsd pdum EN PTAIL VDDA sg13_lv_pmos w=0.3u l=0.13u

* p pairs in their own wells
xp1 OUTN INP pmain pmain sg13_lv_pmos w=0.6u l=1u   $ well on source saves the body effect at 1.14 V; 0.6 um2 keeps the node load a third below 2/0.5
xp2 OUTP INN pmain pmain sg13_lv_pmos w=0.6u l=1u
xpd1 VDUM INP pdum pdum sg13_lv_pmos w=0.6u l=1u
xpd2 VDUM INN pdum pdum sg13_lv_pmos w=0.6u l=1u

.ends gm_slice

.subckt gm_unit INP INN OUTP OUTN EN VBN VBP VDUM VDDA VSS
xslice INP INN OUTP OUTN EN ntail ptail VDUM VDDA VSS gm_slice
xnt ntail VBN VSS VSS sg13_lv_nmos w=0.5u l=2u     $ 333 nA, three units a microamp on the vbn line, 5 fF on the line
xpt ptail VBP VDDA VDDA sg13_lv_pmos w=1u l=1u    $ mirrors the cmfb or q line; w/l 1 keeps it saturated at 0.11 v at slow_cold, 1 um2 as before
.ends gm_unit

* the fractional slices keep the unit's pairs and stack its tail device, so they match it in
* layout; the pairs run near moderate inversion, where gm grows more slowly than the current, so
* a third and a sixth of the tail current give a half and a quarter of the unit's transconductance
.subckt gm_half INP INN OUTP OUTN EN VBN VBP VDUM VDDA VSS
xslice INP INN OUTP OUTN EN ntail ptail VDUM VDDA VSS gm_slice
xnt1 ntail VBN nmid1 VSS sg13_lv_nmos w=0.5u l=2u   $ three unit tails in series, 111 nA
xnt2 nmid1 VBN nmid2 VSS sg13_lv_nmos w=0.5u l=2u
xnt3 nmid2 VBN VSS VSS sg13_lv_nmos w=0.5u l=2u
xpt1 ptail VBP pmid1 VDDA sg13_lv_pmos w=1u l=1u
xpt2 pmid1 VBP pmid2 VDDA sg13_lv_pmos w=1u l=1u
xpt3 pmid2 VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
.ends gm_half

.subckt gm_quarter INP INN OUTP OUTN EN VBN VBP VDUM VDDA VSS
xslice INP INN OUTP OUTN EN ntail ptail VDUM VDDA VSS gm_slice
xnt1 ntail VBN nmid1 VSS sg13_lv_nmos w=0.5u l=2u   $ six unit tails in series, 56 nA
xnt2 nmid1 VBN nmid2 VSS sg13_lv_nmos w=0.5u l=2u
xnt3 nmid2 VBN nmid3 VSS sg13_lv_nmos w=0.5u l=2u
xnt4 nmid3 VBN nmid4 VSS sg13_lv_nmos w=0.5u l=2u
xnt5 nmid4 VBN nmid5 VSS sg13_lv_nmos w=0.5u l=2u
xnt6 nmid5 VBN VSS VSS sg13_lv_nmos w=0.5u l=2u
xpt1 ptail VBP pmid1 VDDA sg13_lv_pmos w=1u l=1u
xpt2 pmid1 VBP pmid2 VDDA sg13_lv_pmos w=1u l=1u
xpt3 pmid2 VBP pmid3 VDDA sg13_lv_pmos w=1u l=1u
xpt4 pmid3 VBP pmid4 VDDA sg13_lv_pmos w=1u l=1u
xpt5 pmid4 VBP pmid5 VDDA sg13_lv_pmos w=1u l=1u
xpt6 pmid5 VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
.ends gm_quarter
