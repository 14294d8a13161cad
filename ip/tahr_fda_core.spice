* tahr-fda core

.subckt tahr_fda_core inp inn outp outn senp senn vref ibias vdd vss

xbias   ibias vref nb ncas ncs ntail pb pcas vdd vss fda_bias
xstage1 inp inn x1p x1n pa nb ntail pb pcas vdd vss fda_stage1
xstage2 x1p x1n outp outn pcm nb ncs vdd vss fda_stage2
xcmdet  senp senn cms vss fda_cmdet
xcmfb   cms vref pa pcm nb pcas vdd vss fda_cmfb

.ends tahr_fda_core
