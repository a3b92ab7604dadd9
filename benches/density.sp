Ones density at 0.4 of full scale
.include cells/loop.spice
.param vin_diff = 0
.param vin_dc = 0.24
.param vin_hz = 1k
.param vin_phase = 0
.include benches/loop_drive.inc

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(bit)
tran 1n 58.9u 0 4.8n

* write the bitstream for the post script
* The loop runs on the sequencer's schedule, so the bits counted from edge 44
* are the ones that the macro gives after READY.
wrdata bits.txt v(bit)
.endc
.end
