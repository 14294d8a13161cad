* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param vref=0.6
.param vicm=0.75
.param rsrc=50
.param cload=5e-13
.param tedge=1e-10
.include cells.spice
.subckt tahr_fda_core inp inn outp outn senp senn vref ibias vdd vss
xbias   ibias nb ncas pb pcas vdd vss fda_bias
xstage1 inp inn x1p x1n pa nb pb pcas vdd vss fda_stage1
xstage2 x1p x1n outp outn pcm nb vdd vss fda_stage2
xcmdet  senp senn cms vss fda_cmdet
xcmfb   cms vref pa pcm nb pcas vdd vss fda_cmfb
xw_inp  inp  vss cparasitic c=10f
xw_inn  inn  vss cparasitic c=10f
xw_x1p  x1p  vss cparasitic c=10f
xw_x1n  x1n  vss cparasitic c=10f
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_pa   pa   vss cparasitic c=10f
xw_pcm  pcm  vss cparasitic c=10f
xw_cms  cms  vss cparasitic c=5f
.ends tahr_fda_core
vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}
xfb gp gn fbp fbn outp outn 0 tahr_fda_fb
lbp fbp inp 1e3
lbn fbn inn 1e3
vac acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cbp acp inp 1
cbn acn inn 1
xdut inp inn outp outn outp outn vref ibias vdd 0 tahr_fda_core
clp outp 0 {cload}
cln outn 0 {cload}
.nodeset v(outp)={vref} v(outn)={vref} v(inp)=0.7 v(inn)=0.7 v(xdut.x1p)={vdd-0.55} v(xdut.x1n)={vdd-0.55}  v(xdut.pa)={vdd-0.55} v(xdut.pcm)={vdd-0.55}
.control
set num_threads=1
ac dec 20 1 1g
let dout = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a1 = (v(xdut.x1n) - v(xdut.x1p)) / (v(inp) - v(inn))
meas ac gain_db find vdb(dout) at=10
meas ac stage1_db find vdb(a1) at=10
.endc
.param vdd=1.2
.param vref=0.6
.param vicm=0.75
.param rsrc=50
.param cload=5e-13
.param tedge=1e-10
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
