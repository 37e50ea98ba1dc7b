@SOURCES@

* loop
.include "@CORE@"
XCORE VDDA VDDD 0 IBIAS PD PRE FOUT navset_core
CFOUT FOUT 0 50f

.option @OPTIONS@
.control
save v(fout)
tran 1n @STOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
wrdata wakeup_fout.txt v(fout)
rusage all
.endc
