.subckt bias EN QSEL1 QSEL2 QSEL3 QSEL5 QSEL10 VBN VBN_Q VBP_Q VBN_CMFB VCM VDUM VDDA VSS

* enable
* series switches take EN itself and the pulls take en_b or en_d, so every
* branch is open before a line is pulled to its rail
xen_inv en_b EN VDDA VSS sg13g2_inv_1
xen_buf en_d en_b VDDA VSS sg13g2_inv_1

* constant-gm core
xcore_pd pgate pgate VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=4 $ 4 units of 50 na, short l keeps pgate light
xcore_pm core_pm pgate VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=4 $ 1:1 with the diode
xcore_swm core_pm EN ngate VSS sg13_lv_nmos w=0.5u l=0.13u $ drain-side switch, its drop stays out of the loop
xcore_nd ngate ngate VSS VSS sg13_lv_nmos w=1u l=2u ng=2 $ 2 tail units at 100 na, weak inversion
xcore_sww pgate EN core_nw VSS sg13_lv_nmos w=0.5u l=0.13u $ drain-side switch
xcore_nw core_nw ngate degen VSS sg13_lv_nmos w=4u l=2u ng=8 $ 8 units, k = 4 against the diode
xcore_r degen VSS VSS rppd w=0.5u l=580u $ about 300 kohm, set for 1.00 ua in each reference at tt
xcore_pup pgate en_d VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ off state in power-down
xcore_pdn ngate en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off state in power-down

* start-up
* kick is held high in power-down, so the core starts at once when EN rises
xkick_pre kick en_d VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ precharge in power-down
xkick_up kick VDUM VDDA VDDA sg13_lv_pmos w=0.15u l=20u $ 1/30 of the vdum pair, about 30 na, keeps the kick alive on a supply ramp
xkick_sense kick ngate VSS VSS sg13_lv_nmos w=1u l=2u ng=2 $ sinks 0.2 ua once the core runs, far above the pull-up
xkick pgate kick kick_src VSS sg13_lv_nmos w=0.15u l=0.5u $ injects from pgate into ngate, with a small gate so that kick falls soon after the core runs
xkick_sw kick_src EN ngate VSS sg13_lv_nmos w=0.15u l=20u $ opens the kick path in power-down, and its length caps the kick below 1 ua

* vbn line
xvbn_src vbn_feed pgate VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=20 $ 20 units, 1 ua
xvbn_sw vbn_feed EN VBN VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch
xvbn_diode VBN VBN VSS VSS sg13_lv_nmos w=1.5u l=2u ng=3 $ 3 tail units, 333 na each
xvbn_pdn VBN en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ tails off in power-down

* vbn_cmfb line
xcmfb_src cmfb_feed pgate VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=20 $ 20 units, 1 ua
xcmfb_sw cmfb_feed EN VBN_CMFB VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch
xcmfb_diode VBN_CMFB VBN_CMFB VSS VSS sg13_lv_nmos w=1.5u l=2u ng=3 $ same density as vbn, so each cmfb tail pair feeds its p tails at 333 na
xcmfb_pdn VBN_CMFB en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ tails off in power-down

* q reference into the n diodes
xqn_src qn_feed pgate VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=40 $ 40 units, 2 ua, so the q diodes step finely at q 1
xqn_sw qn_feed EN VBN_Q VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch
xqn_pdn VBN_Q en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ tails off in power-down

* q reference out of the p diodes
* the cascode holds the sink drain near the core diode's vds, because a
* weak-inversion tail unit gains about 6 % of current for every 0.1 v of vds
xqp_sink qp_feed ngate VSS VSS sg13_lv_nmos w=10u l=2u ng=20 $ 20 units against 2 in the core diode, 2 ua
xqp_sw qp_casc EN qp_feed VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch
xqp_casc VBP_Q VCM qp_casc VSS sg13_lv_nmos w=1u l=0.5u $ source near 0.26 v at tt
xqp_pup VBP_Q en_d VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ tails off in power-down

* q select
xq1_inv q1_b QSEL1 VDDA VSS sg13g2_inv_1
xq2_inv q2_b QSEL2 VDDA VSS sg13g2_inv_1
xq3_inv q3_b QSEL3 VDDA VSS sg13g2_inv_1
xq5_inv q5_b QSEL5 VDDA VSS sg13g2_inv_1
xq10_inv q10_b QSEL10 VDDA VSS sg13g2_inv_1

