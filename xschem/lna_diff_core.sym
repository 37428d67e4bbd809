v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lna_diff_core.sym  Symbol of the extracted differential core
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcore"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lna_diff_core.sym]]/../build/extracted/lna_diff_core.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 60 100 60 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 120 -40 100 -40 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 40 100 40 {}
L 4 120 -80 100 -80 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=vss dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss_cas dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss_out dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=vss_byp dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=srcp dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=srcn dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=drnp dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=drnn dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=outp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=ctap dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
T {vdd} -95 -86 0 0 0.2 0.2 {}
T {vss} -54 95 1 1 0.2 0.2 {}
T {vss_cas} -14 95 1 1 0.2 0.2 {}
T {vss_out} 26 95 1 1 0.2 0.2 {}
T {vss_byp} 66 95 1 1 0.2 0.2 {}
T {iref} -95 -46 0 0 0.2 0.2 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
T {inn} -95 14 0 0 0.2 0.2 {}
T {srcp} -95 54 0 0 0.2 0.2 {}
T {srcn} -95 74 0 0 0.2 0.2 {}
T {drnp} 95 -46 0 1 0.2 0.2 {}
T {drnn} 95 -26 0 1 0.2 0.2 {}
T {outp} 95 14 0 1 0.2 0.2 {}
T {outn} 95 34 0 1 0.2 0.2 {}
T {ctap} 95 -86 0 1 0.2 0.2 {}
T {en} -95 -66 0 0 0.2 0.2 {}
T {lna_diff_core} -60 -20 0 0 0.3 0.3 {}
T {extracted} -36 4 0 0 0.2 0.2 {}
T {@name} 100 -120 0 1 0.2 0.2 {}
