* fine_slice
.subckt fine_slice resp resn clkf cal outp outn valid trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss params: j=4

* Cbi, on dp above the middle comparator and on dn below it. The threshold grows a little
* less than linearly with Cbi, so each distance from j = 4 has its own size, set at typical
* for 0.78 x (j - 4) x 12.5 mV at the middle of the trim range (2.4, 4.9 and 7.7 fF).
.param side = {abs(j - 4) == 1 ? 1.21u : abs(j - 4) == 2 ? 1.76u : 2.21u}

xcmp resp resn clkf cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss cmp
.if (j > 4)
xcbi dp vss cap_cmim w={side} l={side}
.elseif (j < 4)
xcbi dn vss cap_cmim w={side} l={side}
.endif

* the comparator's own wiring, estimated, on its pins; the extracted layout replaces it
* once adc6.toml takes cmp's layout
xwirecmpinp resp vss cparasitic c=1f
xwirecmpinn resn vss cparasitic c=1f
xwirecmpclk clkf vss cparasitic c=4f
xwirecmpcal cal vss cparasitic c=1f
xwirecmpdp dp vss cparasitic c=2f
xwirecmpdn dn vss cparasitic c=2f
xwirecmpoutp outp vss cparasitic c=1.5f
xwirecmpoutn outn vss cparasitic c=1.5f
xwirecmpvalid valid vss cparasitic c=1.5f
xwirecmpfired fired vss cparasitic c=1.5f
xwirecmptrim5 trim5 vss cparasitic c=1f
xwirecmptrim4 trim4 vss cparasitic c=1f
xwirecmptrim3 trim3 vss cparasitic c=1f
xwirecmptrim2 trim2 vss cparasitic c=1f
xwirecmptrim1 trim1 vss cparasitic c=1f
xwirecmptrim0 trim0 vss cparasitic c=1f
xwirecmptrimb5 trimb5 vss cparasitic c=1f
xwirecmptrimb4 trimb4 vss cparasitic c=1f
xwirecmptrimb3 trimb3 vss cparasitic c=1f
xwirecmptrimb2 trimb2 vss cparasitic c=1f
xwirecmptrimb1 trimb1 vss cparasitic c=1f
xwirecmptrimb0 trimb0 vss cparasitic c=1f

* wire loads
xwireresp resp vss cparasitic c=2f
xwireresn resn vss cparasitic c=2f
.ends
