* Transmit-clock PLL, all analog blocks at transistor level
.subckt txpll ref clk_p clk_n range0 range1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither icp0 icp1 icp2 icp3 icp4 pump_en div_rst pfd_rst bias_fast
+ n0 n1 n2 n3 n4 early fb vctrl vdd vss probe_up probe_dn rloop=7.5k cripple=90f

* oscillator and its outputs
xdco vctrl vrest range0 range1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither bias_fast ring_p ring_n vdd vss dco
xconvert ring_p ring_n osc oscb vdd vss cml2cmos
xbuffer_p osc clk_p vdd vss clk_buf
xbuffer_n oscb clk_n vdd vss clk_buf

* feedback divider
xdivider osc n0 n1 n2 n3 n4 div_rst fb vdd vss divider

* pump probe gates on the detector inputs
* probe_up holds fb_pfd low, so UP stays set and the pump sources into R, and probe_dn holds ref_pfd low,
* so DN stays set and the pump sinks. Either one turns on the pump's half-unit probe leg. Both inputs pass
* the same NAND2 and inverter with an INVx1 on pin B, because with pin B of one NAND2 tied to vdd the
* feedback came 0.3 to 0.7 ps later.
xprobe_up_inv vss vdd probe_up probe_up_b INVx1_ASAP7_75t_R
xfb_gate vss vdd fb probe_up_b fb_gate_b NAND2xp5_ASAP7_75t_R
xfb_drive vss vdd fb_gate_b fb_pfd INVx1_ASAP7_75t_R
xprobe_dn_inv vss vdd probe_dn probe_dn_b INVx1_ASAP7_75t_R
xref_gate vss vdd ref probe_dn_b ref_gate_b NAND2xp5_ASAP7_75t_R
xref_drive vss vdd ref_gate_b ref_pfd INVx1_ASAP7_75t_R
xprobe_either vss vdd probe_up_b probe_dn_b pump_probe NAND2xp5_ASAP7_75t_R

* phase detector, sign flop and pump
xpfd ref_pfd fb_pfd pfd_rst up dn vdd vss pfd
xflop up dn early vdd vss bb_flop
xpump up dn pump_en icp0 icp1 icp2 icp3 icp4 pump_probe vctrl vdd vss charge_pump

* proportional path filter
* 7.5k with the reset pump constant holds 8 to 20 MHz at every corner and N; 90f keeps R times all of vctrl near 0.93 ns
rzero vctrl vrest {rloop*rscale}
cripple vctrl vss {cripple*cscale}

* wire loads
cw_vctrl vctrl vss {cwire*max(cscale,1)}
cw_vrest vrest vss {cwire*max(cscale,1)}
cw_ring_p ring_p vss {cwire*max(cscale,1)}
cw_ring_n ring_n vss {cwire*max(cscale,1)}
cw_osc osc vss {cwire*max(cscale,1)}
cw_oscb oscb vss {cwire*max(cscale,1)}
cw_up up vss {cwire*max(cscale,1)}
cw_dn dn vss {cwire*max(cscale,1)}
cw_fb fb vss {cwire*max(cscale,1)}
cw_probe_up_b probe_up_b vss {cwire*max(cscale,1)}
cw_probe_dn_b probe_dn_b vss {cwire*max(cscale,1)}
cw_pump_probe pump_probe vss {cwire*max(cscale,1)}
cw_fb_gate_b fb_gate_b vss {cwire*max(cscale,1)}
cw_fb_pfd fb_pfd vss {cwire*max(cscale,1)}
cw_ref_gate_b ref_gate_b vss {cwire*max(cscale,1)}
cw_ref_pfd ref_pfd vss {cwire*max(cscale,1)}
cw_early early vss {cwire*max(cscale,1)}
.ends
