Transistor SNDR at -3 dBFS
.include cells/loop.spice
.param vin_diff = {0.6*0.70795}
.param vin_dc = 0
.param vin_hz = 3125
.param vin_phase = 0
.include benches/loop_drive.inc

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(bit) v(clk) v(xdut.dp) v(xdut.dn)
tran 1n 1.6095m 0 4.8n

* write the bitstream and the DAC edges for the post scripts
* Write 12 digits, because 8 digits of time at 1.6 ms are 10 ps steps.
set numdgt=12
wrdata bits.txt v(bit)
let dac = v(xdut.dp) - v(xdut.dn)
wrdata edges.txt v(clk) dac
.endc
.end
