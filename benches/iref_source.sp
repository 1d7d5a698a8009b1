* iref_source
.subckt iref_source VDD IREF
iref VDD IREF {iref}
rout VDD IREF 100meg
cpin IREF 0 1p
.ends iref_source
