* tahr-fda core

.subckt tahr_fda_core inp inn outp outn senp senn vref ibias vdd vss

xbias   ibias vref nb ncas ncs ntail pb pcas vdd vss fda_bias
xstage1 inp inn x1p x1n pa nb ntail pb pcas vdd vss fda_stage1
xstage2 x1p x1n outp outn pcm nb ncs vdd vss fda_stage2
xcmdet  senp senn cms vss fda_cmdet
xcmfb   cms vref pa pcm nb pcas vdd vss fda_cmfb

* estimated wire loads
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
