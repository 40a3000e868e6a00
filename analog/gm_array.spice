.subckt gm_array INP INN OUTP OUTN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TH TQ
+ VBN VBP VDUM VDDA VSS

* common-centroid row: every code turns on a set centred on slice 1
xend0 VDUM VDUM VDUM VDUM VSS VSS VDDA VDUM VDDA VSS gm_unit   $ end dummy, tails off, keeps the row edge regular
xs31 INP INN OUTP OUTN T31 VBN VBP VDUM VDDA VSS gm_unit
xs29 INP INN OUTP OUTN T29 VBN VBP VDUM VDDA VSS gm_unit
xs27 INP INN OUTP OUTN T27 VBN VBP VDUM VDDA VSS gm_unit
xs25 INP INN OUTP OUTN T25 VBN VBP VDUM VDDA VSS gm_unit
xs23 INP INN OUTP OUTN T23 VBN VBP VDUM VDDA VSS gm_unit
xs21 INP INN OUTP OUTN T21 VBN VBP VDUM VDDA VSS gm_unit
xs19 INP INN OUTP OUTN T19 VBN VBP VDUM VDDA VSS gm_unit
xs17 INP INN OUTP OUTN T17 VBN VBP VDUM VDDA VSS gm_unit
xs15 INP INN OUTP OUTN T15 VBN VBP VDUM VDDA VSS gm_unit
xs13 INP INN OUTP OUTN T13 VBN VBP VDUM VDDA VSS gm_unit
xs11 INP INN OUTP OUTN T11 VBN VBP VDUM VDDA VSS gm_unit
xs9 INP INN OUTP OUTN T9 VBN VBP VDUM VDDA VSS gm_unit
xs7 INP INN OUTP OUTN T7 VBN VBP VDUM VDDA VSS gm_unit
xs5 INP INN OUTP OUTN T5 VBN VBP VDUM VDDA VSS gm_unit
xs3 INP INN OUTP OUTN T3 VBN VBP VDUM VDDA VSS gm_unit
xs1 INP INN OUTP OUTN T1 VBN VBP VDUM VDDA VSS gm_unit
xsh INP INN OUTP OUTN TH VBN VBP VDUM VDDA VSS gm_half   $ half slice at the centre, beside slices 1 and 2
xsq INP INN OUTP OUTN TQ VBN VBP VDUM VDDA VSS gm_quarter
xs2 INP INN OUTP OUTN T2 VBN VBP VDUM VDDA VSS gm_unit
xs4 INP INN OUTP OUTN T4 VBN VBP VDUM VDDA VSS gm_unit
xs6 INP INN OUTP OUTN T6 VBN VBP VDUM VDDA VSS gm_unit
xs8 INP INN OUTP OUTN T8 VBN VBP VDUM VDDA VSS gm_unit
xs10 INP INN OUTP OUTN T10 VBN VBP VDUM VDDA VSS gm_unit
xs12 INP INN OUTP OUTN T12 VBN VBP VDUM VDDA VSS gm_unit
xs14 INP INN OUTP OUTN T14 VBN VBP VDUM VDDA VSS gm_unit
xs16 INP INN OUTP OUTN T16 VBN VBP VDUM VDDA VSS gm_unit
xs18 INP INN OUTP OUTN T18 VBN VBP VDUM VDDA VSS gm_unit
xs20 INP INN OUTP OUTN T20 VBN VBP VDUM VDDA VSS gm_unit
xs22 INP INN OUTP OUTN T22 VBN VBP VDUM VDDA VSS gm_unit
xs24 INP INN OUTP OUTN T24 VBN VBP VDUM VDDA VSS gm_unit
xs26 INP INN OUTP OUTN T26 VBN VBP VDUM VDDA VSS gm_unit
xs28 INP INN OUTP OUTN T28 VBN VBP VDUM VDDA VSS gm_unit
xs30 INP INN OUTP OUTN T30 VBN VBP VDUM VDDA VSS gm_unit
xend1 VDUM VDUM VDUM VDUM VSS VSS VDDA VDUM VDDA VSS gm_unit   $ end dummy, tails off

.ends gm_array
