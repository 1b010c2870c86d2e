vieref model bench: VBE of the unit pnp and of the eight-unit array against temperature
* The model's command supplies the kit header and the cells above this line.

* UNIT PNP AT TWO EMITTER CURRENTS
xunitlo 0 0 eunitlo sky130_fd_pr__pnp_05v5_W3p40L3p40
iunitlo 0 eunitlo 1.5u
xunithi 0 0 eunithi sky130_fd_pr__pnp_05v5_W3p40L3p40
iunithi 0 eunithi 4u

* EIGHT-UNIT ARRAY AT THE SAME TOTAL CURRENTS
xarraylo1 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo2 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo3 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo4 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo5 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo6 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo7 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
xarraylo8 0 0 earraylo sky130_fd_pr__pnp_05v5_W3p40L3p40
iarraylo 0 earraylo 1.5u
xarrayhi1 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi2 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi3 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi4 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi5 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi6 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi7 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
xarrayhi8 0 0 earrayhi sky130_fd_pr__pnp_05v5_W3p40L3p40
iarrayhi 0 earrayhi 4u

.control
set num_threads=1
save eunitlo eunithi earraylo earrayhi
dc temp -40 125 5
write pnp.raw v(eunitlo) v(eunithi) v(earraylo) v(earrayhi)
.endc
.end
