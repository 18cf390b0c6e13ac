* Four comparators, one per decision level, and the release of their code
.subckt subadc VDDD VSS INP INN R3P R3N R2P R2N R1P R1N R0P R0N PHI1D A3 A2 A1 A0 K3 K2 K1 K0 REL ARM
xc3 VDDD VSS INP INN R3P R3N PHI1D A3 K3 comparator
xc2 VDDD VSS INP INN R2P R2N PHI1D A2 K2 comparator
xc1 VDDD VSS INP INN R1P R1N PHI1D A1 K1 comparator
xc0 VDDD VSS INP INN R0P R0N PHI1D A0 K0 comparator

* bound replica: the same comparator with a fixed overdrive, clocked with the others
xcb VDDD VSS OVP OVN OVN OVN PHI1D BQ BDONE comparator
xrelease VDDD VSS K3 K2 K1 K0 BDONE OVP OVN REL ARM release

* The five SR latches are alike, so the operating point leaves them all on their
* metastable point, and at slow_1p08V_m40C their simultaneous fall off it stopped
* the transient. Each starts with its output low instead, as after a decision for
* an input below its level (a nodeset does not move them off that point).
.ic v(A3)=0 v(A2)=0 v(A1)=0 v(A0)=0 v(BQ)=0
.ends subadc
