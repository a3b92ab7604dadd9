Design notes
============

This page keeps each design failure met while the first cut of Ennead-Loop
was brought up at tt, with its cause and the fix that stands in the
circuit. Figures come from schematic runs through the project's own
benches unless a note says otherwise.

Integrators
-----------

Reset latched the first stage off
   With the reset switches from each output to its own summing node, a
   loop run at tt started with both OTA1 outputs near 0 V and stayed there
   until reset was released. In reset the input pair's common mode follows
   the outputs, so once the outputs sit low the pair is off, nothing pulls
   the first-stage outputs down, and the second stage stays off. Forcing
   the outputs to 0 V at the start reproduced it at tt and ss_cold. A small
   pull-down (0.6 µA) on each first-stage output now lifts the amplifier out
   of that state, and the same forced start recovers before release.

Shorting the outputs together did not reset the state
   A reset that shorts OUTP to OUTN and the two summing nodes together
   keeps the input common mode on the resistors, but it leaves the OTA
   without differential feedback. The DAC current through the summing-node
   switch and any offset then drive the outputs apart by 0.26 V against the
   switch. The output-to-input reset was kept, with the pull-downs above.

Reset switches too weak at ss_cold
   At 1.62 V and -40 °C the standard-threshold transmission gates at
   mid-rail left 0.26 V of differential state in reset, from the DAC
   current through their on-resistance. Low-threshold devices of twice the
   width bring it under 20 mV.

DC gain read low in the OTA1 testbench
   The inductor that closes the DC path first tied each output to VIP, so
   Rin loaded the output and the sweep read 63.4 dB against 65.8 dB from AC.
   A buffer that passes only the differential output now drives VIP and
   VIN, which also removes a common-mode loop that the circuit does not
   have.

Input pair near triode at ss_cold
   A standard-threshold second-stage PMOS needed 1.29 V of gate drive at
   ss_cold, which left the first-stage outputs at 0.33 V and the input pair
   with 0.16 V across it. A low-threshold second-stage PMOS fixed it.

Right-half-plane pole in the common-mode loop
   With the tail close to triode at ss_cold, the path from the output
   common mode through C1 and the tail gave the opened common-mode loop of
   OTA1 a right-half-plane pole. A wider input pair in weak inversion gives
   the tail more headroom and removes it. OTA2 still shows the pole at
   ss_cold. Its closed loop is stable, and the ota2 testbench reads the
   margin to -180° with the phase wrapped.

Gain short of 70 dB
   With 400 kΩ sensing resistors and short mirrors OTA1 gave 65.8 dB. Sensing
   resistors of 1 MΩ, 2 µm mirrors and a longer pair and second stage lifted
   it to 70.8 dB at tt, and the compensation was retuned.

Power-down leakage of the VCM divider
   The 10 µm divider switch leaked 0.39 µA at ff_hot. A 4 µm switch brought
   bias and both OTAs to 0.42 µA powered down.
