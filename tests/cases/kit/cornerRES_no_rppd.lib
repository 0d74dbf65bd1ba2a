* res_typ lacks rsh_rppd
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rsil  = 7.0
.ENDL res_typ
