* fine_slice
.subckt fine_slice resp resn clkf cal outp outn valid trim5 trim4 trim3 trim2 trim1 trim0 vdd vss params: j=4

* Cbi, on dp above the middle comparator and on dn below it. The threshold grows
* less than linearly with Cbi because Cbi also adds to the node it unbalances,
* so each distance from j = 4 has its own side, set at typical for
* 0.78 x (j - 4) x 12.5 mV (16.1, 34.2 and 54.8 fF).
.param side = {abs(j - 4) == 1 ? 3.22u : abs(j - 4) == 2 ? 4.72u : 5.99u}

xcmp resp resn clkf cal outp outn valid dp dn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss cmp
.if (j > 4)
xcbi dp vss cap_cmim w={side} l={side}
.elseif (j < 4)
xcbi dn vss cap_cmim w={side} l={side}
.endif

* wire loads
xwireresp resp vss cparasitic c=2f
xwireresn resn vss cparasitic c=2f
.ends
