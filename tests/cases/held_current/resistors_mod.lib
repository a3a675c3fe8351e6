.model res_rppd r3_cmc
+rsh=rsh_rppd
+tc1=170e-6
+tc2=0.4e-6
+tc1rc=-950e-6

