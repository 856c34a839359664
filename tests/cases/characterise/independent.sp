* mcml_buf_1 one rising edge of A at slew 100 ps into 50 fF, for a second look at the characteriser
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.temp 25
.include @NETLIST@
vfixture fixture_vdd 0 1.2
ifixture fixture_vdd VN 50u
xfixture VN VN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
vvdd VDD 0 1.2
vvss VSS 0 0
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1
va A 0 pwl(0 0.9 1n 0.9 1.1666667n 1.2)
van A_N 0 pwl(0 1.2 1n 1.2 1.1666667n 0.9)
cy Y 0 50f
cyn Y_N 0 50f
.control
tran 1p 12n 0 1p
wrdata waves.txt v(A) v(A_N) v(Y) v(Y_N)
quit
.endc
.end
