v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lna_diff_sp.sch  Four-port S-parameter bench of the extracted differential core
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {lna_diff_core.sym} 0 0 0 0 {name=xcore}
C {coil.sym} -440 -20 0 0 {name=xlgp l=\{lg_half\}}
C {res.sym} -360 -20 0 0 {name=Rgp value=\{rg_half\} m=1}
C {coil.sym} -440 120 0 0 {name=xlgn l=\{lg_half\}}
C {res.sym} -360 120 0 0 {name=Rgn value=\{rg_half\} m=1}
C {coil.sym} -280 220 0 0 {name=xlsp l=\{ls_half\}}
C {coil.sym} -200 220 0 0 {name=xlsn l=\{ls_half\}}
C {coil.sym} 260 -180 0 0 {name=xldp l=\{ld_half\}}
C {coil.sym} 340 -180 0 0 {name=xldn l=\{ld_half\}}
C {vsource.sym} -700 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {isource.sym} -600 -300 0 0 {name=Iref value=20u}
C {res.sym} -520 -300 0 0 {name=Rref value=10meg m=1}
C {res.sym} -440 -300 0 0 {name=Ren value=1k m=1}
C {vsource.sym} -700 -20 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {capa.sym} -600 -20 0 0 {name=Cpinp value=100f m=1}
C {vsource.sym} -700 120 0 0 {name=V2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {capa.sym} -600 120 0 0 {name=Cpinn value=100f m=1}
C {vsource.sym} 580 0 0 0 {name=V3 value="dc 0 ac 0 portnum 3 z0 50" savecurrent=false}
C {capa.sym} 500 0 0 0 {name=Cpoutp value=100f m=1}
C {vsource.sym} 580 140 0 0 {name=V4 value="dc 0 ac 0 portnum 4 z0 50" savecurrent=false}
C {capa.sym} 500 140 0 0 {name=Cpoutn value=100f m=1}
C {code_shown.sym} -700 360 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8)"}
C {code_shown.sym} -300 360 0 0 {name=package only_toplevel=false
value="tcleval(.include [file normalize [file dirname [abs_sym_path lna_diff_core.sym]]/..]/bench/package.spice
.include [file normalize [file dirname [abs_sym_path lna_diff_core.sym]]/..]/ip/lna_diff_coils.spice)"}
C {code_shown.sym} 150 360 0 0 {name=sweep only_toplevel=false
value=".control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write lna_diff_sp.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc"}
C {lab_pin.sym} -120 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=vss_cas}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss_out}
C {lab_pin.sym} 60 120 0 1 {name=l5 sig_type=std_logic lab=vss_byp}
C {lab_pin.sym} -120 -40 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -120 0 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 20 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 60 0 0 {name=l9 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -120 80 0 0 {name=l10 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 120 -40 0 1 {name=l11 sig_type=std_logic lab=drnp}
C {lab_pin.sym} 120 -20 0 1 {name=l12 sig_type=std_logic lab=drnn}
C {lab_pin.sym} 120 20 0 1 {name=l13 sig_type=std_logic lab=rfoutp}
C {lab_pin.sym} 120 40 0 1 {name=l14 sig_type=std_logic lab=rfoutn}
C {lab_pin.sym} 120 -80 0 1 {name=l15 sig_type=std_logic lab=ctap}
C {lab_pin.sym} -120 -60 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -50 0 1 {name=l17 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} -440 10 0 1 {name=l18 sig_type=std_logic lab=ngp}
C {lab_pin.sym} -360 -50 0 1 {name=l19 sig_type=std_logic lab=ngp}
C {lab_pin.sym} -360 10 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} -440 90 0 1 {name=l21 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} -440 150 0 1 {name=l22 sig_type=std_logic lab=ngn}
C {lab_pin.sym} -360 90 0 1 {name=l23 sig_type=std_logic lab=ngn}
C {lab_pin.sym} -360 150 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} -280 190 0 1 {name=l25 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -280 250 0 1 {name=l26 sig_type=std_logic lab=vss_src}
C {lab_pin.sym} -200 190 0 1 {name=l27 sig_type=std_logic lab=srcn}
C {lab_pin.sym} -200 250 0 1 {name=l28 sig_type=std_logic lab=vss_src}
C {lab_pin.sym} 260 -210 0 1 {name=l29 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 260 -150 0 1 {name=l30 sig_type=std_logic lab=drnp}
C {lab_pin.sym} 340 -210 0 1 {name=l31 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 340 -150 0 1 {name=l32 sig_type=std_logic lab=drnn}
C {lab_pin.sym} -700 -330 0 1 {name=l33 sig_type=std_logic lab=vsup}
C {lab_pin.sym} -700 -270 0 1 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 -330 0 1 {name=l35 sig_type=std_logic lab=iref}
C {lab_pin.sym} -600 -270 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -330 0 1 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} -520 -270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -270 0 1 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} -700 -50 0 1 {name=l41 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} -700 10 0 1 {name=l42 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 -50 0 1 {name=l43 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} -600 10 0 1 {name=l44 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 90 0 1 {name=l45 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} -700 150 0 1 {name=l46 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 90 0 1 {name=l47 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} -600 150 0 1 {name=l48 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 -30 0 1 {name=l49 sig_type=std_logic lab=rfoutp}
C {lab_pin.sym} 580 30 0 1 {name=l50 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -30 0 1 {name=l51 sig_type=std_logic lab=rfoutp}
C {lab_pin.sym} 500 30 0 1 {name=l52 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 110 0 1 {name=l53 sig_type=std_logic lab=rfoutn}
C {lab_pin.sym} 580 170 0 1 {name=l54 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 110 0 1 {name=l55 sig_type=std_logic lab=rfoutn}
C {lab_pin.sym} 500 170 0 1 {name=l56 sig_type=std_logic lab=0}
