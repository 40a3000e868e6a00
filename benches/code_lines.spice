* The slice-enable lines of the filter: each of the 31 slice lines and the half and quarter
* lines is driven through a kit buffer, as the search logic's output cells would drive it.
* code_lines buffers logic inputs a1..a31, ah, aq; code_lines_loaded adds each line's wire
* load; code_drivers sets a thermometer code from parameters and drives it through code_lines.
* Every deck includes this one file.

.subckt code_lines
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 ah aq
+ vdd vss

* slice enables through kit buffers
xb1 t1 a1 vdd vss sg13g2_buf_1
xb2 t2 a2 vdd vss sg13g2_buf_1
xb3 t3 a3 vdd vss sg13g2_buf_1
xb4 t4 a4 vdd vss sg13g2_buf_1
xb5 t5 a5 vdd vss sg13g2_buf_1
xb6 t6 a6 vdd vss sg13g2_buf_1
xb7 t7 a7 vdd vss sg13g2_buf_1
xb8 t8 a8 vdd vss sg13g2_buf_1
xb9 t9 a9 vdd vss sg13g2_buf_1
xb10 t10 a10 vdd vss sg13g2_buf_1
xb11 t11 a11 vdd vss sg13g2_buf_1
xb12 t12 a12 vdd vss sg13g2_buf_1
xb13 t13 a13 vdd vss sg13g2_buf_1
xb14 t14 a14 vdd vss sg13g2_buf_1
xb15 t15 a15 vdd vss sg13g2_buf_1
xb16 t16 a16 vdd vss sg13g2_buf_1
xb17 t17 a17 vdd vss sg13g2_buf_1
xb18 t18 a18 vdd vss sg13g2_buf_1
xb19 t19 a19 vdd vss sg13g2_buf_1
xb20 t20 a20 vdd vss sg13g2_buf_1
xb21 t21 a21 vdd vss sg13g2_buf_1
xb22 t22 a22 vdd vss sg13g2_buf_1
xb23 t23 a23 vdd vss sg13g2_buf_1
xb24 t24 a24 vdd vss sg13g2_buf_1
xb25 t25 a25 vdd vss sg13g2_buf_1
xb26 t26 a26 vdd vss sg13g2_buf_1
xb27 t27 a27 vdd vss sg13g2_buf_1
xb28 t28 a28 vdd vss sg13g2_buf_1
xb29 t29 a29 vdd vss sg13g2_buf_1
xb30 t30 a30 vdd vss sg13g2_buf_1
xb31 t31 a31 vdd vss sg13g2_buf_1

* half and quarter slices
xbh th ah vdd vss sg13g2_buf_1
xbq tq aq vdd vss sg13g2_buf_1

.ends code_lines

.subckt code_lines_loaded
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 ah aq
+ vdd vss

xlines
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 ah aq
+ vdd vss code_lines

* estimated wire load of each slice line
cw1 t1 vss 15f
cw2 t2 vss 15f
cw3 t3 vss 15f
cw4 t4 vss 15f
cw5 t5 vss 15f
cw6 t6 vss 15f
cw7 t7 vss 15f
cw8 t8 vss 15f
cw9 t9 vss 15f
cw10 t10 vss 15f
cw11 t11 vss 15f
cw12 t12 vss 15f
cw13 t13 vss 15f
cw14 t14 vss 15f
cw15 t15 vss 15f
cw16 t16 vss 15f
cw17 t17 vss 15f
cw18 t18 vss 15f
cw19 t19 vss 15f
cw20 t20 vss 15f
cw21 t21 vss 15f
cw22 t22 vss 15f
cw23 t23 vss 15f
cw24 t24 vss 15f
cw25 t25 vss 15f
cw26 t26 vss 15f
cw27 t27 vss 15f
cw28 t28 vss 15f
cw29 t29 vss 15f
cw30 t30 vss 15f
cw31 t31 vss 15f
cwh th vss 15f
cwq tq vss 15f

.ends code_lines_loaded

.subckt code_drivers
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vdd vss params: slices=31 half=0 quarter=0 level=1.2

* a thermometer code of 'slices' whole slices, with the half and quarter slices on or off
vs1 s1 vss {level*(slices>=1)}
vs2 s2 vss {level*(slices>=2)}
vs3 s3 vss {level*(slices>=3)}
vs4 s4 vss {level*(slices>=4)}
vs5 s5 vss {level*(slices>=5)}
vs6 s6 vss {level*(slices>=6)}
vs7 s7 vss {level*(slices>=7)}
vs8 s8 vss {level*(slices>=8)}
vs9 s9 vss {level*(slices>=9)}
vs10 s10 vss {level*(slices>=10)}
vs11 s11 vss {level*(slices>=11)}
vs12 s12 vss {level*(slices>=12)}
vs13 s13 vss {level*(slices>=13)}
vs14 s14 vss {level*(slices>=14)}
vs15 s15 vss {level*(slices>=15)}
vs16 s16 vss {level*(slices>=16)}
vs17 s17 vss {level*(slices>=17)}
vs18 s18 vss {level*(slices>=18)}
vs19 s19 vss {level*(slices>=19)}
vs20 s20 vss {level*(slices>=20)}
vs21 s21 vss {level*(slices>=21)}
vs22 s22 vss {level*(slices>=22)}
vs23 s23 vss {level*(slices>=23)}
vs24 s24 vss {level*(slices>=24)}
vs25 s25 vss {level*(slices>=25)}
vs26 s26 vss {level*(slices>=26)}
vs27 s27 vss {level*(slices>=27)}
vs28 s28 vss {level*(slices>=28)}
vs29 s29 vss {level*(slices>=29)}
vs30 s30 vss {level*(slices>=30)}
vs31 s31 vss {level*(slices>=31)}
vsh sh vss {level*(half>0)}
vsq sq vss {level*(quarter>0)}

xlines
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 sh sq
+ vdd vss code_lines

.ends code_drivers
