.subckt next_stage inp inn vdd vss

* one more array, its slices off so the dummies carry its tails at 333 nA each
xarray inp inn vdum vdum
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vbn vbp vdum vdd vss gm_array
ibn vdd vbn 10.33u
xbn vbn vbn vss vss sg13_lv_nmos w=15.5u l=2u ng=31
ibp vbp vss 10.33u
xbp vbp vbp vdd vdd sg13_lv_pmos w=31u l=1u ng=31
edum vdum vss vdd vss 0.5

.ends next_stage
