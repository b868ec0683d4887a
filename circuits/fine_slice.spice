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


* wire loads
xwireresp resp vss cparasitic c=2f
xwireresn resn vss cparasitic c=2f
.ends
