* bench reference: 10 uA into ibias with its output impedance
.subckt reference avdd ibias
iref avdd ibias dc 10u
rref avdd ibias 10meg
cref avdd ibias 1p
.ends

* buffer load, returned to mid-supply
.subckt load out mid
cload out mid 10p
rload out mid 5k
.ends

* trim code 32, the mid code, on the dvdd domain
.subckt code32 dvdd trim5 trim4 trim3 trim2 trim1 trim0
vt5 trim5 dvdd 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
.ends
