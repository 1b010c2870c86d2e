vieref model bench: output current noise of sink 1, an estimate from .noise on the whole reference
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
vsup vsrc 0 {vdd} ac 0
rsup vsrc vip 10

* SENSE
* One ohm of transresistance turns sink 1's current into a voltage that .noise can take as output.
hsense sense 0 vs1 1

.control
set num_threads=1
noise v(sense) vsup dec 10 10 10meg 1
setplot noise1
write noise.raw onoise_spectrum
setplot noise2
print all
.endc
.end
