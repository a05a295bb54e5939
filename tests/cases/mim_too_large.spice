.subckt big a b
XC1 a b cap_cmim w=85u l=85u
XC2 a b cap_cmim w=60.1u l=60.1u
.ends big
