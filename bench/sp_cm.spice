Lenkor common-mode half-circuit sp testbench
* ---------------------------------------------------------------------------
* sp_cm.spice  Common-mode half circuit, S-parameters to 40 GHz
* ---------------------------------------------------------------------------
* Its 50 ohm ports are the image of the four-port's 25 ohm common-mode
* reference, so its K is the four-port's Kcc.

.include cm_half.spice

* supply, bond wire in package.spice
Vdd   vsup 0 {vdd}

* reference sink, half of the amplifier's
Iref iref vss 10u
Rref iref vss 20meg

* ports and pads
V1    rfin  0 dc 0 ac 1 portnum 1 z0 50
V2    rfout 0 dc 0 ac 0 portnum 2 z0 50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write sp_cm.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
