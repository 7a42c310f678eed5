# TX clock PLL for the ASAP7 serial-link test chip

This IP is the transmit clock of the serial-link PHY. It is a hybrid integer-N PLL that multiplies a
300 MHz reference by 8 to 16 and delivers 2.4 to 4.8 GHz to the serializer. The oscillator is a
five-stage differential CML ring DCO tuned by MOS-capacitor banks. An analog proportional path (PFD,
charge pump, loop resistor and ripple capacitor) moves a small varactor on every ring stage, and a digital
integral path (sampling flop, accumulator and first-order delta-sigma dither) moves the fine bank. It is a
pre-layout design on the kit's predictive FinFET models, at 0.7 V ±5 % and −40 to 125 °C.

The logic, in SystemVerilog, picks the current range and coarse band by counting feedback edges, with the
fine code starting near mid-scale, and then draws a small probe current out of the loop resistor and
drives it into the resistor, counting each time, so that it sets the pump code from the measured
proportional gain. In lock it runs the integral
path, hops the coarse code when the fine code nears a rail, and watches for loss of lock, an acquisition
time-out and a stopped reference.

```
 ref 300 MHz ─┬──────────────► PFD ──up/dn──► charge pump ──► vctrl ──► varactors ─┐
              │                 ▲  │                    R to vrest, Cr             │
              │              fb │  └─► bb_flop ── early ─┐                         ▼
              │                 │                        ▼                 5-stage CML ring DCO
              │                 │                txpll_ctrl (300 MHz)      coarse, fine, dither banks
              │                 │      range, coarse, fine, dither ──────► plate drivers, replica bias
              │                 │                                                  │
              │           divider ÷N (TSPC 2/3 chain) ◄──── cml2cmos ◄─────────────┘
              │                                               │
              └─► logic clock                            clk_buf ──► clk_p, clk_n to the serializer
```

## Results

Each figure below comes from the clean-clone sign-off run of commit c32976c (`signoff run
signoff/txpll.toml`, called by `.ci/run` in a fresh clone with an empty HOME) on the schematic netlists.
The table is made by `benches/margins.py` from that run's `spec/values.csv`, and the datasheet's margin
table, made the same way, adds the run behind each row. A margin is a share of the limit (of half the
window for a two-sided row), or the distance in the row's unit where the limit is zero. The loop rows use
the specification's two-run form: a settling run with the detector, flop, pump and filter as transistors,
the logic from its RTL and a behavioural oscillator and divider fitted at that corner, and ten reference
cycles of the whole transistor deck. The model rows come from the sampled model with parameters from the
bench's own block runs. The mismatch rows run ten fixed seeds at tt. Rows that are not met or not built
stand on `signoff/pending` with their reasons.

| Row | tt | ss | ff | Limit | Least margin | Run |
|---|---|---|---|---|---|---|
| pump_headroom | 2.67 | 1.81 | 3.28 | >= 1.5 ratio | 20.7 % | schematic |
| divider_ratio | 0 | 0 | 0 | <= 0 ratios | 0 ratios | schematic |
| divider_reset | 0 | 0 | 0 | <= 0 ratios | 0 ratios | schematic |
| divider_fast | 0 | 0 | 0 | <= 0 ratios | 0 ratios | schematic |
| lock_signs | 8 | 11 | 8 | >= 1 flips | 700.0 % | schematic |
| loop_start | -0.986 | -0.829 | -1.09 | -20 to 20 ps | 94.5 % | schematic |
| probe_gain | 0.8979 | 0.8606 | 0.9002 | 0.8 to 1.25 ratio | 26.9 % | schematic |
| handover_lock | 0.863 | 0.65 | 0.863 | <= 3 us | 71.2 % | model, with the handover runs on the schematic |
| pump_offset | -1.288 | 0.997 | -1.724 | -3 to 3 ps | 42.5 % | schematic |
| flop_offset | 1.382 | -0.884 | 1.818 | -2 to 2 ps | 9.1 % | schematic |
| pump_offset_mismatch | 96.57 |  |  | -3 to 3 ps | -3119.1 % | schematic |
| flop_offset_mismatch | -97.19 |  |  | -2 to 2 ps | -4759.4 % | schematic |
| mismatch_spur | -30.15 |  |  | <= -35 dBc | -13.9 % | model, with seeds run on the schematic |
| dco_raise | 0 | 0 | 0 | <= 0 steps | 0 steps | schematic |
| dco_high_cold |  | 5.839 |  | >= 5.04 GHz | 15.9 % | schematic |
| dco_low_fast_passive |  | 2.105 |  | <= 2.28 GHz | 7.7 % | schematic |
| dco_drift | 1.24 | 1.87 | 3.32 | <= 48.1 ppm/ns | 93.1 % | schematic |
| fine_kick | 0.641 | 0.1 | 1.778 | <= 2 ps | 11.1 % | schematic |
| lock_n8 |  | 4.617 |  | <= 10 ps | 53.8 % | schematic |
| lock_signs_n8 |  | 0 |  | >= 1 flips | -100.0 % | schematic |
| lock_count_n8 |  | 0 |  | <= 0 cycles | 0 cycles | schematic |
| dco_low | 1.293 | 1.424 | 1.274 | <= 2.4 GHz | 40.7 % | schematic |
| dco_high | 6.968 | 5.551 | 9.444 | >= 4.8 GHz | 15.6 % | schematic |
| band_overlap | 57 | 55.4 | 49.72 | >= 20 % | 148.6 % | schematic |
| fine_monotonic | 0 | 0 | 0 | <= 0 steps | 0 steps | schematic |
| pushing | 0.154 | 0.0927 | 0.2164 | <= 0.5 %/% | 56.7 % | schematic |
| lock_typical | 4.056 |  |  | <= 10 ps | 59.4 % | schematic |
| lock | 4.056 | 2.608 | 4.566 | <= 10 ps | 54.3 % | schematic |
| lock_count | 0 | 0 | 0 | <= 0 cycles | 0 cycles | schematic |
| spur | -57.56 | -60.27 | -54.55 | <= -35 dBc | 55.9 % | schematic |
| power | 4.381 |  |  | <= 20 mW | 78.1 % | schematic |
| model_agreement | 15 | 6.01 | 3.85 | <= 20 % | 25.0 % | model against the schematic |
| bandwidth_low | 10.99 | 13 | 9.115 | >= 8 MHz | 13.9 % | model |
| bandwidth_high | 13.33 | 15.13 | 12.24 | <= 20 MHz | 24.3 % | model |
| peaking | 0.221 | 0.0773 | 0.322 | <= 2 dB | 83.9 % | model |
| lock_time | 0.863 | 0.863 | 1.08 | <= 3 us | 64.0 % | model |
| jitter | 1.667 | 2.296 | 2.081 | <= 5 ps | 54.1 % | model |
| jitter_stretch (stretch) | 1.667 | 2.296 | 2.081 | <= 3.5 ps | 34.4 % | model |
| logic_bench | 0 |  |  | <= 0 checks | 0 checks | RTL |
| logic_reset | 0 |  |  | <= 0 outputs | 0 outputs | RTL |
| flow_routing | no figure |  |  | <= 0 violations | no figure | not built |
| flow_setup | no figure |  |  | >= 0 ns | no figure | not built |
| flow_hold | no figure |  |  | >= 0 ns | no figure | not built |

