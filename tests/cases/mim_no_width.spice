.subckt odd a b
XC1 a b cap_cmim l=8u
.ends odd
