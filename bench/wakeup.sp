@SOURCES@

* loop
.include "@CORE@"
XCORE VDDA VDDD 0 IBIAS PD PRE FOUT navset_core
CFOUT FOUT 0 50f

.option @OPTIONS@
