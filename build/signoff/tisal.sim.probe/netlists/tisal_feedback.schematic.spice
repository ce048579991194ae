* tisal_feedback
.subckt tisal_feedback inp inn outp outn vss
xrfp outp inp vss rppd w=2u l=7.7u b=0
.ends tisal_feedback
