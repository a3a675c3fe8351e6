* Typical
.LIB res_typ
  .param rsh_rppd  = 26O.0
.ENDL res_typ

* Best case
.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs

* Worst case
.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs
