trim
.include circuits/fine_slice.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-3 abstol=1e-10 klu noinit

* supply, common mode and clock
vpwr vpwr 0 {vdd}
xvcm vcmraw vpwr 0 vcm
* buffered, so that the kickback of all the comparators does not move vcm
evcm vcm 0 vcmraw 0 1
vclock clock 0 pulse(0 {vdd} 0.1n 50p 50p 5n 10n)

* 22 comparators and 3 fine slices (j=7), each with its own input, code and cal
* trim bit b of slot k is set by vtrimbit(6k+b)
* the nodesets on tail, latch and sr latch spare the operating point a long gmin search

vin0 sp0 vcm dc 0
ein0 sn0 vcm sp0 vcm -1
rinp0 sp0 inp0 100
rinn0 sn0 inn0 100
rclk0 clock clk0 50
vcalslot0 cal0 0 dc 0
vtrimbit5 trimbit5 0 dc 0
vtrimbit4 trimbit4 0 dc 0
vtrimbit3 trimbit3 0 dc 0
vtrimbit2 trimbit2 0 dc 0
vtrimbit1 trimbit1 0 dc 0
vtrimbit0 trimbit0 0 dc 0
x0 inp0 inn0 clk0 cal0 outp0 outn0 valid0 dp0 dn0 trimbit5 trimbit4 trimbit3 trimbit2 trimbit1 trimbit0 vpwr 0 cmp
.nodeset v(x0.tail)=0.2 v(x0.latp)={vdd} v(x0.latn)={vdd} v(outp0)=0 v(outn0)={vdd}

vin1 sp1 vcm dc 0
ein1 sn1 vcm sp1 vcm -1
rinp1 sp1 inp1 100
rinn1 sn1 inn1 100
rclk1 clock clk1 50
vcalslot1 cal1 0 dc 0
vtrimbit11 trimbit11 0 dc 0
vtrimbit10 trimbit10 0 dc 0
vtrimbit9 trimbit9 0 dc 0
vtrimbit8 trimbit8 0 dc 0
vtrimbit7 trimbit7 0 dc 0
vtrimbit6 trimbit6 0 dc 0
x1 inp1 inn1 clk1 cal1 outp1 outn1 valid1 dp1 dn1 trimbit11 trimbit10 trimbit9 trimbit8 trimbit7 trimbit6 vpwr 0 cmp
.nodeset v(x1.tail)=0.2 v(x1.latp)={vdd} v(x1.latn)={vdd} v(outp1)=0 v(outn1)={vdd}

vin2 sp2 vcm dc 0
ein2 sn2 vcm sp2 vcm -1
rinp2 sp2 inp2 100
rinn2 sn2 inn2 100
rclk2 clock clk2 50
vcalslot2 cal2 0 dc 0
vtrimbit17 trimbit17 0 dc 0
vtrimbit16 trimbit16 0 dc 0
vtrimbit15 trimbit15 0 dc 0
vtrimbit14 trimbit14 0 dc 0
vtrimbit13 trimbit13 0 dc 0
vtrimbit12 trimbit12 0 dc 0
x2 inp2 inn2 clk2 cal2 outp2 outn2 valid2 dp2 dn2 trimbit17 trimbit16 trimbit15 trimbit14 trimbit13 trimbit12 vpwr 0 cmp
.nodeset v(x2.tail)=0.2 v(x2.latp)={vdd} v(x2.latn)={vdd} v(outp2)=0 v(outn2)={vdd}

vin3 sp3 vcm dc 0
ein3 sn3 vcm sp3 vcm -1
rinp3 sp3 inp3 100
rinn3 sn3 inn3 100
rclk3 clock clk3 50
vcalslot3 cal3 0 dc 0
vtrimbit23 trimbit23 0 dc 0
vtrimbit22 trimbit22 0 dc 0
vtrimbit21 trimbit21 0 dc 0
vtrimbit20 trimbit20 0 dc 0
vtrimbit19 trimbit19 0 dc 0
vtrimbit18 trimbit18 0 dc 0
x3 inp3 inn3 clk3 cal3 outp3 outn3 valid3 dp3 dn3 trimbit23 trimbit22 trimbit21 trimbit20 trimbit19 trimbit18 vpwr 0 cmp
.nodeset v(x3.tail)=0.2 v(x3.latp)={vdd} v(x3.latn)={vdd} v(outp3)=0 v(outn3)={vdd}

vin4 sp4 vcm dc 0
ein4 sn4 vcm sp4 vcm -1
rinp4 sp4 inp4 100
rinn4 sn4 inn4 100
rclk4 clock clk4 50
vcalslot4 cal4 0 dc 0
vtrimbit29 trimbit29 0 dc 0
vtrimbit28 trimbit28 0 dc 0
vtrimbit27 trimbit27 0 dc 0
vtrimbit26 trimbit26 0 dc 0
vtrimbit25 trimbit25 0 dc 0
vtrimbit24 trimbit24 0 dc 0
x4 inp4 inn4 clk4 cal4 outp4 outn4 valid4 dp4 dn4 trimbit29 trimbit28 trimbit27 trimbit26 trimbit25 trimbit24 vpwr 0 cmp
.nodeset v(x4.tail)=0.2 v(x4.latp)={vdd} v(x4.latn)={vdd} v(outp4)=0 v(outn4)={vdd}

vin5 sp5 vcm dc 0
ein5 sn5 vcm sp5 vcm -1
rinp5 sp5 inp5 100
rinn5 sn5 inn5 100
rclk5 clock clk5 50
vcalslot5 cal5 0 dc 0
vtrimbit35 trimbit35 0 dc 0
vtrimbit34 trimbit34 0 dc 0
vtrimbit33 trimbit33 0 dc 0
vtrimbit32 trimbit32 0 dc 0
vtrimbit31 trimbit31 0 dc 0
vtrimbit30 trimbit30 0 dc 0
x5 inp5 inn5 clk5 cal5 outp5 outn5 valid5 dp5 dn5 trimbit35 trimbit34 trimbit33 trimbit32 trimbit31 trimbit30 vpwr 0 cmp
.nodeset v(x5.tail)=0.2 v(x5.latp)={vdd} v(x5.latn)={vdd} v(outp5)=0 v(outn5)={vdd}

vin6 sp6 vcm dc 0
ein6 sn6 vcm sp6 vcm -1
rinp6 sp6 inp6 100
rinn6 sn6 inn6 100
rclk6 clock clk6 50
vcalslot6 cal6 0 dc 0
vtrimbit41 trimbit41 0 dc 0
vtrimbit40 trimbit40 0 dc 0
vtrimbit39 trimbit39 0 dc 0
vtrimbit38 trimbit38 0 dc 0
vtrimbit37 trimbit37 0 dc 0
vtrimbit36 trimbit36 0 dc 0
x6 inp6 inn6 clk6 cal6 outp6 outn6 valid6 dp6 dn6 trimbit41 trimbit40 trimbit39 trimbit38 trimbit37 trimbit36 vpwr 0 cmp
.nodeset v(x6.tail)=0.2 v(x6.latp)={vdd} v(x6.latn)={vdd} v(outp6)=0 v(outn6)={vdd}

vin7 sp7 vcm dc 0
ein7 sn7 vcm sp7 vcm -1
rinp7 sp7 inp7 100
rinn7 sn7 inn7 100
rclk7 clock clk7 50
vcalslot7 cal7 0 dc 0
vtrimbit47 trimbit47 0 dc 0
vtrimbit46 trimbit46 0 dc 0
vtrimbit45 trimbit45 0 dc 0
vtrimbit44 trimbit44 0 dc 0
vtrimbit43 trimbit43 0 dc 0
vtrimbit42 trimbit42 0 dc 0
x7 inp7 inn7 clk7 cal7 outp7 outn7 valid7 dp7 dn7 trimbit47 trimbit46 trimbit45 trimbit44 trimbit43 trimbit42 vpwr 0 cmp
.nodeset v(x7.tail)=0.2 v(x7.latp)={vdd} v(x7.latn)={vdd} v(outp7)=0 v(outn7)={vdd}

vin8 sp8 vcm dc 0
ein8 sn8 vcm sp8 vcm -1
rinp8 sp8 inp8 100
rinn8 sn8 inn8 100
rclk8 clock clk8 50
vcalslot8 cal8 0 dc 0
vtrimbit53 trimbit53 0 dc 0
vtrimbit52 trimbit52 0 dc 0
vtrimbit51 trimbit51 0 dc 0
vtrimbit50 trimbit50 0 dc 0
vtrimbit49 trimbit49 0 dc 0
vtrimbit48 trimbit48 0 dc 0
x8 inp8 inn8 clk8 cal8 outp8 outn8 valid8 dp8 dn8 trimbit53 trimbit52 trimbit51 trimbit50 trimbit49 trimbit48 vpwr 0 cmp
.nodeset v(x8.tail)=0.2 v(x8.latp)={vdd} v(x8.latn)={vdd} v(outp8)=0 v(outn8)={vdd}

vin9 sp9 vcm dc 0
ein9 sn9 vcm sp9 vcm -1
rinp9 sp9 inp9 100
rinn9 sn9 inn9 100
rclk9 clock clk9 50
vcalslot9 cal9 0 dc 0
vtrimbit59 trimbit59 0 dc 0
vtrimbit58 trimbit58 0 dc 0
vtrimbit57 trimbit57 0 dc 0
vtrimbit56 trimbit56 0 dc 0
vtrimbit55 trimbit55 0 dc 0
vtrimbit54 trimbit54 0 dc 0
x9 inp9 inn9 clk9 cal9 outp9 outn9 valid9 dp9 dn9 trimbit59 trimbit58 trimbit57 trimbit56 trimbit55 trimbit54 vpwr 0 cmp
.nodeset v(x9.tail)=0.2 v(x9.latp)={vdd} v(x9.latn)={vdd} v(outp9)=0 v(outn9)={vdd}

vin10 sp10 vcm dc 0
ein10 sn10 vcm sp10 vcm -1
rinp10 sp10 inp10 100
rinn10 sn10 inn10 100
rclk10 clock clk10 50
vcalslot10 cal10 0 dc 0
vtrimbit65 trimbit65 0 dc 0
vtrimbit64 trimbit64 0 dc 0
vtrimbit63 trimbit63 0 dc 0
vtrimbit62 trimbit62 0 dc 0
vtrimbit61 trimbit61 0 dc 0
vtrimbit60 trimbit60 0 dc 0
x10 inp10 inn10 clk10 cal10 outp10 outn10 valid10 dp10 dn10 trimbit65 trimbit64 trimbit63 trimbit62 trimbit61 trimbit60 vpwr 0 cmp
.nodeset v(x10.tail)=0.2 v(x10.latp)={vdd} v(x10.latn)={vdd} v(outp10)=0 v(outn10)={vdd}

vin11 sp11 vcm dc 0
ein11 sn11 vcm sp11 vcm -1
rinp11 sp11 inp11 100
rinn11 sn11 inn11 100
rclk11 clock clk11 50
vcalslot11 cal11 0 dc 0
vtrimbit71 trimbit71 0 dc 0
vtrimbit70 trimbit70 0 dc 0
vtrimbit69 trimbit69 0 dc 0
vtrimbit68 trimbit68 0 dc 0
vtrimbit67 trimbit67 0 dc 0
vtrimbit66 trimbit66 0 dc 0
x11 inp11 inn11 clk11 cal11 outp11 outn11 valid11 dp11 dn11 trimbit71 trimbit70 trimbit69 trimbit68 trimbit67 trimbit66 vpwr 0 cmp
.nodeset v(x11.tail)=0.2 v(x11.latp)={vdd} v(x11.latn)={vdd} v(outp11)=0 v(outn11)={vdd}

vin12 sp12 vcm dc 0
ein12 sn12 vcm sp12 vcm -1
rinp12 sp12 inp12 100
rinn12 sn12 inn12 100
rclk12 clock clk12 50
vcalslot12 cal12 0 dc 0
vtrimbit77 trimbit77 0 dc 0
vtrimbit76 trimbit76 0 dc 0
vtrimbit75 trimbit75 0 dc 0
vtrimbit74 trimbit74 0 dc 0
vtrimbit73 trimbit73 0 dc 0
vtrimbit72 trimbit72 0 dc 0
x12 inp12 inn12 clk12 cal12 outp12 outn12 valid12 dp12 dn12 trimbit77 trimbit76 trimbit75 trimbit74 trimbit73 trimbit72 vpwr 0 cmp
.nodeset v(x12.tail)=0.2 v(x12.latp)={vdd} v(x12.latn)={vdd} v(outp12)=0 v(outn12)={vdd}

vin13 sp13 vcm dc 0
ein13 sn13 vcm sp13 vcm -1
rinp13 sp13 inp13 100
rinn13 sn13 inn13 100
rclk13 clock clk13 50
vcalslot13 cal13 0 dc 0
vtrimbit83 trimbit83 0 dc 0
vtrimbit82 trimbit82 0 dc 0
vtrimbit81 trimbit81 0 dc 0
vtrimbit80 trimbit80 0 dc 0
vtrimbit79 trimbit79 0 dc 0
vtrimbit78 trimbit78 0 dc 0
x13 inp13 inn13 clk13 cal13 outp13 outn13 valid13 dp13 dn13 trimbit83 trimbit82 trimbit81 trimbit80 trimbit79 trimbit78 vpwr 0 cmp
.nodeset v(x13.tail)=0.2 v(x13.latp)={vdd} v(x13.latn)={vdd} v(outp13)=0 v(outn13)={vdd}

vin14 sp14 vcm dc 0
ein14 sn14 vcm sp14 vcm -1
rinp14 sp14 inp14 100
rinn14 sn14 inn14 100
rclk14 clock clk14 50
vcalslot14 cal14 0 dc 0
vtrimbit89 trimbit89 0 dc 0
vtrimbit88 trimbit88 0 dc 0
vtrimbit87 trimbit87 0 dc 0
vtrimbit86 trimbit86 0 dc 0
vtrimbit85 trimbit85 0 dc 0
vtrimbit84 trimbit84 0 dc 0
x14 inp14 inn14 clk14 cal14 outp14 outn14 valid14 dp14 dn14 trimbit89 trimbit88 trimbit87 trimbit86 trimbit85 trimbit84 vpwr 0 cmp
.nodeset v(x14.tail)=0.2 v(x14.latp)={vdd} v(x14.latn)={vdd} v(outp14)=0 v(outn14)={vdd}

vin15 sp15 vcm dc 0
ein15 sn15 vcm sp15 vcm -1
rinp15 sp15 inp15 100
rinn15 sn15 inn15 100
rclk15 clock clk15 50
vcalslot15 cal15 0 dc 0
vtrimbit95 trimbit95 0 dc 0
vtrimbit94 trimbit94 0 dc 0
vtrimbit93 trimbit93 0 dc 0
vtrimbit92 trimbit92 0 dc 0
vtrimbit91 trimbit91 0 dc 0
vtrimbit90 trimbit90 0 dc 0
x15 inp15 inn15 clk15 cal15 outp15 outn15 valid15 dp15 dn15 trimbit95 trimbit94 trimbit93 trimbit92 trimbit91 trimbit90 vpwr 0 cmp
.nodeset v(x15.tail)=0.2 v(x15.latp)={vdd} v(x15.latn)={vdd} v(outp15)=0 v(outn15)={vdd}

vin16 sp16 vcm dc 0
ein16 sn16 vcm sp16 vcm -1
rinp16 sp16 inp16 100
rinn16 sn16 inn16 100
rclk16 clock clk16 50
vcalslot16 cal16 0 dc 0
vtrimbit101 trimbit101 0 dc 0
vtrimbit100 trimbit100 0 dc 0
vtrimbit99 trimbit99 0 dc 0
vtrimbit98 trimbit98 0 dc 0
vtrimbit97 trimbit97 0 dc 0
vtrimbit96 trimbit96 0 dc 0
x16 inp16 inn16 clk16 cal16 outp16 outn16 valid16 dp16 dn16 trimbit101 trimbit100 trimbit99 trimbit98 trimbit97 trimbit96 vpwr 0 cmp
.nodeset v(x16.tail)=0.2 v(x16.latp)={vdd} v(x16.latn)={vdd} v(outp16)=0 v(outn16)={vdd}

vin17 sp17 vcm dc 0
ein17 sn17 vcm sp17 vcm -1
rinp17 sp17 inp17 100
rinn17 sn17 inn17 100
rclk17 clock clk17 50
vcalslot17 cal17 0 dc 0
vtrimbit107 trimbit107 0 dc 0
vtrimbit106 trimbit106 0 dc 0
vtrimbit105 trimbit105 0 dc 0
vtrimbit104 trimbit104 0 dc 0
vtrimbit103 trimbit103 0 dc 0
vtrimbit102 trimbit102 0 dc 0
x17 inp17 inn17 clk17 cal17 outp17 outn17 valid17 dp17 dn17 trimbit107 trimbit106 trimbit105 trimbit104 trimbit103 trimbit102 vpwr 0 cmp
.nodeset v(x17.tail)=0.2 v(x17.latp)={vdd} v(x17.latn)={vdd} v(outp17)=0 v(outn17)={vdd}

vin18 sp18 vcm dc 0
ein18 sn18 vcm sp18 vcm -1
rinp18 sp18 inp18 100
rinn18 sn18 inn18 100
rclk18 clock clk18 50
vcalslot18 cal18 0 dc 0
vtrimbit113 trimbit113 0 dc 0
vtrimbit112 trimbit112 0 dc 0
vtrimbit111 trimbit111 0 dc 0
vtrimbit110 trimbit110 0 dc 0
vtrimbit109 trimbit109 0 dc 0
vtrimbit108 trimbit108 0 dc 0
x18 inp18 inn18 clk18 cal18 outp18 outn18 valid18 dp18 dn18 trimbit113 trimbit112 trimbit111 trimbit110 trimbit109 trimbit108 vpwr 0 cmp
.nodeset v(x18.tail)=0.2 v(x18.latp)={vdd} v(x18.latn)={vdd} v(outp18)=0 v(outn18)={vdd}

vin19 sp19 vcm dc 0
ein19 sn19 vcm sp19 vcm -1
rinp19 sp19 inp19 100
rinn19 sn19 inn19 100
rclk19 clock clk19 50
vcalslot19 cal19 0 dc 0
vtrimbit119 trimbit119 0 dc 0
vtrimbit118 trimbit118 0 dc 0
vtrimbit117 trimbit117 0 dc 0
vtrimbit116 trimbit116 0 dc 0
vtrimbit115 trimbit115 0 dc 0
vtrimbit114 trimbit114 0 dc 0
x19 inp19 inn19 clk19 cal19 outp19 outn19 valid19 dp19 dn19 trimbit119 trimbit118 trimbit117 trimbit116 trimbit115 trimbit114 vpwr 0 cmp
.nodeset v(x19.tail)=0.2 v(x19.latp)={vdd} v(x19.latn)={vdd} v(outp19)=0 v(outn19)={vdd}

