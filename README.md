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
clone with an empty HOME) on the schematic netlists. The loop rows use the specification's two-run form:
the settling run keeps the detector, flop, pump and filter as transistors with the logic from its RTL and a
behavioural oscillator and divider fitted at that corner, and the check runs ten reference cycles of the
whole transistor deck. The model rows come from the sampled model with parameters from block runs at the
same corner. Rows that are not met or not built yet stand on `signoff/pending` with their reasons, and the
datasheet (`doc/datasheet.rst`) gives each figure with the run that made it.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock error, final 20 cycles (ps) | 3.54 | 2.77 | 4.76 | at most 10 | schematic, settling run |
| cycle count error | 0 | 0 | 0 | 0 | schematic, transistor check |
| reference spur at 4.8 GHz (dBc) | −55.9 | −59.0 | −49.9 | at most −35 | schematic, settling run |
| power at 4.8 GHz (mW) | 3.59 | 2.99 | 3.13 | at most 20 at tt | schematic, transistor check (logic not included) |
| sign changes, final 20 cycles | 12 | 14 | 12 | at least 1 (ours) | schematic, settling run |
| start offset at closing (ps) | −2.0 | −1.1 | −4.9 | −20 to 20 (ours) | schematic, settling run |
| model against transistors (%) | 19.3 | 75.8 | 39.9 | at most 20 | model and transistor check, open |
| closed-loop bandwidth, N = 8 to 16 (MHz) | 8.66 to 11.5 | no figure | 13.4 to 16.6 | 8 to 20 | model, open at ss |
| peaking (dB) | 1.57 | no figure | 1.06 | at most 2 | model, open at ss |
| lock time after the band search (µs) | 1.08 | no figure | 1.08 | at most 3 | model, open at ss |
| jitter, 10 kHz to 100 MHz at 4.8 GHz (ps) | 2.09 | no figure | refused | at most 5 | model estimate, open |
| pump full scale over the largest code used | 5.78 | no figure | 5.85 | at least 1.5 (ours) | model bench, open at ss |
| pushing (%/%) | 0.361 | 0.662 | 0.288 | at most 0.5 | schematic, DCO bench, open |
| divide ratios counted wrong at 6.3 GHz and at 1.25 times the search's top | 0, 0 | 0, 0 | 0, 0 | 0 (ours) | schematic, divider bench |
| pump zero-charge offset, code 6 (ps) | −1.29 | 0.99 | −1.74 | −3 to 3 (ours) | schematic, pump offset bench |
| flop decision less pump zero-charge point (ps) | 1.38 | −0.88 | 1.83 | −2 to 2 (ours) | schematic, pump offset bench |
| logic bench failed checks, unknown outputs after reset | 0, 0 | | | 0 | RTL in Icarus, model as plant |
| DCO range, band overlap, fine monotonicity | | | | | `make dco-long`, outside CI (datasheet) |
| flow | | | | | not built yet |

The runs carry no device noise, so no figure here is a random jitter. The jitter is an estimate from
simulated sensitivities and device noise. The whole `.ci/run` took 38 minutes of wall time and 169 CPU
minutes on 8 cores.

## Running it

Two commands set everything up on a fresh machine and run it:

| Job | Command |
|---|---|
| main job: the whole closed loop on transistors at one corner (`CORNER=tt` by default), printing its figures | `make loop` |
| tests: build everything, run the unit tests, sign off every configuration, print the open items | `make check` |

`.ci/run` installs the Python packages (pytest and cocotb) in `build/venv` and then runs `make check`.
Two longer jobs stay outside CI and record their results in the datasheet: `make dco-long` runs the DCO
tuning and fine benches at every corner, and `make model-tables` renews the model's corner tables that the
logic bench reads.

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
