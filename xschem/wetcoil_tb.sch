v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=vsupply value=1.2}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=supply}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/ind.sym} 100 0 0 0 {name=lsupply value=1n}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=supply}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 lab=supply_l}
C {devices/res.sym} 200 0 0 0 {name=rsupply value=0.5 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=supply_l}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=vdd}
C {devices/vsource.sym} 300 0 0 0 {name=vinp value="dc 0 ac 0.5 sin(0 5m 2.44g)"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=sourcep}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vinn value="dc 0 ac 0.5 180 sin(0 -5m 2.44g)"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=sourcen}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=0}
C {devices/res.sym} 500 0 0 0 {name=rsourcep value=50 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=sourcep}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=inp}
C {devices/res.sym} 600 0 0 0 {name=rsourcen value=50 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=sourcen}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=inn}
C {devices/res.sym} 700 0 0 0 {name=rload value=2k m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l23 lab=outn}
C {devices/capa.sym} 800 0 0 0 {name=cload value=0.3p m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=refdiode l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l28 lab=refgate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 lab=refgate}
C {devices/lab_pin.sym} 20 170 0 0 {name=l30 lab=supply}
C {devices/lab_pin.sym} 20 200 0 0 {name=l31 lab=supply}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=refout l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 230 0 0 {name=l33 lab=iref}
C {devices/lab_pin.sym} 130 200 0 0 {name=l34 lab=refgate}
C {devices/lab_pin.sym} 170 170 0 0 {name=l35 lab=supply}
C {devices/lab_pin.sym} 170 200 0 0 {name=l36 lab=supply}
C {devices/isource.sym} 300 200 0 0 {name=irefsink value="dc 100u"}
C {devices/lab_pin.sym} 300 170 0 0 {name=l38 lab=refgate}
C {devices/lab_pin.sym} 300 230 0 0 {name=l39 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=vhigh value=1.2}
C {devices/lab_pin.sym} 400 170 0 0 {name=l41 lab=high}
C {devices/lab_pin.sym} 400 230 0 0 {name=l42 lab=0}
C {devices/res.sym} 500 200 0 0 {name=rgain0 value=100 m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l44 lab=high}
C {devices/lab_pin.sym} 500 230 0 0 {name=l45 lab=gain0}
C {devices/res.sym} 600 200 0 0 {name=rgain1 value=100 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l47 lab=high}
C {devices/lab_pin.sym} 600 230 0 0 {name=l48 lab=gain1}
C {devices/res.sym} 700 200 0 0 {name=rgain2 value=100 m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l50 lab=high}
C {devices/lab_pin.sym} 700 230 0 0 {name=l51 lab=gain2}
C {devices/res.sym} 800 200 0 0 {name=rgain3 value=100 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l53 lab=high}
C {devices/lab_pin.sym} 800 230 0 0 {name=l54 lab=gain3}
C {devices/res.sym} 900 200 0 0 {name=rtrim0 value=100 m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l56 lab=high}
C {devices/lab_pin.sym} 900 230 0 0 {name=l57 lab=trim0}
C {devices/res.sym} 1000 200 0 0 {name=rtrim1 value=100 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l59 lab=high}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l60 lab=trim1}
C {devices/res.sym} 1100 200 0 0 {name=rtrim2 value=100 m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l62 lab=high}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l63 lab=trim2}
C {devices/res.sym} 1200 200 0 0 {name=rtrim3 value=100 m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l65 lab=0}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l66 lab=trim3}
C {devices/res.sym} 1300 200 0 0 {name=ren value=100 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l68 lab=high}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l69 lab=en}
C {devices/capa.sym} 0 400 0 0 {name=cdet value=2p m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l71 lab=det}
C {devices/lab_pin.sym} 0 430 0 0 {name=l72 lab=0}
C {devices/res.sym} 100 400 0 0 {name=rdet value=100k m=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l74 lab=det}
C {devices/lab_pin.sym} 100 430 0 0 {name=l75 lab=0}
C {devices/capa.sym} 200 400 0 0 {name=cdetref value=2p m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l77 lab=detref}
C {devices/lab_pin.sym} 200 430 0 0 {name=l78 lab=0}
C {devices/res.sym} 300 400 0 0 {name=rdetref value=100k m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l80 lab=detref}
C {devices/lab_pin.sym} 300 430 0 0 {name=l81 lab=0}
C {wetcoil.sym} 700 700 0 0 {name=xdut spiceprefix=X lspread=0}
C {devices/lab_pin.sym} 700 520 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 700 920 0 0 {name=l84 lab=0}
C {devices/lab_pin.sym} 540 580 0 0 {name=l85 lab=inp}
C {devices/lab_pin.sym} 540 600 0 0 {name=l86 lab=inn}
C {devices/lab_pin.sym} 860 580 0 0 {name=l87 lab=outp}
C {devices/lab_pin.sym} 860 600 0 0 {name=l88 lab=outn}
C {devices/lab_pin.sym} 540 640 0 0 {name=l89 lab=iref}
C {devices/lab_pin.sym} 540 680 0 0 {name=l90 lab=gain0}
C {devices/lab_pin.sym} 540 700 0 0 {name=l91 lab=gain1}
C {devices/lab_pin.sym} 540 720 0 0 {name=l92 lab=gain2}
C {devices/lab_pin.sym} 540 740 0 0 {name=l93 lab=gain3}
C {devices/lab_pin.sym} 540 780 0 0 {name=l94 lab=trim0}
C {devices/lab_pin.sym} 540 800 0 0 {name=l95 lab=trim1}
C {devices/lab_pin.sym} 540 820 0 0 {name=l96 lab=trim2}
C {devices/lab_pin.sym} 540 840 0 0 {name=l97 lab=trim3}
C {devices/lab_pin.sym} 540 880 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 860 760 0 0 {name=l99 lab=det}
C {devices/lab_pin.sym} 860 780 0 0 {name=l100 lab=detref}
C {devices/code_shown.sym} 1100 400 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_input.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_core.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_steer.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_steer_drive.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_trim_switch.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_trim.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_bias.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_detector.sp]
.include [file normalize [xschem get current_dirname]/../circuits/wetcoil_decap.sp]
"}
C {devices/code_shown.sym} 1100 700 0 0 {name=control only_toplevel=true
value="
.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gain = db(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))
echo \\"gain_db = $&gain\\"
.endc
"}
T {written by tclsh xschem/draw.tcl; edit the script, not this file} 0 -120 0 0 0.3 0.3 {}
