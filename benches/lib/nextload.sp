* Next stage's sampling network, one side
* The near plate follows OUT in PHI2 and goes to the next stage's DAC level in PHI1,
* which is VREFP when LEVP is high and VREFN when LEVN is high. The far plate stands
* for the next stage's virtual ground: held at VCMNEXT except in the gap after PHI2,
* where the next stage has frozen its sample.
.subckt nextload VDDD VSS OUT VREFP VREFN VCMNEXT PHI2 LEVP LEVN FAR
xcap near farplate cap_cmim w=16.3u l=16.3u

* sampling switch
xs1n OUT PHI2 near VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs1p OUT PHI2B near VDDD sg13_lv_pmos w=8u l=0.13u ng=4
xi1n PHI2B PHI2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xi1p PHI2B PHI2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u

* DAC level switches
xs2n VREFP LEVP near VSS sg13_lv_nmos w=2u l=0.13u
xs2p VREFP LEVPB near VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xi2n LEVPB LEVP VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p LEVPB LEVP VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xs3n VREFN LEVN near VSS sg13_lv_nmos w=2u l=0.13u
xs3p VREFN LEVNB near VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xi3n LEVNB LEVN VSS VSS sg13_lv_nmos w=1u l=0.13u
xi3p LEVNB LEVN VDDD VDDD sg13_lv_pmos w=2u l=0.13u

* far-plate switch
xs4n VCMNEXT FAR farplate VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs4p VCMNEXT FARB farplate VDDD sg13_lv_pmos w=8u l=0.13u ng=4
xi4n FARB FAR VSS VSS sg13_lv_nmos w=1u l=0.13u
xi4p FARB FAR VDDD VDDD sg13_lv_pmos w=2u l=0.13u
.ends nextload
