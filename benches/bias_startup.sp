Ring bias start-up from power-up with bias_fast high
* The driver puts the corner header and the ring_bias and ring_stage netlists after the title and sets the
* range. The five stages are held in one state, which loads vbn and vbp as the ring does.
.param range_code=0 supply_scale=1

vsupply vdd 0 pwl(0 0 0.3n {vdd*supply_scale})
vground vss 0 0
vrange0 range0 0 pwl(0 0 0.3n {(range_code-2*floor(range_code/2))*vdd*supply_scale})
vrange1 range1 0 pwl(0 0 0.3n {floor(range_code/2)*vdd*supply_scale})
vfast bias_fast 0 pwl(0 0 0.3n {vdd*supply_scale})

xbias vbn vbp vrest range0 range1 bias_fast vdd vss ring_bias
xstage1 vdd vss out1p out1n vbn vbp vdd vss ring_stage
xstage2 vss vdd out2p out2n vbn vbp vdd vss ring_stage
xstage3 vdd vss out3p out3n vbn vbp vdd vss ring_stage
xstage4 vss vdd out4p out4n vbn vbp vdd vss ring_stage
xstage5 vdd vss out5p out5n vbn vbp vdd vss ring_stage

* The default reltol stops the power-up near 1 ns with "timestep too small" on pbias, and it leaves tens
* of uV of noise on the bias, more than the 100 ppm of the ring frequency that we look for.
.options method=trap reltol=1e-6

.control
save vbn vbp vrest xbias.vbn_drive xbias.vbp_drive xbias.vbn_filter xbias.vbp_filter
+ xbias.ref_gate xbias.ref_drain xbias.ref_source xbias.pbias xbias.nbias xbias.cascode xbias.start
+ xbias.swing_ref xbias.swing_gate xbias.vbn_replica xbias.replica_tail xbias.replica xbias.load_tail
+ xbias.amp_mirror xbias.amp_tail xbias.vbn_charge xbias.vbp_charge xbias.charge_mirror xbias.charge_tail
+ xbias.vbn_resistor xbias.vbp_resistor xbias.leg0_gate xbias.leg1_gate
tran 1n 30u 0 20n uic

let vbn_error = v(xbias.vbn_filter) - v(xbias.vbn_drive)
let vbp_error = v(xbias.vbp_filter) - v(xbias.vbp_drive)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bias_startup.txt vbn vbp vrest vbn_error vbp_error

* settled node voltages, for the operating point of the DCO runs
let last = length(time) - 1
foreach node ref_gate ref_drain ref_source pbias nbias cascode start swing_ref swing_gate vbn_replica replica_tail vbn_drive replica load_tail amp_mirror amp_tail vbp_drive vbn_filter vbp_filter vbn_charge vbp_charge charge_mirror charge_tail vbn_resistor vbp_resistor leg0_gate leg1_gate
  let settled = v(xbias.$node)[last]
  echo settled_$node = $&settled
end
let settled = v(vbn)[last]
echo settled_vbn = $&settled
let settled = v(vbp)[last]
echo settled_vbp = $&settled
let settled = v(vrest)[last]
echo settled_vrest = $&settled
.endc
.end