vin20 sp20 vcm dc 0
ein20 sn20 vcm sp20 vcm -1
rinp20 sp20 inp20 100
rinn20 sn20 inn20 100
rclk20 clock clk20 50
vcalslot20 cal20 0 dc 0
vtrimbit125 trimbit125 0 dc 0
vtrimbit124 trimbit124 0 dc 0
vtrimbit123 trimbit123 0 dc 0
vtrimbit122 trimbit122 0 dc 0
vtrimbit121 trimbit121 0 dc 0
vtrimbit120 trimbit120 0 dc 0
x20 inp20 inn20 clk20 cal20 outp20 outn20 valid20 dp20 dn20 trimbit125 trimbit124 trimbit123 trimbit122 trimbit121 trimbit120 vpwr 0 cmp
.nodeset v(x20.tail)=0.2 v(x20.latp)={vdd} v(x20.latn)={vdd} v(outp20)=0 v(outn20)={vdd}

vin21 sp21 vcm dc 0
ein21 sn21 vcm sp21 vcm -1
rinp21 sp21 inp21 100
rinn21 sn21 inn21 100
rclk21 clock clk21 50
vcalslot21 cal21 0 dc 0
vtrimbit131 trimbit131 0 dc 0
vtrimbit130 trimbit130 0 dc 0
vtrimbit129 trimbit129 0 dc 0
vtrimbit128 trimbit128 0 dc 0
vtrimbit127 trimbit127 0 dc 0
vtrimbit126 trimbit126 0 dc 0
x21 inp21 inn21 clk21 cal21 outp21 outn21 valid21 dp21 dn21 trimbit131 trimbit130 trimbit129 trimbit128 trimbit127 trimbit126 vpwr 0 cmp
.nodeset v(x21.tail)=0.2 v(x21.latp)={vdd} v(x21.latn)={vdd} v(outp21)=0 v(outn21)={vdd}

vin22 sp22 vcm dc 0
ein22 sn22 vcm sp22 vcm -1
rinp22 sp22 inp22 100
rinn22 sn22 inn22 100
rclk22 clock clk22 50
vcalslot22 cal22 0 dc 0
vtrimbit137 trimbit137 0 dc 0
vtrimbit136 trimbit136 0 dc 0
vtrimbit135 trimbit135 0 dc 0
vtrimbit134 trimbit134 0 dc 0
vtrimbit133 trimbit133 0 dc 0
vtrimbit132 trimbit132 0 dc 0
x22 inp22 inn22 clk22 cal22 outp22 outn22 valid22 trimbit137 trimbit136 trimbit135 trimbit134 trimbit133 trimbit132 vpwr 0 fine_slice j=7
.nodeset v(x22.xcmp.tail)=0.2 v(x22.xcmp.latp)={vdd} v(x22.xcmp.latn)={vdd} v(outp22)=0 v(outn22)={vdd}

vin23 sp23 vcm dc 0
ein23 sn23 vcm sp23 vcm -1
rinp23 sp23 inp23 100
rinn23 sn23 inn23 100
rclk23 clock clk23 50
vcalslot23 cal23 0 dc 0
vtrimbit143 trimbit143 0 dc 0
vtrimbit142 trimbit142 0 dc 0
vtrimbit141 trimbit141 0 dc 0
vtrimbit140 trimbit140 0 dc 0
vtrimbit139 trimbit139 0 dc 0
vtrimbit138 trimbit138 0 dc 0
x23 inp23 inn23 clk23 cal23 outp23 outn23 valid23 trimbit143 trimbit142 trimbit141 trimbit140 trimbit139 trimbit138 vpwr 0 fine_slice j=7
.nodeset v(x23.xcmp.tail)=0.2 v(x23.xcmp.latp)={vdd} v(x23.xcmp.latn)={vdd} v(outp23)=0 v(outn23)={vdd}

vin24 sp24 vcm dc 0
ein24 sn24 vcm sp24 vcm -1
rinp24 sp24 inp24 100
rinn24 sn24 inn24 100
rclk24 clock clk24 50
vcalslot24 cal24 0 dc 0
vtrimbit149 trimbit149 0 dc 0
vtrimbit148 trimbit148 0 dc 0
vtrimbit147 trimbit147 0 dc 0
vtrimbit146 trimbit146 0 dc 0
vtrimbit145 trimbit145 0 dc 0
vtrimbit144 trimbit144 0 dc 0
x24 inp24 inn24 clk24 cal24 outp24 outn24 valid24 trimbit149 trimbit148 trimbit147 trimbit146 trimbit145 trimbit144 vpwr 0 fine_slice j=7
.nodeset v(x24.xcmp.tail)=0.2 v(x24.xcmp.latp)={vdd} v(x24.xcmp.latn)={vdd} v(outp24)=0 v(outn24)={vdd}

