Divider ratio, input cycles per feedback cycle for N = 8 to 16

* 6.3 GHz input (1.25 x 5.04 GHz) through a kit inverter, 20 ps source edges behind 100 ohm
.param fin=6.3e9 ndiv=16
.param b0={ndiv-2*floor(ndiv/2)}
.param b1={floor(ndiv/2)-2*floor(ndiv/4)}
.param b2={floor(ndiv/4)-2*floor(ndiv/8)}
.param b3={floor(ndiv/8)-2*floor(ndiv/16)}
.param b4={floor(ndiv/16)-2*floor(ndiv/32)}

Vdd vdd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
Rsrc src clkn 100
Xdrive 0 vdd clkn clk INVx2_ASAP7_75t_R

* program bits from the register bank
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vn3 n3 0 {b3*vdd}
Vn4 n4 0 {b4*vdd}

Xdut clk n0 n1 n2 n3 n4 fb vdd 0 divider

* PFD input stand-in
Cpfd fb 0 {1f*cscale}

* The 100 MOhm shunt on every node gives the dynamic nodes a DC path, so the operating point converges.
.options method=trap rshunt=1e8
.tran 2p 18n

.control
foreach n 8 9 10 11 12 13 14 15 16
  alterparam ndiv=$n
  reset
  run
  wrdata ratio_$n v(clk) v(fb)
end
.endc
.end
