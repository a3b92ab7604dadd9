* First integrator
.include ota1.spice
.subckt int1_rc VIP VIN DP DN OUTP OUTN SUMP SUMN T0 T1 T2 T3 RST VDD VSS

* scaled values
.param rin_length = 99.53   $ Rin = 100.00 kOhm, from model/drs.py
.param rdac_length = 98.53  $ Rdac = 99.00 kOhm, from model/drs.py
.param cnom = 4.0556        $ C1 nominal in pF, from model/drs.py

* Each resistor is four series segments, and each segment brings its own
* head resistance, so a segment is a quarter of the length less three heads.
.param rin_segment = 24.155   $ rin_length/4 - 3*963/(4*995), on the 5 nm grid
.param rdac_segment = 23.905  $ rdac_length/4 - 3*963/(4*995), on the 5 nm grid

* input resistors, common centroid with the feedback resistors
XRinp0 VIP rinp1 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment} $ Rin from model/drs.py
XRinp1 rinp1 rinp2 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}
XRinp2 rinp2 rinp3 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}
XRinp3 rinp3 SUMN VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}
XRinn0 VIN rinn1 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment} $ Rin from model/drs.py
XRinn1 rinn1 rinn2 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}
XRinn2 rinn2 rinn3 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}
XRinn3 rinn3 SUMP VSS sky130_fd_pr__res_high_po w=0.35 l={rin_segment}

* feedback resistors
XRdacp0 DP rdacp1 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment} $ Rdac from model/drs.py
XRdacp1 rdacp1 rdacp2 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}
XRdacp2 rdacp2 rdacp3 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}
XRdacp3 rdacp3 SUMN VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}
XRdacn0 DN rdacn1 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment} $ Rdac from model/drs.py
XRdacn1 rdacn1 rdacn2 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}
XRdacn2 rdacn2 rdacn3 VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}
XRdacn3 rdacn3 SUMP VSS sky130_fd_pr__res_high_po w=0.35 l={rdac_segment}

* The banks are built of equal units of 0.012 Cnom, 48.67 fF with the
* perimeter term. 61 units make the fixed part and 3, 6, 12 and 24 units
* the trim steps of 0.036 Cnom times 1, 2, 4 and 8. The fixed part is 61
* units, not 65, because the drawn wiring adds about four units' worth
* from each output to its summing node.
.param unit_side = 4.745     $ 2 fF/um2 area and 0.19 fF/um perimeter give 48.64 fF

* capacitor bank on OUTP
XCfixp0 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp1 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp2 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp3 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp4 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp5 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp6 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp7 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp8 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp9 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp10 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp11 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp12 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp13 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp14 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp15 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp16 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp17 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp18 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp19 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp20 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp21 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp22 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp23 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp24 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp25 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp26 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp27 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp28 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp29 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp30 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp31 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp32 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp33 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp34 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp35 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp36 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp37 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp38 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp39 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp40 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp41 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp42 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp43 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp44 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp45 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp46 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp47 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp48 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp49 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp50 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp51 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp52 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp53 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp54 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp55 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp56 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp57 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp58 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp59 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixp60 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0p0 OUTP bankp0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0p1 OUTP bankp0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0p2 OUTP bankp0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p0 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p1 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p2 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p3 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p4 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1p5 OUTP bankp1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p0 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p1 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p2 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p3 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p4 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p5 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p6 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p7 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p8 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p9 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p10 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2p11 OUTP bankp2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p0 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p1 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p2 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p3 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p4 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p5 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p6 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p7 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p8 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p9 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p10 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p11 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p12 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p13 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p14 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p15 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p16 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p17 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p18 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p19 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p20 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p21 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p22 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3p23 OUTP bankp3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

* capacitor bank on OUTN
XCfixn0 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn1 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn2 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn3 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn4 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn5 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn6 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn7 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn8 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn9 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn10 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn11 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn12 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn13 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn14 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn15 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn16 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn17 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn18 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn19 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn20 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn21 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn22 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn23 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn24 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn25 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn26 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn27 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn28 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn29 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn30 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn31 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn32 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn33 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn34 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn35 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn36 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn37 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn38 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn39 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn40 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn41 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn42 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn43 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn44 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn45 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn46 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn47 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn48 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn49 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn50 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn51 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn52 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn53 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn54 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn55 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn56 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn57 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn58 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn59 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCfixn60 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0n0 OUTN bankn0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0n1 OUTN bankn0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu0n2 OUTN bankn0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n0 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n1 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n2 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n3 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n4 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu1n5 OUTN bankn1 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n0 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n1 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n2 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n3 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n4 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n5 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n6 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n7 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n8 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n9 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n10 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu2n11 OUTN bankn2 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n0 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n1 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n2 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n3 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n4 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n5 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n6 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n7 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n8 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n9 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n10 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n11 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n12 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n13 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n14 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n15 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n16 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n17 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n18 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n19 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n20 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n21 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n22 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCu3n23 OUTN bankn3 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

* trim switches, W scaled with its unit, Ron*C near 0.1 ns
XMt0p bankp0 T0 SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1p bankp1 T1 SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt2p bankp2 T2 SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3p bankp3 T3 SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMt0n bankn0 T0 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1n bankn1 T1 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt2n bankn2 T2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3n bankn3 T3 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* reset switches
XMrstnp OUTP RST SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps Ron low at mid-rail at ss_cold
XMrstpp OUTP reset_b SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrstnn OUTN RST SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrstpn OUTN reset_b SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinvn reset_b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp reset_b RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends int1_rc

* RC replica
* Four input-resistor units in series load 65 units of the bank, so the
* replica's time constant is 4 Rin times 0.78 C1nom and tracks the bank's RC
* over process, supply and temperature. The RC calibration reads it and sets
* the trim code.
.subckt int1_replica IN OUT VSS
.param rin_length = 99.53   $ Rin = 100.00 kOhm, from model/drs.py
.param cnom = 4.0556        $ C1 nominal in pF, from model/drs.py
.param unit_side = 4.745     $ the bank's unit, 0.012 Cnom
XR1 IN mid1 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR2 mid1 mid2 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR3 mid2 mid3 VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}
XR4 mid3 OUT VSS sky130_fd_pr__res_high_po w=0.35 l={rin_length}

* Build the capacitor from the bank's own unit, not one large plate. The
* unit's perimeter is 7% of its capacitance at tt and moves by several
* percent between the cap corners, which a 40 um plate would not see. mf
* gives the mismatch of 65 separate units.
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side} m=65 mf=65
.ends int1_replica

* Keep the amplifier outside int1_rc so that a testbench can open the loop
* at the amplifier inputs; int1 below closes it. Both leaves are drawn, and
* the wires between them keep an estimate here.
.subckt int1 VIP VIN DP DN OUTP OUTN T0 T1 T2 T3 RST IBIAS VCM EN_B VDD VSS
Xrc VIP VIN DP DN OUTP OUTN sump sumn T0 T1 T2 T3 RST VDD VSS int1_rc
Xota sump sumn OUTP OUTN VCM IBIAS EN_B VDD VSS ota1

* wires between the leaves
Cwire_sump sump VSS 3f
Cwire_sumn sumn VSS 3f
Cwire_outp OUTP VSS 3f
Cwire_outn OUTN VSS 3f
.ends int1
