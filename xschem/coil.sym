v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* coil.sym  Lumped coil of ip/coil.spice
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l"
template="name=xl1 l=1n"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path coil.sym]]/../ip/coil.spice])"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 90 180 {}
A 4 0 -5 5 90 180 {}
A 4 0 5 5 90 180 {}
A 4 0 15 5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -18.75 0 0 0.2 0.2 {}
T {l=@l} 10 -6.25 0 0 0.2 0.2 {}