* q diodes, n side
* each diode takes its current through one switch and senses its gate through
* another, so no switch drop reaches the tails and an idle diode loads no line
xqn1_diode qn1_d qn1_g VSS VSS sg13_lv_nmos w=2.5u l=2u ng=5 $ k = 5 tail units, q 1 centred over the corners with the arrays' losses
xqn1_feed VBN_Q QSEL1 qn1_d VSS sg13_lv_nmos w=1u l=0.13u $ carries the 2 ua
xqn1_sense VBN_Q QSEL1 qn1_g VSS sg13_lv_nmos w=0.3u l=0.13u $ gate only
xqn1_off qn1_g q1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ idle gate to vss

xqn2_diode qn2_d qn2_g VSS VSS sg13_lv_nmos w=6.5u l=2u ng=13 $ k = 13 tail units, q 2 centred over the corners with the arrays' losses
xqn2_feed VBN_Q QSEL2 qn2_d VSS sg13_lv_nmos w=1u l=0.13u $ carries the 2 ua
xqn2_sense VBN_Q QSEL2 qn2_g VSS sg13_lv_nmos w=0.3u l=0.13u $ gate only
xqn2_off qn2_g q2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ idle gate to vss

xqn3_diode qn3_d qn3_g VSS VSS sg13_lv_nmos w=11.5u l=2u ng=23 $ k = 23 tail units, q 3 centred over the corners with the arrays' losses
xqn3_feed VBN_Q QSEL3 qn3_d VSS sg13_lv_nmos w=1u l=0.13u $ carries the 2 ua
xqn3_sense VBN_Q QSEL3 qn3_g VSS sg13_lv_nmos w=0.3u l=0.13u $ gate only
xqn3_off qn3_g q3_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ idle gate to vss

xqn5_diode qn5_d qn5_g VSS VSS sg13_lv_nmos w=24u l=2u ng=48 $ k = 48 tail units, q 5 centred over the corners with the arrays' losses
xqn5_feed VBN_Q QSEL5 qn5_d VSS sg13_lv_nmos w=1u l=0.13u $ carries the 2 ua
xqn5_sense VBN_Q QSEL5 qn5_g VSS sg13_lv_nmos w=0.3u l=0.13u $ gate only
xqn5_off qn5_g q5_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ idle gate to vss

xqn10_diode qn10_d qn10_g VSS VSS sg13_lv_nmos w=62u l=2u ng=124 $ k = 124 tail units, q 10 centred over the corners with the arrays' losses
xqn10_feed VBN_Q QSEL10 qn10_d VSS sg13_lv_nmos w=1u l=0.13u $ carries the 2 ua
xqn10_sense VBN_Q QSEL10 qn10_g VSS sg13_lv_nmos w=0.3u l=0.13u $ gate only
xqn10_off qn10_g q10_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ idle gate to vss

* q diodes, p side
xqp1_diode qp1_d qp1_g VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5 $ k = 5 tail units, q 1 centred over the corners with the arrays' losses
xqp1_feed VBP_Q q1_b qp1_d VDDA sg13_lv_pmos w=1u l=0.13u $ carries the 2 ua
xqp1_sense VBP_Q q1_b qp1_g VDDA sg13_lv_pmos w=0.3u l=0.13u $ gate only
xqp1_off qp1_g QSEL1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ idle gate to vdda

xqp2_diode qp2_d qp2_g VDDA VDDA sg13_lv_pmos w=13u l=1u ng=13 $ k = 13 tail units, q 2 centred over the corners with the arrays' losses
xqp2_feed VBP_Q q2_b qp2_d VDDA sg13_lv_pmos w=1u l=0.13u $ carries the 2 ua
xqp2_sense VBP_Q q2_b qp2_g VDDA sg13_lv_pmos w=0.3u l=0.13u $ gate only
xqp2_off qp2_g QSEL2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ idle gate to vdda

xqp3_diode qp3_d qp3_g VDDA VDDA sg13_lv_pmos w=23u l=1u ng=23 $ k = 23 tail units, q 3 centred over the corners with the arrays' losses
xqp3_feed VBP_Q q3_b qp3_d VDDA sg13_lv_pmos w=1u l=0.13u $ carries the 2 ua
xqp3_sense VBP_Q q3_b qp3_g VDDA sg13_lv_pmos w=0.3u l=0.13u $ gate only
xqp3_off qp3_g QSEL3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ idle gate to vdda

