* rppd whose model card lacks its sheet mismatch term
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 ps=0.18e-6
+kappa=1.85
+weff=w+0.006e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+lhead=0.86e-6
+rzspec=35e-6
+cax=90e-18
+cpx=25e-18
+rz=rzspec/w

NR1 1 bn 2 dt res_rppd L=leff W=weff

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+rc=rz
+smm_w=0.01
+smm_l=0.01
.ends rppd
