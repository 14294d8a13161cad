* fda_cmdet
.subckt fda_cmdet senp senn cms vss
xrp senp cms vss rppd w=0.5u l=98.2u b=0
xrn senn cms vss rppd w=0.5u l=98.2u b=0
xcp senp cms cap_cmim w=8.2u l=8.2u
xcn senn cms cap_cmim w=8.2u l=8.2u
.ends fda_cmdet
