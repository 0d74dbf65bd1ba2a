* Sheet resistance of rppd is not a number
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 26O.0
  .param rsh_rsil  = 7.0
.ENDL res_typ
