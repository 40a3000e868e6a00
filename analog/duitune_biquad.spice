.subckt duitune_biquad INP INN BPP BPN N2P N2N
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN VBN_Q VBP_Q VBP_CM1 VBP_CM2 VDUM VCM EN VDDA VSS

* gm1 input, gm2 loss, gm3 and gm4 gyrator
xgm1 INP INN BPP BPN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN_Q VBP_Q VDUM VDDA VSS gm_array
xgm2 BPP BPN BPN BPP
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN_Q VBP_Q VDUM VDDA VSS gm_array
xgm3 BPP BPN N2P N2N
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN VBP_CM2 VDUM VDDA VSS gm_array
xgm4 N2P N2N BPN BPP
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN VBP_CM1 VDUM VDDA VSS gm_array

* integrating capacitors, 1 pF a side
xc1p BPP VSS cap_cmim w=25.8u l=25.8u
xc1n BPN VSS cap_cmim w=25.8u l=25.8u
xc2p N2P VSS cap_cmim w=25.8u l=25.8u
xc2n N2N VSS cap_cmim w=25.8u l=25.8u

* power-down hold at vcm so that wake-up starts at the operating point
xhinvn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum inverter, eight small gates
xhinvp enb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xh1n BPP enb VCM VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum size, no dc across it while on
xh1p BPP EN VCM VDDA sg13_lv_pmos w=0.3u l=0.13u   $ pmos half keeps the gate on near mid-supply
xh2n BPN enb VCM VSS sg13_lv_nmos w=0.3u l=0.13u
xh2p BPN EN VCM VDDA sg13_lv_pmos w=0.3u l=0.13u
xh3n N2P enb VCM VSS sg13_lv_nmos w=0.3u l=0.13u
xh3p N2P EN VCM VDDA sg13_lv_pmos w=0.3u l=0.13u
xh4n N2N enb VCM VSS sg13_lv_nmos w=0.3u l=0.13u
xh4p N2N EN VCM VDDA sg13_lv_pmos w=0.3u l=0.13u

* node hookup from the row ends to the capacitors, about 50 um each, not drawn; the rows' own
* tracks and bias lines come with the extracted arrays
cw1p BPP VSS 10f
cw1n BPN VSS 10f
cw2p N2P VSS 10f
cw2n N2N VSS 10f
cwin INP VSS 5f
cwip INN VSS 5f
cwcm VCM VSS 40f

.ends duitune_biquad
