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
