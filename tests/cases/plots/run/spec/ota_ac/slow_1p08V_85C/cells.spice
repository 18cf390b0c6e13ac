* port lists only: the plots read which cells a bench was given
.subckt ota VDDA VSS INP INN OUTP OUTN
.ends ota