.control
save vpwr outp0 x0.latp x0.latn outp1 x1.latp x1.latn outp2 x2.latp x2.latn outp3 x3.latp x3.latn outp4 x4.latp x4.latn outp5 x5.latp x5.latn outp6 x6.latp x6.latn outp7 x7.latp x7.latn outp8 x8.latp x8.latn outp9 x9.latp x9.latn outp10 x10.latp x10.latn outp11 x11.latp x11.latn outp12 x12.latp x12.latn outp13 x13.latp x13.latn outp14 x14.latp x14.latn outp15 x15.latp x15.latn outp16 x16.latp x16.latn outp17 x17.latp x17.latn outp18 x18.latp x18.latn outp19 x19.latp x19.latn outp20 x20.latp x20.latn outp21 x21.latp x21.latn outp22 x22.xcmp.latp x22.xcmp.latn outp23 x23.xcmp.latp x23.xcmp.latn outp24 x24.xcmp.latp x24.xcmp.latn

* thresholds in volts: codes 0 to 63, code 32 and 31 with cal, then the fine slice at codes 0, 32, 63
setplot const
let count = 25
let result = vector(69)*0
let done = vector(69)*0
* what each slot measures in each of the three batches
let table = vector(75)*0
let table[1] = 3
let table[2] = 6
let table[3] = 9
let table[4] = 12
let table[5] = 15
let table[6] = 18
let table[7] = 21
let table[8] = 24
let table[9] = 27
let table[10] = 30
let table[11] = 33
let table[12] = 36
let table[13] = 39
let table[14] = 42
let table[15] = 45
let table[16] = 48
let table[17] = 51
let table[18] = 54
let table[19] = 57
let table[20] = 60
let table[21] = 63
let table[22] = 66
let table[23] = 67
let table[24] = 68
let table[25] = 1
let table[26] = 4
let table[27] = 7
let table[28] = 10
let table[29] = 13
let table[30] = 16
let table[31] = 19
let table[32] = 22
let table[33] = 25
let table[34] = 28
let table[35] = 31
let table[36] = 34
let table[37] = 37
let table[38] = 40
let table[39] = 43
let table[40] = 46
let table[41] = 49
let table[42] = 52
let table[43] = 55
let table[44] = 58
let table[45] = 61
let table[46] = 64
let table[47] = 66
let table[48] = 67
let table[49] = 68
let table[50] = 2
let table[51] = 5
let table[52] = 8
let table[53] = 11
let table[54] = 14
let table[55] = 17
let table[56] = 20
let table[57] = 23
let table[58] = 26
let table[59] = 29
let table[60] = 32
let table[61] = 35
let table[62] = 38
let table[63] = 41
let table[64] = 44
let table[65] = 47
let table[66] = 50
let table[67] = 53
let table[68] = 56
let table[69] = 59
let table[70] = 62
let table[71] = 65
let table[72] = 66
let table[73] = 67
let table[74] = 68
let item = vector(25)*0
let guess = vector(25)*0
let reach = vector(25)*0
let lo = vector(25)*0
let hi = vector(25)*0
let tlo = vector(25)*0
let thi = vector(25)*0
let knownlo = vector(25)*0
let knownhi = vector(25)*0
let probe = vector(25)*0
let start = vector(25)*0
let tau = vector(25)*0
let xlast = vector(25)*0
let tlast = vector(25)*0
let slast = vector(25)*0
let xprev = vector(25)*0
let tprev = vector(25)*0
let sprev = vector(25)*0
let qearly = vector(25)*0
let qend = vector(25)*0
let outend = vector(25)*0
let supply = @vpwr[dc]
let batch = 0
setplot

