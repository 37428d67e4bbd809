* ---------------------------------------------------------------------------
* transistors.spice  BSIM4 stand-ins for the kit transistors
* ---------------------------------------------------------------------------

* Same names and ports as the kit cells, so ngspice names the devices alike
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 mult=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__nfet_01v8 d g s b stub_nmos w={w*1e-6} l={l*1e-6} m={mult}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 mult=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__pfet_01v8 d g s b stub_pmos w={w*1e-6} l={l*1e-6} m={mult}
.ends

.model stub_nmos nmos level=54 version=4.5
.model stub_pmos pmos level=54 version=4.5
