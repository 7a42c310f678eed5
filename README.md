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
              │                 │              txpll_integral (300 MHz)    coarse, fine, dither banks
              │                 │                 fine, dither ──────────► plate drivers, replica bias
              │                 │                                                  │
              │           divider ÷N (TSPC 2/3 chain) ◄──── cml2cmos ◄─────────────┘
              │                                               │
              └─► logic clock                            clk_buf ──► clk_p, clk_n to the serializer
```

## Results

Figures of one whole sign-off run (`signoff run signoff/txpll.toml`, called by `.ci/run` in a fresh
clone) on the schematic netlists, with all blocks at transistor level and the integral path from its RTL.
The closed loop runs at N = 16. Rows that are not met or not built yet stand on `signoff/pending` with
their reasons, and the datasheet (`doc/datasheet.rst`) gives each figure with the run that made it.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock error, final 20 cycles (ps) | 6.54 | 3.45 | 2.38 | at most 10 | schematic, transistor loop |
| cycle count error | 0 | 0 | 0 | 0 | schematic, transistor loop |
| reference spur at 4.8 GHz (dBc) | −65.9 | −68.2 | −66.7 | at most −35 | schematic, transistor loop |
| power at 4.8 GHz (mW) | 3.05 | 2.28 | 4.26 | at most 20 at tt | schematic, transistor loop (logic not included) |
| divide ratios 8 to 16 counted wrong | 0 | 0 | 0 | 0 (ours) | schematic, divider bench |
| pump zero-charge offset, code 6 (ps) | −0.85 | 1.83 | −1.58 | −3 to 3 (ours) | schematic, pump offset bench |
| sign changes, final 20 cycles | 0 | 0 | 0 | at least 1 (ours) | schematic, transistor loop, open |
| DCO range, band overlap, fine monotonicity, pushing | | | | | not built yet |
| bandwidth, peaking, lock time, jitter, model agreement | | | | | model not built yet |
| logic bench, reset test, flow | | | | | not built yet |

The runs carry no device noise, so no figure here is a random jitter.

## Running it

Two commands set everything up on a fresh machine and run it:

| Job | Command |
|---|---|
| main job: the closed transistor loop at the typical corner, printing its figures | `make loop` |
| tests: build everything, run the unit tests, sign off every configuration, print the open items | `make check` |

`.ci/run` installs the Python packages in `build/venv` and then runs `make check`.

The project needs these tools on the path: `signoff`, ngspice 45 with its XSPICE `d_cosim` model and
the Icarus bridge (`ivlng`), Icarus Verilog, xschem, Python 3.11 with NumPy, and `make`. `signoff` is
the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, our FinFET symbols, the netlister |
| `spice/` | the levels above the leaves: `dco`, `divider`, `txpll` |
| `benches/` | ngspice decks and the Python drivers and measurements behind them |
| `rtl/`, `tb/` | the integral path in SystemVerilog and its Icarus bench |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design-review table and design notes |
| `tests/` | unit tests of the measurements and bench drivers |
