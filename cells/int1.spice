* First integrator
.subckt int1_rc VIP VIN DP DN OUTP OUTN SUMP SUMN T0 T1 T2 T3 RST VDD VSS

* scaled values
.param rin_length = 99.53   $ Rin = 100.00 kOhm, from model/drs.py
.param rdac_length = 98.53  $ Rdac = 99.00 kOhm, from model/drs.py
.param cnom = 4.0556        $ C1 nominal in pF, from model/drs.py

* input resistors
XRinp VIP sumn VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length} $ Rin from model/drs.py
XRinn VIN sump VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length} $ Rin from model/drs.py

* feedback resistors
XRdacp DP sumn VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_length} $ Rdac from model/drs.py
XRdacn DN sump VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_length} $ Rdac from model/drs.py

* capacitor bank on OUTP
XCfixp OUTP sumn sky130_fd_pr__cap_mim_m3_1 w={sqrt(390*cnom)} l={sqrt(390*cnom)} $ 0.78 Cnom from model/drs.py
XCu0p OUTP bankp0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(18*cnom)} l={sqrt(18*cnom)}
XCu1p OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(36*cnom)} l={sqrt(36*cnom)}
XCu2p OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(72*cnom)} l={sqrt(72*cnom)}
XCu3p OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(144*cnom)} l={sqrt(144*cnom)}
XMt0p bankp0 T0 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W scaled with its unit, Ron*C near 0.1 ns
XMt1p bankp1 T1 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt2p bankp2 T2 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3p bankp3 T3 sumn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* capacitor bank on OUTN
XCfixn OUTN sump sky130_fd_pr__cap_mim_m3_1 w={sqrt(390*cnom)} l={sqrt(390*cnom)} $ 0.78 Cnom from model/drs.py
XCu0n OUTN bankn0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(18*cnom)} l={sqrt(18*cnom)}
XCu1n OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(36*cnom)} l={sqrt(36*cnom)}
XCu2n OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(72*cnom)} l={sqrt(72*cnom)}
XCu3n OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(144*cnom)} l={sqrt(144*cnom)}
XMt0n bankn0 T0 sump VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1n bankn1 T1 sump VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt2n bankn2 T2 sump VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3n bankn3 T3 sump VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* reset switches
XMrstnp OUTP RST sumn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps Ron low at mid-rail at ss_cold
XMrstpp OUTP reset_b sumn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrstnn OUTN RST sump VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrstpn OUTN reset_b sump VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinvn reset_b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp reset_b RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
Cwire_sump sump VSS 20f
Cwire_sumn sumn VSS 20f
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f

.ends int1_rc

* RC replica
* Four input-resistor units in series load one copy of the fixed capacitor,
* so the replica's time constant is 4 Rin times 0.78 C1nom and tracks the
* bank's RC over process, supply and temperature. The RC calibration reads it
* and sets the trim code.
.subckt int1_replica IN OUT VSS
.param rin_length = 99.53   $ Rin = 100.00 kOhm, from model/drs.py
.param cnom = 4.0556        $ C1 nominal in pF, from model/drs.py
XR1 IN mid1 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR2 mid1 mid2 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR3 mid2 mid3 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR4 mid3 OUT VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(390*cnom)} l={sqrt(390*cnom)} $ 0.78 C1nom, as the fixed part
.ends int1_replica

* Keep the amplifier outside int1_rc so that a testbench can open the loop
* at the amplifier inputs; int1 below closes it.
.subckt int1 VIP VIN DP DN OUTP OUTN T0 T1 T2 T3 RST IBIAS VCM EN_B VDD VSS
Xrc VIP VIN DP DN OUTP OUTN sump sumn T0 T1 T2 T3 RST VDD VSS int1_rc
Xota sump sumn OUTP OUTN VCM IBIAS EN_B VDD VSS ota1
.ends int1
