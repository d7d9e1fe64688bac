* mystic_rail noise: output noise 10 Hz to 100 kHz at 5 mA, from .noise
.include benches/blocks.spice
.include benches/environment.spice
.param iload=5m
.param vref_ac=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* Noise is referred to the reference source. It and its 10 kohm are the
* bench's, so their noise is part of the figure, as it would be on the chip.

* load sink
* The sink gives way below 0.3 V, as a real one does, so the operating-point
* search cannot drag vout below ground; at 1.2 V it is iload within 1e-9.
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state
* operating point from the regulator's own start-up (optran below)
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
noise v(vout) vref_src dec 20 10 100k 1
setplot noise2
let output_noise_uv = onoise_total*1e6
print output_noise_uv
.endc
.end
