* sissyncpump top level
.subckt sissyncpump REF FB ACTIVE HOLD EDGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST_UP TEST_DN IREF OUT VDD VSS
xpfd REF FB ACTIVE HOLD EDGE up upb dn dnb VDD VSS pfd
xcp up upb dn dnb TEST_UP TEST_DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF vbn vbnc vbpc OUT dum VDD VSS cp
xbias vbn vbnc vbpc vtail VDD VSS bias
xota OUT dum dum vtail VDD VSS ota

* estimated wire loads between blocks
cw_up up VSS 4f
cw_upb upb VSS 4f
cw_dn dn VSS 4f
cw_dnb dnb VSS 4f
cw_out OUT VSS 10f
cw_dum dum VSS 6f
cw_vbnc vbnc VSS 8f
cw_vbpc vbpc VSS 8f
cw_vtail vtail VSS 6f
.ends sissyncpump
