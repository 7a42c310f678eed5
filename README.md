# TX clock PLL for the ASAP7 serial-link test chip

This IP is the transmit clock of the serial-link PHY. It is a hybrid integer-N PLL that multiplies a
300 MHz reference by 8 to 16 and delivers 2.4 to 4.8 GHz to the serializer. The oscillator is a
five-stage differential CML ring DCO tuned by MOS-capacitor banks. An analog proportional path (PFD,
charge pump, loop resistor and ripple capacitor) moves a small varactor on every ring stage, and a digital
integral path (sampling flop, accumulator and first-order delta-sigma dither) moves the fine bank. It is a
pre-layout design on the kit's predictive FinFET models, at 0.7 V ±5 % and −40 to 125 °C.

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

Figures of one whole sign-off run (`signoff run signoff/txpll.toml`, called by `.ci/run` in a fresh
clone of commit 6804c85 with an empty HOME) on the schematic netlists. The loop rows use the specification's two-run form:
the settling run keeps the detector, flop, pump and filter as transistors with the logic from its RTL and a
behavioural oscillator and divider fitted at that corner, and the check runs ten reference cycles of the
whole transistor deck. The model rows come from the sampled model with parameters from block runs at the
same corner. Rows that are not met or not built yet stand on `signoff/pending` with their reasons, and the
datasheet (`doc/datasheet.rst`) gives each figure with the run that made it.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock error, final 20 cycles (ps) | 3.35 | 3.06 | 3.56 | at most 10 | schematic, settling run |
| cycle count error | 0 | 0 | 0 | 0 | schematic, transistor check |
| reference spur at 4.8 GHz (dBc) | −55.1 | −57.3 | −51.5 | at most −35 | schematic, settling run |
| power at 4.8 GHz (mW) | 4.30 | | | at most 20 at tt | schematic, transistor check (logic not included) |
| sign changes, final 20 cycles | 12 | 10 | 11 | at least 1 (ours) | schematic, settling run |
| start offset at closing (ps) | −3.0 | −2.3 | −4.4 | −20 to 20 (ours) | schematic, settling run |
| model against transistors (%) | 30.6 | 25.5 | 63.9 | at most 20 | model and transistor check, open |
| closed-loop bandwidth, N = 8 to 16 (MHz) | 11.4 to 17.3 | 8.32 to 17.2 | 17.4 to 19.3 | 8 to 20 | model |
| peaking (dB) | 0.79 | 1.16 | 0.51 | at most 2 | model |
| lock time after the band search (µs) | 0.863 | 0.863 | 0.863 | at most 3 | model |
| jitter, 10 kHz to 100 MHz at 4.8 GHz (ps) | refused (1.64) | refused (2.13) | refused (2.14) | at most 5 | model estimate, open |
| pump full scale over the largest code used | 2.67 | 2.05 | 2.70 | at least 1.5 (ours) | model bench |
| DCO lowest and highest frequency (GHz) | 1.295, 6.928 | 1.421, 5.227 | 1.372, 10.04 | at most 2.4, at least 4.8 | schematic, DCO tuning bench |
| least band overlap (%) | 57.2 | 56.9 | 50.0 | at least 20 | schematic, DCO tuning bench |
| top code at SS −40 °C, bottom code at SS 125 °C with fast passives (GHz) | | 5.992, 2.025 | | at least 5.04, at most 2.28 (ours) | schematic, DCO tuning bench |
| pushing (%/%) | 0.194 | 0.269 | 0.232 | at most 0.5 | schematic, DCO bench |
| divide ratios counted wrong at 6.3 GHz and at 1.25 times the search's top | 0, 0 | 0, 0 | 0, 0 | 0 (ours) | schematic, divider bench |
| pump zero-charge offset, code 6 (ps) | −1.29 | 1.00 | −1.74 | −3 to 3 (ours) | schematic, pump offset bench |
| flop decision less pump zero-charge point (ps) | 1.38 | −0.88 | 1.84 | −2 to 2 (ours) | schematic, pump offset bench |
| logic bench failed checks, unknown outputs after reset | 0, 0 | | | 0 | RTL in Icarus, model as plant |
| fine reversals, 20 mismatch seeds | 0 | 0 | 0 | 0 | schematic, DCO fine bench |
| fine carry kick, 63 to 64 (ps) | 0.53 | 0.09 | 2.14 | at most 2 (ours) | schematic, DCO fine bench, open at ff |
| flow | | | | | not built yet |

The runs carry no device noise, so no figure here is a random jitter. The jitter is an estimate from
simulated sensitivities and device noise, and the estimate refuses its result when the ring's figure of
merit falls outside −150 to −165 dBc/Hz, and the figure in parentheses is the one it refused. The whole
`.ci/run` of commit 6804c85 took 45 minutes of wall time and 202 CPU minutes on 8 cores of a machine on
which the same benches run about twice as long as on the one of the run before (95 CPU minutes), which is
over the 150 CPU minutes that CI is allowed and stands on `signoff/pending` as `ci_cpu`.

## Running it

Two commands set everything up on a fresh machine and run it:

| Job | Command |
|---|---|
| main job: the whole closed loop on transistors at one corner (`CORNER=tt` by default), printing its figures | `make loop` |
| tests: build everything, run the unit tests, sign off every configuration, print the open items | `make check` |

`.ci/run` installs the Python packages (pytest and cocotb) in `build/venv` and then runs `make check`.
One longer job stays outside CI: `make model-tables` renews the model's corner tables that the logic bench
reads.

The project needs these tools on the path: `signoff`, ngspice 45 with its XSPICE `d_cosim` model and
the Icarus bridge (`ivlng`), Icarus Verilog, xschem, Python 3.11 with NumPy, and `make`. `signoff` is
the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics drawn by hand, our FinFET symbols, the netlister |
| `spice/` | the levels above the leaves: `dco`, `divider`, `txpll` |
| `benches/` | ngspice decks and the Python drivers and measurements behind them |
| `rtl/`, `tb/` | the control logic in SystemVerilog, its reset test and the cocotb bench around the loop model |
| `model/` | the sampled loop model, its block characterisation, the jitter estimate and the corner tables |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design-review table, design notes and the phase-noise plot |
| `tests/` | unit tests of the measurements, bench drivers and model, and the logic bench's cases |
