.subckt duitune_core VDDA VDDD VSS INP INN BPP BPN REF EN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ QSEL1 QSEL2 QSEL3 QSEL5 QSEL10 SEN SFALL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VCM

xbias EN QSEL1 QSEL2 QSEL3 QSEL5 QSEL10 vbn vbn_q vbp_q vbn_cmfb VCM vdum VDDA VSS bias

xfilter INP INN BPP BPN n2p n2n
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ vbn vbn_q vbp_q vbp_cm1 vbp_cm2 vdum VCM EN VDDA VSS duitune_biquad

* common mode, node 1 through gm4 tails and node 2 through gm3 tails
xcm1 BPP BPN VCM vbp_cm1 vbn_cmfb EN VDDA VSS cmfb
xcm2 n2p n2n VCM vbp_cm2 vbn_cmfb EN VDDA VSS cmfb

* phase slicer
* ref selects between the two enables, so sclk follows ref while sen is high and its inverse
* while sfall is high; the logic changes each enable only while ref deselects it, so no runt
* pulse reaches the slicer and every evaluation follows a whole half-period of reset
xclk sclk SFALL SEN REF VDDD VSS sg13g2_mux2_1
xsl BPP BPN sclk TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDDA VSS slicer

* cmfb bias wire
cwbc vbn_cmfb VSS 20f

.ends duitune_core
