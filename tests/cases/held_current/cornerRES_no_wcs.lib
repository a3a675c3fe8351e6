* Typical
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ

* Best case
.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs
