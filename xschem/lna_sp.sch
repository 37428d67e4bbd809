v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lna_sp.sch  S-parameter bench of the extracted single-ended core
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {lna_core.sym} 0 0 0 0 {name=xcore}
C {coil.sym} -340 0 0 0 {name=xlg l=\{lg_coil\}}
C {res.sym} -260 0 0 0 {name=Rg value=\{rg_est\} m=1}
C {coil.sym} -260 160 0 0 {name=xls l=\{ls_coil\}}
C {coil.sym} 240 -160 0 0 {name=xld l=\{ld_coil\}}
C {vsource.sym} -600 -260 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {isource.sym} -500 -260 0 0 {name=Iref value=20u}
C {res.sym} -420 -260 0 0 {name=Rref value=10meg m=1}
C {res.sym} -340 -260 0 0 {name=Ren value=1k m=1}
C {vsource.sym} -600 40 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {capa.sym} -500 40 0 0 {name=Cpin value=100f m=1}
C {vsource.sym} 440 60 0 0 {name=V2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {capa.sym} 360 60 0 0 {name=Cpout value=100f m=1}
C {code_shown.sym} -600 300 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8)"}
C {code_shown.sym} -200 300 0 0 {name=package only_toplevel=false
value="tcleval(.include [file normalize [file dirname [abs_sym_path lna_core.sym]]/..]/bench/package.spice
.include [file normalize [file dirname [abs_sym_path lna_core.sym]]/..]/ip/lna_coils.spice)"}
C {code_shown.sym} 250 300 0 0 {name=sweep only_toplevel=false
value=".control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write lna_sp.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc"}
C {lab_pin.sym} -100 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vss_cas}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss_out}
C {lab_pin.sym} 60 100 0 1 {name=l5 sig_type=std_logic lab=vss_byp}
C {lab_pin.sym} -100 -40 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 20 0 0 {name=l7 sig_type=std_logic lab=rfi}
C {lab_pin.sym} -100 40 0 0 {name=l8 sig_type=std_logic lab=src}
C {lab_pin.sym} 100 -20 0 1 {name=l9 sig_type=std_logic lab=drn}
C {lab_pin.sym} 100 20 0 1 {name=l10 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -100 60 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} -340 -30 0 1 {name=l12 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -340 30 0 1 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} -260 -30 0 1 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} -260 30 0 1 {name=l15 sig_type=std_logic lab=rfi}
C {lab_pin.sym} -260 130 0 1 {name=l16 sig_type=std_logic lab=src}
C {lab_pin.sym} -260 190 0 1 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 240 -190 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -130 0 1 {name=l19 sig_type=std_logic lab=drn}
C {lab_pin.sym} -600 -290 0 1 {name=l20 sig_type=std_logic lab=vsup}
C {lab_pin.sym} -600 -230 0 1 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 -290 0 1 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} -500 -230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -290 0 1 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} -420 -230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -290 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -230 0 1 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} -600 10 0 1 {name=l28 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -600 70 0 1 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 10 0 1 {name=l30 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -500 70 0 1 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 30 0 1 {name=l32 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 440 90 0 1 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 360 30 0 1 {name=l34 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 360 90 0 1 {name=l35 sig_type=std_logic lab=0}
