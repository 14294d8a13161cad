* tahr-fda amplifier with its feedback network

.subckt tahr_fda gp gn outp outn vref ibias gain4 pd vdd vss
xcore inp inn outp outn outp outn vref ibias pd vdd vss tahr_fda_core
xfb   gp gn inp inn outp outn gain4 vdd vss tahr_fda_fb
.ends tahr_fda
