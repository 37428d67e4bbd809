Lenkor sp testbench
* ---------------------------------------------------------------------------
* sp.spice  S-parameters and stability, 0.1 to 40 GHz
* ---------------------------------------------------------------------------

.include amplifier.spice

* supply, bond wire in package.spice
Vdd   vsup 0 {vdd}

* reference sink
Iref iref vss 20u
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* ports and pads
V1    rfin  0 dc 0 ac 1 portnum 1 z0 50
V2    rfout 0 dc 0 ac 0 portnum 2 z0 50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write sp.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
