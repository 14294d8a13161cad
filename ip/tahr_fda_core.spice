* tahr-fda core
* pst, tail and nc1 are named here so that benches reach them by one name on the schematic
* and on the extraction.

.subckt tahr_fda_core inp inn outp outn senp senn vref ibias pd vdd vss

xbias   ibias vref pd nb ncas ncs ntail pb pcas pst en off vdd vss fda_bias
xstage1 inp inn x1p x1n pa nb ntail pb pcas tail nc1 en off vdd vss fda_stage1
xstage2 x1p x1n outp outn pcm nb ncs vdd vss fda_stage2
xcmdet  senp senn cms vss fda_cmdet
xcmfb   cms vref pa pcm nb pcas en vdd vss fda_cmfb

.ends tahr_fda_core
