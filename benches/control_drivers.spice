.subckt bias_drivers enable en qsel1 qsel2 qsel3 qsel5 qsel10 vdd vss params: q=2 level=1.2

xben en enable vdd vss sg13g2_buf_1

* q select, one line high
vqs1 qs1 vss {level*(q==1)}
xbq1 qsel1 qs1 vdd vss sg13g2_buf_1
vqs2 qs2 vss {level*(q==2)}
xbq2 qsel2 qs2 vdd vss sg13g2_buf_1
vqs3 qs3 vss {level*(q==3)}
xbq3 qsel3 qs3 vdd vss sg13g2_buf_1
vqs5 qs5 vss {level*(q==5)}
xbq5 qsel5 qs5 vdd vss sg13g2_buf_1
vqs10 qs10 vss {level*(q==10)}
xbq10 qsel10 qs10 vdd vss sg13g2_buf_1

.ends bias_drivers

.subckt slicer_drivers sen sfall trim4 trim3 trim2 trim1 trim0 vdd vss params: sense=0 level=1.2

vse se vss {level*(sense>0)}
xbse sen se vdd vss sg13g2_buf_1
xbsf sfall vss vdd vss sg13g2_buf_1

* trim at zero
xbtr4 trim4 vss vdd vss sg13g2_buf_1
xbtr3 trim3 vss vdd vss sg13g2_buf_1
xbtr2 trim2 vss vdd vss sg13g2_buf_1
xbtr1 trim1 vss vdd vss sg13g2_buf_1
xbtr0 trim0 vss vdd vss sg13g2_buf_1

.ends slicer_drivers

.subckt control_drivers enable en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall
+ trim4 trim3 trim2 trim1 trim0 vdd vss params: q=2 level=1.2

xbias enable en qsel1 qsel2 qsel3 qsel5 qsel10 vdd vss bias_drivers q={q} level={level}

* no reference and the slicer idle, as outside a search
xbrf ref vss vdd vss sg13g2_buf_1
xslicer sen sfall trim4 trim3 trim2 trim1 trim0 vdd vss slicer_drivers sense=0 level={level}

.ends control_drivers
