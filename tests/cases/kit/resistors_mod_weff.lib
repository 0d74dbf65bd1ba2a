* rppd whose effective width is a scale, not an offset
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w*1.003
+rzspec=35e-6
+rz=rzspec/w

NR1 1 bn 2 dt res_rppd L=l W=weff

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+rc=rz
.ends rppd
