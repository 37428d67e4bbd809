Lenkor noise run, extracted netlist
* ---------------------------------------------------------------------------
* run.sp  Noise run on the extracted netlist
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include cells.spice
.temp 27

* amplifier and supplies
xdut rfin rfout vdd 0 iref lna
Vdd   vdd  0  1.8
Iref  iref 0  50u

* ports
Vsrc  emf   0     dc 0 ac 1
Rsrc  emf   rfin  50 noisy=0
Rload rfout 0     50 noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(rfout) Vsrc lin 9 2.4e9 2.48e9 1
setplot noise1
write noise.raw all
.endc
.end