xqp5_diode qp5_d qp5_g VDDA VDDA sg13_lv_pmos w=48u l=1u ng=48 $ k = 48 tail units, q 5 centred over the corners with the arrays' losses
xqp5_feed VBP_Q q5_b qp5_d VDDA sg13_lv_pmos w=1u l=0.13u $ carries the 2 ua
xqp5_sense VBP_Q q5_b qp5_g VDDA sg13_lv_pmos w=0.3u l=0.13u $ gate only
xqp5_off qp5_g QSEL5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ idle gate to vdda

xqp10_diode qp10_d qp10_g VDDA VDDA sg13_lv_pmos w=124u l=1u ng=124 $ k = 124 tail units, q 10 centred over the corners with the arrays' losses
xqp10_feed VBP_Q q10_b qp10_d VDDA sg13_lv_pmos w=1u l=0.13u $ carries the 2 ua
xqp10_sense VBP_Q q10_b qp10_g VDDA sg13_lv_pmos w=0.3u l=0.13u $ gate only
xqp10_off qp10_g QSEL10 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ idle gate to vdda

* vcm divider
* the rppd body puts about 0.3 pf on vcm, so a matching capacitor from vdda
* lets vcm follow a supply ramp instead of lagging it by 0.3 us
xvcm_top_sw vcm_top en_b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ series switch
xvcm_top vcm_top VCM VSS rppd w=0.5u l=2880u $ 1.5 mohm, 0.4 ua through the divider
xvcm_bot VCM vcm_bot VSS rppd w=0.5u l=2880u $ 1.5 mohm
xvcm_bot_sw vcm_bot EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch
xvcm_comp VDDA VCM cap_cmim w=14.8u l=14.8u $ 0.33 pf, equal to the divider's own load on vcm

* vcm keeper, power-down only
* class ab: a four-diode string puts keep_n a vgs above mid-supply and keep_p a vsg below it, and
* two followers eight times its size hold vcm there, so the tails' leakage through the held
* nodes (about 0.5 ua at fast_hot) is sourced with a small droop, while the quiescent current
* stays below the 46 na of a plain two-diode divider at tt
xkeep_top_sw keep_top EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ on in power-down
xkeep_pd keep_n keep_n keep_top VDDA sg13_lv_pmos w=0.15u l=16u $ 4 na string at tt
xkeep_nd keep_n keep_n keep_mid VSS sg13_lv_nmos w=0.8u l=16u $ wider than the bottom diode for its body effect, so vcm sits at mid-supply at tt
xkeep_pm keep_p keep_p keep_mid keep_mid sg13_lv_pmos w=0.15u l=16u $ well on its source, like its follower
xkeep_nb keep_p keep_p keep_bot VSS sg13_lv_nmos w=0.15u l=16u
xkeep_bot_sw keep_bot en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ on in power-down
xkeep_src_sw src_top EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ follower drains open while running
xkeep_src src_top keep_n VCM VSS sg13_lv_nmos w=6.4u l=16u $ 8 x xkeep_nd, sources the leakage
xkeep_snk snk_bot keep_p VCM VCM sg13_lv_pmos w=1.2u l=16u $ 8 x xkeep_pm
xkeep_snk_sw snk_bot en_b VSS VSS sg13_lv_nmos w=1u l=0.13u

* dummy drain pair
xdum_top_sw dum_top en_b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ series switch
xdum_p VDUM VDUM dum_top VDDA sg13_lv_pmos w=0.5u l=2u $ 0.86 ua, 95 kohm with the nmos
xdum_n VDUM VDUM dum_bot VSS sg13_lv_nmos w=0.5u l=16u $ long l sets vdum near vdda/2
xdum_sw dum_bot EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ series switch

* vdum held at vcm in power-down
* pulling vdum to a rail turns the dummy channels on or off under their gates, and that charge
* lifted the integrating nodes and vcm by about 90 mv at tt, which the keeper took 10 us to undo
xdum_holdn VDUM en_b VCM VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum size, no dc across it while on
xdum_holdp VDUM en_d VCM VDDA sg13_lv_pmos w=0.3u l=0.13u

.ends
