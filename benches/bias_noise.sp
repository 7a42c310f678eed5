Noise of vbn and vbp at the ring
* The driver puts the corner header and the ring_bias and ring_stage netlists after the title. The five
* stages are held in one state, which loads vbn and vbp as the ring does. Noise densities are in nV/rtHz
* at 10 kHz, 100 kHz, 1 MHz and 10 MHz, with the filter bypassed (fast) and in (slow).
.param range_code=2

vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
vrange0 range0 0 {(range_code-2*floor(range_code/2))*vdd}
vrange1 range1 0 {floor(range_code/2)*vdd}
vfast bias_fast 0 {vdd}

xbias vbn vbp vrest range0 range1 bias_fast vdd vss ring_bias
xstage1 vdd vss out1p out1n vbn vbp vdd vss ring_stage
xstage2 vss vdd out2p out2n vbn vbp vdd vss ring_stage
xstage3 vdd vss out3p out3n vbn vbp vdd vss ring_stage
xstage4 vss vdd out4p out4n vbn vbp vdd vss ring_stage
xstage5 vdd vss out5p out5n vbn vbp vdd vss ring_stage

.control
* Each noise run makes a spectrum plot and a total plot, so the spectra are noise1, 3, 5 and 7.
* sparse solver, since KLU breaks .noise
option sparse

* filter bypassed
noise v(vbn) vsupply dec 10 1k 100meg
let vbn_fast_10k = noise1.onoise_spectrum[10] * 1e9
echo vbn_fast_10k = $&vbn_fast_10k
let vbn_fast_100k = noise1.onoise_spectrum[20] * 1e9
echo vbn_fast_100k = $&vbn_fast_100k
let vbn_fast_1m = noise1.onoise_spectrum[30] * 1e9
echo vbn_fast_1m = $&vbn_fast_1m
let vbn_fast_10m = noise1.onoise_spectrum[40] * 1e9
echo vbn_fast_10m = $&vbn_fast_10m
noise v(vbp) vsupply dec 10 1k 100meg
let vbp_fast_10k = noise3.onoise_spectrum[10] * 1e9
echo vbp_fast_10k = $&vbp_fast_10k
let vbp_fast_100k = noise3.onoise_spectrum[20] * 1e9
echo vbp_fast_100k = $&vbp_fast_100k
let vbp_fast_1m = noise3.onoise_spectrum[30] * 1e9
echo vbp_fast_1m = $&vbp_fast_1m
let vbp_fast_10m = noise3.onoise_spectrum[40] * 1e9
echo vbp_fast_10m = $&vbp_fast_10m

* filter in
alter vfast dc = 0
noise v(vbn) vsupply dec 10 1k 100meg
let vbn_slow_10k = noise5.onoise_spectrum[10] * 1e9
echo vbn_slow_10k = $&vbn_slow_10k
let vbn_slow_100k = noise5.onoise_spectrum[20] * 1e9
echo vbn_slow_100k = $&vbn_slow_100k
let vbn_slow_1m = noise5.onoise_spectrum[30] * 1e9
echo vbn_slow_1m = $&vbn_slow_1m
let vbn_slow_10m = noise5.onoise_spectrum[40] * 1e9
echo vbn_slow_10m = $&vbn_slow_10m
noise v(vbp) vsupply dec 10 1k 100meg
let vbp_slow_10k = noise7.onoise_spectrum[10] * 1e9
echo vbp_slow_10k = $&vbp_slow_10k
let vbp_slow_100k = noise7.onoise_spectrum[20] * 1e9
echo vbp_slow_100k = $&vbp_slow_100k
let vbp_slow_1m = noise7.onoise_spectrum[30] * 1e9
echo vbp_slow_1m = $&vbp_slow_1m
let vbp_slow_10m = noise7.onoise_spectrum[40] * 1e9
echo vbp_slow_10m = $&vbp_slow_10m

.endc
.end
