v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tahr_fda closed-loop testbench} -560 -560 0 0 0.5 0.5 {}
N -140 -60 -100 -60 {lab=gp}
N -140 -20 -100 -20 {lab=gn}
N 100 -60 140 -60 {lab=outp}
N 100 -20 140 -20 {lab=outn}
N -140 60 -100 60 {lab=vref}
N -40 -160 -40 -120 {lab=ibias}
N 40 -160 40 -120 {lab=vdd}
N -60 120 -60 160 {lab=gain4}
N -20 120 -20 160 {lab=pd}
N 40 120 40 160 {lab=GND}
C {tahr_fda.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p1 lab=gp}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p2 lab=gn}
C {devices/lab_pin.sym} 140 -60 0 1 {name=p3 lab=outp}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p4 lab=outn}
C {devices/lab_pin.sym} -140 60 0 0 {name=p5 lab=vref}
C {devices/lab_pin.sym} -40 -160 1 0 {name=p6 lab=ibias}
C {devices/lab_pin.sym} 40 -160 1 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} -60 160 3 0 {name=p8 lab=gain4}
C {devices/lab_pin.sym} -20 160 3 0 {name=p9 lab=pd}
C {devices/gnd.sym} 40 160 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -560 -400 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -560 -430 1 0 {name=p10 lab=vdd}
C {devices/gnd.sym} -560 -370 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -440 -400 0 0 {name=Ibias value=20u}
C {devices/lab_pin.sym} -440 -430 1 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -440 -370 3 0 {name=p12 lab=ibias}
C {devices/vsource.sym} -320 -400 0 0 {name=Vref value="\{vref\}"}
C {devices/lab_pin.sym} -320 -430 1 0 {name=p13 lab=vref}
C {devices/gnd.sym} -320 -370 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -200 -400 0 0 {name=Vgain4 value="\{gain4 * vdd\}"}
C {devices/lab_pin.sym} -200 -430 1 0 {name=p14 lab=gain4}
C {devices/gnd.sym} -200 -370 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -80 -400 0 0 {name=Vpd value=0}
C {devices/lab_pin.sym} -80 -430 1 0 {name=p15 lab=pd}
C {devices/gnd.sym} -80 -370 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -560 200 0 0 {name=Vsp value="dc \{vicm\} ac 0.5"}
C {devices/lab_pin.sym} -560 170 1 0 {name=p16 lab=sp}
C {devices/gnd.sym} -560 230 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -440 200 0 0 {name=Vsn value="dc \{vicm\} ac 0.5 180"}
C {devices/lab_pin.sym} -440 170 1 0 {name=p17 lab=sn}
C {devices/gnd.sym} -440 230 0 0 {name=l7 lab=GND}
C {devices/res.sym} -300 160 1 0 {name=Rsp value=50 m=1}
C {devices/lab_pin.sym} -330 160 0 0 {name=p18 lab=sp}
C {devices/lab_pin.sym} -270 160 0 1 {name=p19 lab=gp}
C {devices/res.sym} -300 240 1 0 {name=Rsn value=50 m=1}
C {devices/lab_pin.sym} -330 240 0 0 {name=p20 lab=sn}
C {devices/lab_pin.sym} -270 240 0 1 {name=p21 lab=gn}
C {devices/capa.sym} 320 200 0 0 {name=Clp value=500f m=1}
C {devices/lab_pin.sym} 320 170 1 0 {name=p22 lab=outp}
C {devices/gnd.sym} 320 230 0 0 {name=l8 lab=GND}
C {devices/capa.sym} 440 200 0 0 {name=Cln value=500f m=1}
C {devices/lab_pin.sym} 440 170 1 0 {name=p23 lab=outn}
C {devices/gnd.sym} 440 230 0 0 {name=l9 lab=GND}
C {devices/code_shown.sym} 620 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
* models
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* amplifier
* The ip paths are made absolute when the netlist is written, so the deck runs from any folder.
.include [file normalize [xschem get current_dirname]/../ip/fda_bias.spice]
.include [file normalize [xschem get current_dirname]/../ip/fda_stage1.spice]
.include [file normalize [xschem get current_dirname]/../ip/fda_stage2.spice]
.include [file normalize [xschem get current_dirname]/../ip/fda_cmdet.spice]
.include [file normalize [xschem get current_dirname]/../ip/fda_cmfb.spice]
.include [file normalize [xschem get current_dirname]/../ip/tahr_fda_core.spice]
.include [file normalize [xschem get current_dirname]/../ip/tahr_fda_fb.spice]
.include [file normalize [xschem get current_dirname]/../ip/tahr_fda.spice]
"}
C {devices/code_shown.sym} 620 -200 0 0 {name=CONTROL only_toplevel=true
value="
.param vdd=1.2 vref=0.6 vicm=0.75 gain4=0

* op start
* Newton from zero can miss the operating point. The bias and the linear state are given as a start.
.nodeset v(outp)=\{vref\} v(outn)=\{vref\} v(x1.inp)=0.7 v(x1.inn)=0.7
+ v(x1.xcore.x1p)=\{vdd-0.55\} v(x1.xcore.x1n)=\{vdd-0.55\} v(x1.xcore.pa)=\{vdd-0.55\} v(x1.xcore.pcm)=\{vdd-0.55\}
+ v(ibias)=0.35 v(x1.xcore.nb)=0.35 v(x1.xcore.ncas)=0.75 v(x1.xcore.pb)=\{vdd-0.45\} v(x1.xcore.pcas)=\{vdd-0.7\}
+ v(x1.xcore.en)=\{vdd\} v(x1.xcore.off)=0 v(x1.xcore.tail)=0.3 v(x1.xcore.nc1)=0.9

.control
set num_threads=1

* gain 2
op
ac dec 10 100k 10meg
let vod = v(outp) - v(outn)
let vod_deg = 180 / pi * ph(vod)
meas ac gain2_db find vdb(vod) at=1meg
meas ac phase2_deg find vod_deg at=1meg
print gain2_db
print phase2_deg

* gain 4
alterparam gain4=1
reset
op
ac dec 10 100k 10meg
let vod = v(outp) - v(outn)
let vod_deg = 180 / pi * ph(vod)
meas ac gain4_db find vdb(vod) at=1meg
meas ac phase4_deg find vod_deg at=1meg
print gain4_db
print phase4_deg
.endc
"}