while batch < 3

  * codes, cal and first guesses
  let k = 0
  while k < count
    let m = table[batch*25 + k]
    let item[k] = m
    let code = m
    let calon = 0
    if m = 64 | m = 65
      let code = 96 - m
      let calon = 1
    end
    if m > 65
      let code = 32*(m - 66) - (m gt 67)
    end
    let b = 5
    while b >= 0
      let level = supply*(floor(code/2^b) - 2*floor(code/2^(b + 1)))
      let bit = 6*k + b
      alter vtrimbit$&bit dc = $&level
      let b = b - 1
    end
    let level = supply*calon
    alter vcalslot$&k dc = $&level
    if batch = 0
      * the step grows with the supply through I/gm, about 1.4 mV at 1.08 V
      let slope = 1.39e-3 + 1.56e-3*(supply - 1.08)
      let guess[k] = slope*(code - 31.5)
      * Cbi lowers the bank gain most on its own side (to 0.78 and 0.89 of cmp alone)
      if m > 65
        let gain = 0.887
        if code < 32
          let gain = 0.78
        end
        let guess[k] = slope*(0.5 + 18.40 + gain*(code - 32))
      end
      let reach[k] = 0.004
    else
      * from the neighbours found in the first batch, less half a step with cal
      let below = 3*floor(code/3)
      let above = below + 3
      let guess[k] = result[below] + (code - below)*(result[above] - result[below])/3
      if calon
        let guess[k] = guess[k] - (result[above] - result[below])/6
      end
      let reach[k] = 0.0003
      * the fine slots repeat the first batch, as a check
      if m > 65
        let guess[k] = result[m]
      end
    end
    let knownlo[k] = 0
    let knownhi[k] = 0
    let tau[k] = 50e-12
    let k = k + 1
  end

  let iteration = 0
  let iterations = 4
  if batch = 0
    let iterations = 6
  end
  while iteration < iterations

    * probe: the guess, then outward steps that double until the threshold is
    * bracketed, then a secant through the last two probes on the extrapolated
    * latch difference, stepping past its zero when the probes stay on one side
    let k = 0
    while k < count
      let x = guess[k]
      if knownlo[k] = 0 & knownhi[k] = 1
        let x = hi[k] - reach[k]
        let reach[k] = 2*reach[k]
      end
      if knownlo[k] = 1 & knownhi[k] = 0
        let x = lo[k] + reach[k]
        let reach[k] = 2*reach[k]
      end
      if knownlo[k] = 1 & knownhi[k] = 1
        let x = (lo[k] + hi[k])/2
        let h1 = slast[k]*exp(-(tlast[k] - 0.4e-9)/tau[k])
        let h2 = sprev[k]*exp(-(tprev[k] - 0.4e-9)/tau[k])
        let y = xlast[k] - h1*(xlast[k] - xprev[k])/(h1 - h2)
        if y >= lo[k] & y <= hi[k]
          let x = y
          if slast[k] = sprev[k]
            let x = y - slast[k]*max(2.5e-05, abs(y - xlast[k])/2)
          end
          if abs(y - xlast[k]) < 5e-05
            let x = y - slast[k]*2.5e-05
          end
          * keep the probe half a straddle inside the bracket
          let x = max(lo[k] + 2.5e-05, min(hi[k] - 2.5e-05, x))
        end
      end
      let probe[k] = x
      let half = x/2
      alter vin$&k dc = $&half
      let k = k + 1
    end
    tran 20p 1.2n

    * time at which the latch difference reaches 5 % of vdd, and the regeneration
    * time constant from there to 50 %. Extrapolated back along that exponential
    * growth the difference is close to linear in the input near the threshold.
    let low = 0.05*v(vpwr)[0]
    let high = 0.5*v(vpwr)[0]
    let last = length(time) - 1
    let early = floor(mean(time lt 0.8999999999999999e-9)*length(time) + 0.5)
    let k = 0
    while k < count
      if k = 0
        let difference = v(x0.latp) - v(x0.latn)
        let outcopy = v(outp0)
      end
      if k = 1
        let difference = v(x1.latp) - v(x1.latn)
        let outcopy = v(outp1)
      end
      if k = 2
        let difference = v(x2.latp) - v(x2.latn)
        let outcopy = v(outp2)
      end
      if k = 3
        let difference = v(x3.latp) - v(x3.latn)
        let outcopy = v(outp3)
      end
      if k = 4
        let difference = v(x4.latp) - v(x4.latn)
        let outcopy = v(outp4)
      end
      if k = 5
        let difference = v(x5.latp) - v(x5.latn)
        let outcopy = v(outp5)
      end
      if k = 6
        let difference = v(x6.latp) - v(x6.latn)
        let outcopy = v(outp6)
      end
      if k = 7
        let difference = v(x7.latp) - v(x7.latn)
        let outcopy = v(outp7)
      end
      if k = 8
        let difference = v(x8.latp) - v(x8.latn)
        let outcopy = v(outp8)
      end
      if k = 9
        let difference = v(x9.latp) - v(x9.latn)
        let outcopy = v(outp9)
      end
      if k = 10
        let difference = v(x10.latp) - v(x10.latn)
        let outcopy = v(outp10)
      end
      if k = 11
        let difference = v(x11.latp) - v(x11.latn)
        let outcopy = v(outp11)
      end
      if k = 12
        let difference = v(x12.latp) - v(x12.latn)
        let outcopy = v(outp12)
      end
      if k = 13
        let difference = v(x13.latp) - v(x13.latn)
        let outcopy = v(outp13)
      end
      if k = 14
        let difference = v(x14.latp) - v(x14.latn)
        let outcopy = v(outp14)
      end
      if k = 15
        let difference = v(x15.latp) - v(x15.latn)
        let outcopy = v(outp15)
      end
      if k = 16
        let difference = v(x16.latp) - v(x16.latn)
        let outcopy = v(outp16)
      end
      if k = 17
        let difference = v(x17.latp) - v(x17.latn)
        let outcopy = v(outp17)
      end
      if k = 18
        let difference = v(x18.latp) - v(x18.latn)
        let outcopy = v(outp18)
      end
      if k = 19
        let difference = v(x19.latp) - v(x19.latn)
        let outcopy = v(outp19)
      end
      if k = 20
        let difference = v(x20.latp) - v(x20.latn)
        let outcopy = v(outp20)
      end
      if k = 21
        let difference = v(x21.latp) - v(x21.latn)
        let outcopy = v(outp21)
      end
      if k = 22
        let difference = v(x22.xcmp.latp) - v(x22.xcmp.latn)
        let outcopy = v(outp22)
      end
      if k = 23
        let difference = v(x23.xcmp.latp) - v(x23.xcmp.latn)
        let outcopy = v(outp23)
      end
      if k = 24
        let difference = v(x24.xcmp.latp) - v(x24.xcmp.latn)
        let outcopy = v(outp24)
      end
      let size = abs(difference)
      let qearly[k] = difference[early]
      let qend[k] = difference[last]
      let outend[k] = outcopy[last]
      let n1 = floor(mean(size lt low)*length(size) + 0.5)
      let n2 = floor(mean(size lt high)*length(size) + 0.5)
      if n1 < 1
        echo "error: latch difference of slot $&k does not start near zero"
        quit 1
      end
      * still below 5 % at the end: the probe sits on the threshold
      let start[k] = 1
      if n1 <= last
        let start[k] = time[n1-1] + (low - size[n1-1])*(time[n1] - time[n1-1])/(size[n1] - size[n1-1])
        if n2 <= last
          let t2 = time[n2-1] + (high - size[n2-1])*(time[n2] - time[n2-1])/(size[n2] - size[n2-1])
          let tau[k] = (t2 - start[k])/ln(high/low)
        end
      end
      let k = k + 1
    end

    * bracket update from the latched decision, checked against outp
    let k = 0
    while k < count
      let fired = qend[k] gt 0
      let decided = abs(qearly[k]) gt 0.8*v(vpwr)[0]
      let outhigh = outend[k] gt v(vpwr)[0]/2
      if decided & (outhigh <> fired)
        echo "error: outp of slot $&k disagrees with its latch"
        quit 1
      end
      let xprev[k] = xlast[k]
      let tprev[k] = tlast[k]
      let sprev[k] = slast[k]
      let xlast[k] = probe[k]
      let tlast[k] = start[k]
      let slast[k] = 2*fired - 1
      if fired
        let hi[k] = probe[k]
        let thi[k] = start[k]
        let knownhi[k] = 1
      else
        let lo[k] = probe[k]
        let tlo[k] = start[k]
        let knownlo[k] = 1
      end
      let k = k + 1
    end
    destroy all
    let iteration = iteration + 1
  end

  * threshold by interpolation inside the final bracket, which must be narrow
  let k = 0
  while k < count
    let m = item[k]
    let hl = -exp(-(tlo[k] - 0.4e-9)/tau[k])
    let hh = exp(-(thi[k] - 0.4e-9)/tau[k])
    let x = (lo[k] + hi[k])/2
    if hh - hl > 0
      let x = (lo[k]*hh - hi[k]*hl)/(hh - hl)
    end
    if knownlo[k] = 0 | knownhi[k] = 0 | hi[k] - lo[k] > 0.0001
      let a = 1000*x
      let c = 1000*lo[k]
      let d = 1000*hi[k]
      echo "error: search for threshold $&m did not converge (estimate $&a mV, bracket $&c to $&d mV)"
      quit 1
    end
    if done[m] = 1
      if abs(result[m] - x) > 2.9999999999999997e-05
        let a = 1000*(x - result[m])
        echo "error: repeated search for threshold $&m differs by $&a mV"
        quit 1
      end
    end
    let result[m] = x
    let done[m] = 1
    let k = k + 1
  end
  let batch = batch + 1
end

let k = 0
while k < 69
  if done[k] = 0
    echo "error: threshold $&k was not measured"
    quit 1
  end
  let t = 1000*result[k]
  echo "threshold $&k $&t mV"
  let k = k + 1
end

* figures
let millivolt = 1000*result
let up = millivolt[63] - millivolt[32]
let down = millivolt[32] - millivolt[0]
let range = up
if down < up
  let range = down
end
let step = 0
let k = 0
while k < 63
  let s = abs(millivolt[k+1] - millivolt[k])
  if s > step
    let step = s
  end
  let k = k + 1
end
let halfstep = millivolt[32] - millivolt[64]
* Cbi lowers the gain of the bank on its own side most, so both sides are checked
let up = millivolt[68] - millivolt[67]
let down = millivolt[67] - millivolt[66]
let rangecbi = up
if down < up
  let rangecbi = down
end
echo "range_mv = $&range"
echo "step_mv = $&step"
echo "range_cbi_mv = $&rangecbi"
echo "half_step_mv = $&halfstep"
.endc
.end
