* tahr_fda_fb
.subckt tahr_fda_fb gp gn inp inn outp outn vss
xrgp gp inp vss rppd w=13u l=97.4u b=0
xrgn gn inn vss rppd w=13u l=97.4u b=0
xrfp inp outn vss rppd w=9u l=138.4u b=0
xrfn inn outp vss rppd w=9u l=138.4u b=0
.ends tahr_fda_fb
