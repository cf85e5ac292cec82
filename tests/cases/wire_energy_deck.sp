wire energy case: one slice instance in a macro
vdd  vdd 0 1.8
xmacro CLK D0 Q0 vdd 0 sram_macro
.tran 50p 25n uic
.control
run
meas tran charge integ i(vdd) from=10.000n to=20.000n
.endc
.end
