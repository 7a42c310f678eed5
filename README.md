# TX clock PLL for the ASAP7 serial-link test chip

This IP is the transmit clock of the serial-link PHY. It is a hybrid integer-N PLL that multiplies a
300 MHz reference by 8 to 16 and delivers 2.4 to 4.8 GHz to the serializer. The oscillator is a
five-stage differential CML ring DCO tuned by MOS-capacitor banks. An analog proportional path (PFD,
charge pump, loop resistor and ripple capacitor) moves a small varactor on every ring stage, and a digital
integral path (sampling flop, accumulator and first-order delta-sigma dither) moves the fine bank. It is a
pre-layout design on the kit's predictive FinFET models, at 0.7 V ±5 % and −40 to 125 °C.

The logic, in SystemVerilog, picks the current range and coarse band by counting feedback edges, with the
fine code starting near mid-scale, and then holds a small pump current into the loop resistor and counts
again, so that it sets the pump code from the measured proportional gain. In lock it runs the integral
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

Each figure below comes from the clean-clone sign-off run of commit 43b6ca2 (`signoff run
signoff/txpll.toml`, called by `.ci/run` in a fresh clone with an empty HOME) on the schematic netlists.
The loop rows use the specification's two-run form: the settling run keeps the detector, flop, pump and filter as
transistors with the logic from its RTL and a behavioural oscillator and divider fitted at that corner,
and the check runs ten reference cycles of the whole transistor deck. Each loop and model bench
characterises its own corner first. The model rows come from the sampled model with parameters from
those block runs. Rows that are not met or not built yet stand on `signoff/pending` with their reasons,
and the datasheet (`doc/datasheet.rst`) gives each figure with the run that made it.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock error, final 20 cycles (ps) | 4.696 | 3.968 | 5.648 | at most 10 | schematic, settling run |
| cycle count error | 0 | 0 | 0 | 0 | schematic, transistor check |
| reference spur at 4.8 GHz (dBc) | −60.26 | −63.37 | −57.41 | at most −35 | schematic, settling run |
| power at 4.8 GHz (mW) | 4.356 | | | at most 20 at tt | schematic, transistor check (logic not included) |
| sign changes, final 20 cycles | 7 | 12 | 5 | at least 1 (ours) | schematic, settling run |
| start offset at closing (ps) | −1.632 | −0.933 | −2.205 | −20 to 20 (ours) | schematic, settling run |
| lock error at N = 8, final 20 cycles (ps) | | 2.99 | | at most 10 (ours) | schematic, settling run at N = 8 |
| sign changes at N = 8, final 20 cycles | | 0 (not met) | | at least 1 (ours) | schematic, settling run at N = 8 |
| cycle count error at N = 8 | | 0 | | 0 (ours) | schematic, transistor check at N = 8 |
| model against transistors (%) | 7.29 | 4.61 | 4.85 | at most 20 | model and transistor check |
| pump charge per ps over its DC current | 0.961 | 1.112 | 0.871 | | schematic, detector and pump run of the model bench |
| closed-loop bandwidth, N = 8 to 16 (MHz) | 10.53 to 11.63 | 11.21 to 12.30 | 9.088 to 10.73 | 8 to 20 | model |
| peaking (dB) | 0.221 | 0.100 | 0.305 | at most 2 | model |
| spread of the proportional gain over N (%) | 8.94 | 8.36 | 16.1 | | model |
| lock time after the band search (µs) | 0.863 | 0.863 | 1.080 | at most 3 | model |
| lock time, errors within 10 ps (µs) | 0.343 | 0.203 | 0.473 | | model |
| lock time, the logic's lock flag (µs) | 0.863 | 0.863 | 1.080 | | model |
| jitter, 10 kHz to 100 MHz at 4.8 GHz (ps) | 1.755 | 2.532 | 2.244 | at most 5 (stretch 3.5) | model estimate |
| jitter with an assumed 3 MHz 1/f³ corner (ps) | 2.159 | 3.373 | 2.704 | | model estimate, assumed flicker |
| ring figure of merit (dBc/Hz) | −150.3 | −146.7 | −148.8 | refused beyond the bound of any ring | model estimate |
| detector jitter, low and high (ps) | 1.887, 2.267 | 2.626, 3.443 | 2.403, 2.837 | | model estimate |
| pump full scale over the largest code used | 2.67 | 1.92 | 3.28 | at least 1.5 (ours) | model bench |
| DCO lowest and highest frequency (GHz) | 1.293, 6.968 | 1.424, 5.551 | 1.274, 9.444 | at most 2.4, at least 4.8 | schematic, DCO tuning bench |
| least band overlap (%) | 57.00 | 55.40 | 49.72 | at least 20 | schematic, DCO tuning bench |
| top code at SS −40 °C, bottom code at SS 125 °C with fast passives (GHz) | | 5.839, 2.105 | | at least 5.04, at most 2.28 (ours) | schematic, DCO tuning bench |
| pushing (%/%) | 0.154 | 0.0927 | 0.216 | at most 0.5 | schematic, DCO pushing bench |
| largest ring drift over a pushing window, `dco_drift` (ppm/ns) | 1.24 | 1.87 | 3.32 | a tenth of a fine step over the window (ours) | schematic, DCO pushing bench |
| divide ratios counted wrong at 6.3 GHz and at 1.25 times the search's top | 0 | 0 | 0 | 0 (ours) | schematic, divider bench |
| pump zero-charge offset, code 6 (ps) | −1.289 | 0.997 | −1.724 | −3 to 3 (ours) | schematic, pump offset bench |
| flop decision less pump zero-charge point (ps) | 1.382 | −0.883 | 1.818 | −2 to 2 (ours) | schematic, pump offset bench |
| worst pump zero-charge offset over 10 mismatch seeds, code 6 (ps) | 96.587 (not met) | 59.199 (not met) | none, seed 9 not measured (not met) | −3 to 3 (ours) | schematic, pump offset bench, mismatch seeds |
| worst flop decision less zero-charge point over 10 mismatch seeds (ps) | −97.203 (not met) | −60.410 (not met) | none, seed 9 not measured (not met) | −2 to 2 (ours) | schematic, pump offset bench, mismatch seeds |
| reference spur at 4.8 GHz of the worst mismatch seed (dBc) | −32.5 (not met) | −35.53 | none, seeds 5 and 9 not measured (not met) | at most −35 (ours) | model locked on the model bench's own seed runs |
| logic bench failed checks, unknown outputs after reset | 0, 0 | | | 0 | RTL in Icarus, model as plant |
| fine reversals, 20 mismatch seeds | 0 | 0 | 0 | 0 | schematic, DCO fine bench |
| fine carry kick, 63 to 64 (ps) | 0.641 | 0.100 | 1.778 | at most 2 (ours) | schematic, DCO fine bench |
| flow | | | | | not built yet |

