* port lists only: the plots read which cells a bench was given
.subckt ota VDDA VSS INP INN OUTP OUTN
.ends ota
.subckt ladder VREFP VREFN T7 T5 T3 T1 VSS
.ends ladder
