dac ron probe
.include cells/dac.spice
Vdd VDD 0 {vdd}
Vbit BIT 0 {vdd}
Vbitb BIT_B 0 0
Ven EN_B 0 0
Vrn VREFN 0 0.5
Vrp VREFP 0 {vdd/2}
Idp DP 0 10u
Rdn DN 0 100k
Xd BIT BIT_B EN_B VREFP VREFN DP DN VDD 0 dac
.control
dc Vrn 0.4 1.4 0.05
let ron = (v(VREFN)-v(DP))/10u
print ron
.endc
.end
