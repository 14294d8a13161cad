* tahr-fda common-mode detector

.subckt fda_cmdet senp senn cms vss

xrp senp cms vss rppd w=0.5u l=98.2u b=0    ; 50 kOhm, 49 um2 for 0.2 % matching
xrn senn cms vss rppd w=0.5u l=98.2u b=0
xcp senp cms cap_cmim w=10u l=10u            ; 150 fF, zero near 21 MHz, CM step overshoot
xcn senn cms cap_cmim w=10u l=10u

.ends fda_cmdet