The three mismatch rows are not from the clean-clone run. They come from `signoff sim signoff/txpll.toml pump_offset --corner C` on commit 0682c9c (tt, ss) and 28aafb3 (ff), and from `signoff sim signoff/txpll.toml model --corner C` on commit 005a335 (tt, ss) and 5553954 (ff).

The runs carry no device noise, so no figure here is a random jitter. The jitter is an estimate from
simulated sensitivities and device noise. The ASAP7 model cards carry no flicker parameters, so the
simulated flicker is BSIM-CMG's default, and the second jitter row assumes a ring 1/f³ corner of 3 MHz
instead. The estimate is refused only when the ring's figure of merit lies beyond the physical bound of
any ring. The whole `.ci/run` took 125.2 CPU minutes and 28.5 minutes of wall time on 8 cores,
against the 150 CPU minutes that CI is allowed. Its verdict was `SIGNOFF OPEN`, because the sign at
N = 8 does not change over the final 20 cycles and the logic's flow is not built yet.

The whole transistor loop (`make loop` at tt on commit 239ad4c, which differs from 43b6ca2 only in two
design notes) locked within 4.415 ps over its final 20 cycles, with 7 sign changes, a spur of −57.77 dBc,
no cycle count error and 4.356 mW, in 52.2 CPU minutes.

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
| renew the model's corner tables that the logic bench and `make quick` read | `make model-tables` |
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
