* rppd cut off before .ends
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.006e-6
+rzspec=35e-6

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
