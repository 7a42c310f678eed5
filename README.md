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

RESULTS_TABLE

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
