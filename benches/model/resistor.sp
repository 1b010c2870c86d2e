vieref model bench: one res_high_po unit and a unit of twice its length against temperature
* The length that does not scale gives the heads. The body terminal is at ground, as in the core.

xunit a 0 0 sky130_fd_pr__res_high_po_1p41 l=27.4
xdouble b 0 0 sky130_fd_pr__res_high_po_1p41 l=54.8
vunit a 0 20m
vdouble b 0 20m

.control
set num_threads=1
save vunit#branch vdouble#branch
dc temp -40 125 5
let runit = -0.02 / i(vunit)
let rdouble = -0.02 / i(vdouble)
write resistor.raw runit rdouble
.endc
.end
