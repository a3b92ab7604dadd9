Ones density at 0.4 of full scale
.include cells/ennead.spice
.param vin_diff = 0
.param vin_dc = 0.24
.param vin_hz = 1k
.param enable = 1.03u
.include benches/ennead_drive.inc

.control
save v(clk) v(ready) v(dout)
tran 1n 62u 0 4.8n

* write what the decimator sees for the post script
wrdata decimator.txt v(clk) v(ready) v(dout)
.endc
.end