The runs carry no device noise, so the jitter is an estimate from simulated sensitivities and device noise,
with BSIM-CMG's default flicker because the ASAP7 cards carry none. The run ended `SIGNOFF OPEN`, 35 of 42
items met: the seven that failed (the logic's flow, not built yet, the sign at N = 8, and the three
mismatch rows, which show that the pump's up and dn currents are not matched well enough) all stand on
`signoff/pending`. Every figure of a row that the run of commit 7032486 also made came out the same. The
whole `.ci/run` took 391.4 CPU minutes and 68.3 minutes of wall time on 8 cores with nothing else running,
on a machine that ran the unchanged benches about 1.8 times slower than in that run, far over the 150 CPU
minutes that CI is allowed (`ci_cpu` on `signoff/pending`).

The datasheet also reports every row with the wire loads doubled (`make wires`), the blocks' benches at the
crossings of the ranges (`make crossings`), and the whole transistor loop (`make loop`, tt, commit 3944413:
4.474 ps over its final 20 cycles, 7 sign changes, −58.58 dBc, 4.381 mW).

## Running it

Two commands set everything up on a fresh machine and run it:

| Job | Command |
|---|---|
| main job: the whole closed loop on transistors at one corner (`CORNER=tt` by default), printing its figures | `make loop` |
| tests: build everything, run the unit tests, sign off every configuration, print the open items | `make check` |

Two shorter commands help while designing:

| Job | Command |
|---|---|
| quick look: the model alone at one corner from its committed table (`model/tables/$CORNER.json`, `CORNER=tt` by default), printing the lock transient at N = 16 and the jitter by source and drawing both into `build/quick/`, in a few seconds | `make quick` |
| datasheet pictures: fresh runs of `dco_tune` at tt, ss and ff, `loop` and `model` at tt, side by side in `build/plots/`, then the pictures in `doc/plots/` | `make plots` |

`make quick` takes the jitter from the noise runs that the model bench stores in its table, so it fails
on a table written before the bench stored them, after it has printed the lock transient. `make loop` and
`make plots` print each run's stage and simulated time as they go (for example `loop/txpll_settling: 120
of 514 ns`), and the CPU and wall time of each bench at its end. `signoff sim` keeps a bench's output in
its `command.log` until the bench ends, so `benches/follow.py` shows the progress lines from that log.

`make check` sets up its own Python environment in `build/venv` (pytest, cocotb and matplotlib, with the
system's NumPy) before the tests, so it needs no other step. `.ci/run` installs `make` and `rsync` where they are
missing and then runs `make check`.

Longer jobs stay outside CI, and each writes what the datasheet shows:

| Job | Command |
|---|---|
| renew the model's corner tables that the logic bench and `make quick` read (with `-j3` the three corners run side by side: 17 to 27 CPU minutes a corner and 27 minutes of wall time on commit fda0e90) | `make -j3 model-tables` |
| every bench at tt, ss and ff with the wire loads at 0.15 and 0.3 fF, and the table `doc/tables/wire_loads.rst` (about 300 CPU minutes, `JOBS` runs side by side) | `make wires` |
| each block's shortest bench, the model and the loop at the four crossings of the ranges, and the table `doc/tables/crossings.rst` (about 150 CPU minutes) | `make crossings` |

The project needs these tools on the path: `signoff`, ngspice 45 with its XSPICE `d_cosim` model and
the Icarus bridge (`ivlng`), Icarus Verilog, xschem, Python 3.11 with NumPy and `venv`, and `make`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics drawn by hand, our FinFET symbols, the netlister |
| `spice/` | the levels above the leaves: `dco`, `divider`, `txpll` |
| `benches/` | ngspice decks and the Python drivers and measurements behind them |
| `rtl/`, `tb/` | the control logic in SystemVerilog, its reset test and the cocotb bench around the loop model |
| `model/` | the sampled loop model, its block characterisation, the jitter estimate and the corner tables |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design-review table, design notes, the pictures of `make plots` in `doc/plots/`, and in `doc/tables/` the tables of `make wires`, `make crossings` and `benches/margins.py` |
| `tests/` | unit tests of the measurements, bench drivers and model, and the logic bench's cases |
