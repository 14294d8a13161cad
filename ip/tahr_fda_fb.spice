* tahr-fda feedback network

.subckt tahr_fda_fb gp gn inp inn outp outn vss

xrgp gp inp vss rppd w=13u l=97.4u b=0     ; 1.95 kOhm, 1,270 um2 for the CMRR ratio match
xrgn gn inn vss rppd w=13u l=97.4u b=0
xrfp inp outn vss rppd w=9u l=138.4u b=0   ; 4 kOhm, 1,250 um2
xrfn inn outp vss rppd w=9u l=138.4u b=0

* Cf leads the summing-node pole (pair gate and resistor capacitance) in the loop.
* Rf Cf stays at 0.3 ns, so its pole in the signal gain sits near 540 MHz.
xcfp inp outn cap_cmim w=7u l=7u           ; 74 fF
xcfn inn outp cap_cmim w=7u l=7u

.ends tahr_fda_fb
