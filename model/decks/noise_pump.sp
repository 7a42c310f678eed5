Charge pump noise with both switches closed
* In lock both switches close for the detector's reset delay every comparison, and out sits at vrest.
* noise.py fills the @...@ fields.
@HEADER@
@NETLISTS@

vsupply vdd 0 {vdd}
vground vss 0 0
* .noise needs an input source, and this one drives nothing
vinput input 0 dc 0 ac 1
rinput input 0 1meg noisy=0
@SOURCES@
vhold_out out 0 dc @VREST@
hsense sense 0 vhold_out 1
xpump @PORTS@ charge_pump

.options sparse

.control
noise v(sense) vinput lin 2 @LOW@ @HIGH@ 1

print all > pump.txt
.endc
.end
