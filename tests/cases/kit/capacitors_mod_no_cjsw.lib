* cmim_core without its perimeter term
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea)

.subckt cap_cmim PLUS MINUS
.param l=7u w=7u sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
