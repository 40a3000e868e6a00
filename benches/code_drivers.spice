.subckt code_drivers
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vdd vss params: slices=31 half=0 quarter=0 level=1.2

* slice enables for a code, each through a kit buffer as the logic's would be
vs1 s1 vss {level*(slices>=1)}
xb1 t1 s1 vdd vss sg13g2_buf_1
vs2 s2 vss {level*(slices>=2)}
xb2 t2 s2 vdd vss sg13g2_buf_1
vs3 s3 vss {level*(slices>=3)}
xb3 t3 s3 vdd vss sg13g2_buf_1
vs4 s4 vss {level*(slices>=4)}
xb4 t4 s4 vdd vss sg13g2_buf_1
vs5 s5 vss {level*(slices>=5)}
xb5 t5 s5 vdd vss sg13g2_buf_1
vs6 s6 vss {level*(slices>=6)}
xb6 t6 s6 vdd vss sg13g2_buf_1
vs7 s7 vss {level*(slices>=7)}
xb7 t7 s7 vdd vss sg13g2_buf_1
vs8 s8 vss {level*(slices>=8)}
xb8 t8 s8 vdd vss sg13g2_buf_1
vs9 s9 vss {level*(slices>=9)}
xb9 t9 s9 vdd vss sg13g2_buf_1
vs10 s10 vss {level*(slices>=10)}
xb10 t10 s10 vdd vss sg13g2_buf_1
vs11 s11 vss {level*(slices>=11)}
xb11 t11 s11 vdd vss sg13g2_buf_1
vs12 s12 vss {level*(slices>=12)}
xb12 t12 s12 vdd vss sg13g2_buf_1
vs13 s13 vss {level*(slices>=13)}
xb13 t13 s13 vdd vss sg13g2_buf_1
vs14 s14 vss {level*(slices>=14)}
xb14 t14 s14 vdd vss sg13g2_buf_1
vs15 s15 vss {level*(slices>=15)}
xb15 t15 s15 vdd vss sg13g2_buf_1
vs16 s16 vss {level*(slices>=16)}
xb16 t16 s16 vdd vss sg13g2_buf_1
vs17 s17 vss {level*(slices>=17)}
xb17 t17 s17 vdd vss sg13g2_buf_1
vs18 s18 vss {level*(slices>=18)}
xb18 t18 s18 vdd vss sg13g2_buf_1
vs19 s19 vss {level*(slices>=19)}
xb19 t19 s19 vdd vss sg13g2_buf_1
vs20 s20 vss {level*(slices>=20)}
xb20 t20 s20 vdd vss sg13g2_buf_1
vs21 s21 vss {level*(slices>=21)}
xb21 t21 s21 vdd vss sg13g2_buf_1
vs22 s22 vss {level*(slices>=22)}
xb22 t22 s22 vdd vss sg13g2_buf_1
vs23 s23 vss {level*(slices>=23)}
xb23 t23 s23 vdd vss sg13g2_buf_1
vs24 s24 vss {level*(slices>=24)}
xb24 t24 s24 vdd vss sg13g2_buf_1
vs25 s25 vss {level*(slices>=25)}
xb25 t25 s25 vdd vss sg13g2_buf_1
vs26 s26 vss {level*(slices>=26)}
xb26 t26 s26 vdd vss sg13g2_buf_1
vs27 s27 vss {level*(slices>=27)}
xb27 t27 s27 vdd vss sg13g2_buf_1
vs28 s28 vss {level*(slices>=28)}
xb28 t28 s28 vdd vss sg13g2_buf_1
vs29 s29 vss {level*(slices>=29)}
xb29 t29 s29 vdd vss sg13g2_buf_1
vs30 s30 vss {level*(slices>=30)}
xb30 t30 s30 vdd vss sg13g2_buf_1
vs31 s31 vss {level*(slices>=31)}
xb31 t31 s31 vdd vss sg13g2_buf_1


* half and quarter slices
vsh sh vss {level*(half>0)}
xbh th sh vdd vss sg13g2_buf_1
vsq sq vss {level*(quarter>0)}
xbq tq sq vdd vss sg13g2_buf_1

.ends code_drivers
