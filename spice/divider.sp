* Programmable divider, N = 8 to 31 from n4..n0, four div23 cells with range extension and reset

.subckt divider clk n0 n1 n2 n3 n4 rst fb vdd vss

* release of cell 0 retimed to clk
* Cells 1 to 3 sit with their clocks stopped low, so they take rst as it comes. Cell 0 runs on the
* DCO, so its release goes through a kit flop and lands just after a rising edge of clk. Its first
* stages then have a whole low phase to settle, whatever the phase of rst.
Xrelease_inv vss vdd rst rst_b INVxp33_ASAP7_75t_R
Xrelease vss vdd clk rst_b rst_retimed DFFHQNx1_ASAP7_75t_R

* cell chain, fastest first
Xcell0 clk n0 mod1 fb div1 rst_retimed vdd vss div23
Xcell1 div1 n1 mod2 mod1 div2 rst vdd vss div23
Xcell2 div2 n2 mod3x mod2 div3 rst vdd vss div23
Xcell3 div3 n3 vdd mod3 div4 rst vdd vss div23

* range extension
* With n4 low the chain ends at cell 2, whose modin is then held high (N = 8 to 15).
Xmodinv vss vdd mod3 mod3n INVxp33_ASAP7_75t_R
Xextend vss vdd mod3n n4 mod3x NAND2xp33_ASAP7_75t_R

* wire loads between cells
Cw_div1 div1 vss {cwire*max(cscale,1)}
Cw_div2 div2 vss {cwire*max(cscale,1)}
Cw_div3 div3 vss {cwire*max(cscale,1)}
Cw_div4 div4 vss {cwire*max(cscale,1)}
Cw_mod1 mod1 vss {cwire*max(cscale,1)}
Cw_mod2 mod2 vss {cwire*max(cscale,1)}
Cw_mod3 mod3 vss {cwire*max(cscale,1)}
Cw_mod3n mod3n vss {cwire*max(cscale,1)}
Cw_mod3x mod3x vss {cwire*max(cscale,1)}
Cw_rst_b rst_b vss {cwire*max(cscale,1)}
Cw_rst_retimed rst_retimed vss {cwire*max(cscale,1)}

.ends divider
