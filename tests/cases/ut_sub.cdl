* Test-only substrate tie to VSS outside any nBuLay (not a library cell).
.SUBCKT ut_sub VDD VSS
.ENDS
