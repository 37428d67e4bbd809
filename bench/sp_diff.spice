Lenkor differential sp testbench
* ---------------------------------------------------------------------------
* sp_diff.spice  Four-port S-parameters, 0.1 to 40 GHz
* ---------------------------------------------------------------------------
* Ports rfinp 1, rfinn 2, rfoutp 3, rfoutn 4, 50 ohm each; the post script
* forms the mixed-mode parameters.

.include amplifier_diff.spice

* supply, bond wire in package.spice
Vdd   vsup 0 {vdd}

* reference sink
Iref iref vss 20u
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* ports and pads
V1     rfinp  0 dc 0 ac 1 portnum 1 z0 50
V2     rfinn  0 dc 0 ac 0 portnum 2 z0 50
V3     rfoutp 0 dc 0 ac 0 portnum 3 z0 50
V4     rfoutn 0 dc 0 ac 0 portnum 4 z0 50
Cpinp  rfinp  0 100f
Cpinn  rfinn  0 100f
Cpoutp rfoutp 0 100f
Cpoutn rfoutn 0 100f

.control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write sp_diff.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc

.end
