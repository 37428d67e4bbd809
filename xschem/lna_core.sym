v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lna_core.sym  Symbol of the extracted single-ended core
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcore"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lna_core.sym]]/../build/extracted/lna_core.spice])"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 40 -80 40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 60 80 60 100 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss_cas dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss_out dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss_byp dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=rfi dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=src dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=drn dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=rfo dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
T {vdd} -75 -66 0 0 0.2 0.2 {}
T {iref} -75 -46 0 0 0.2 0.2 {}
T {rfi} -75 14 0 0 0.2 0.2 {}
T {src} -75 34 0 0 0.2 0.2 {}
T {en} -75 54 0 0 0.2 0.2 {}
T {drn} 75 -26 0 1 0.2 0.2 {}
T {rfo} 75 14 0 1 0.2 0.2 {}
T {vss} -54 75 1 1 0.2 0.2 {}
T {vss_cas} -14 75 1 1 0.2 0.2 {}
T {vss_out} 26 75 1 1 0.2 0.2 {}
T {vss_byp} 66 75 1 1 0.2 0.2 {}
T {lna_core} -40 -20 0 0 0.3 0.3 {}
T {extracted} -36 4 0 0 0.2 0.2 {}
T {@name} 80 -100 0 1 0.2 0.2 {}
