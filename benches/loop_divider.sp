* Behavioural feedback divider of the settling run, N from n4..n0 and a fixed delay

* The count is the oscillator phase since the release of rst, in feedback cycles. Each rising edge of fb
* comes N oscillator cycles and the divider's delay after the previous one. The delay is taken as a phase
* lag of delay*fref feedback cycles, which holds while the oscillator runs near N*fref.
.subckt loop_divider phase n0 n1 n2 n3 n4 rst fb vdd vss delay=50p fref=300e6 sharpness=58 rout=200

* divide ratio
bratio ratio vss v = {(v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4)) / v(vdd)}

* phase held while rst is high
* The gate is exactly zero below 0.3 vdd, so that the held phase cannot leak once released.
bhold vss held i = {1000 * v(phase, held) * min(max((v(rst)/v(vdd) - 0.3) / 0.4, 0), 1)}
chold held vss 1n

* output
* fb stays low for three quarters of a count after the release, then rises at each whole count plus the lag.
bcount count vss v = {v(phase, held) / max(v(ratio), 1)}
bout out vss v = {v(vdd) * 0.25 * (1 + tanh(sharpness * sin(6.283185307179586 * (v(count) - delay*fref))))
+ * (1 + tanh(sharpness * (v(count) - 0.75)))}
rout out fb {rout}
.ends loop_divider
