Swing run with its record for the first-integrator replay
.include cells/loop.spice
.param vin_diff = {0.6*0.70795}
.param vin_dc = 0
.param vin_hz = 10k
.param vin_phase = 0
.include benches/loop_drive.inc

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(vip) v(vin) v(clk) v(bit) v(xdut.dp) v(xdut.dn) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 1n 109u 0 4.8n

* write the input, DAC, clock, bit and first state for model/replay.py
set numdgt=12
let input = v(vip) - v(vin)
let dac = v(xdut.dp) - v(xdut.dn)
let d1 = v(xdut.out1p) - v(xdut.out1n)
wrdata replay.txt input dac v(clk) v(bit) d1

* measure both state peaks, as the swing bench does
.include benches/state_peaks.inc
.endc
.end
