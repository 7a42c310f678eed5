DCO stepped through a schedule of codes
* The DCO benches fill the @...@ fields. Every code bit steps with a 20 ps edge at the start of a dwell,
* and vctrl sits at a stepped offset from the DCO's own vrest.
@HEADER@
@NETLISTS@
.param vsup={vdd*@SUPPLY@}

* supply and codes
@POWER@
vground vss 0 0
@CODES@

@DCO@

* next stage
@LOAD@

@START@
.options method=trap
.tran @STEP@ @STOP@ 0 @STEP@ @UIC@

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
@KEEP@
run
@PROBES@
@WRITE@
@SAVE@
.endc
.end
