<!-- ========================================================================
     README.md  flucap fractional-N PLL
     ======================================================================== -->

# flucap

flucap is a 3.90 to 4.10 GHz fractional-N charge-pump PLL on SKY130 at 1.8 V,
the transmit clock of an 8 Gb/s half-rate serial link, for -40 to 125 °C. A
156.25 MHz reference is multiplied by N = 24.96 to 26.24 through a MASH 1-1-1
modulator and a 2/3-cell divider chain. The loop filter takes its 160 pF zero
capacitor from a current-mode capacitance multiplier: a 10 pF MIM capacitor
scaled by a cascode mirror of gain 15.

## 1 Block diagram

```
 ref ─►┌─────┐ up/down ┌────────────┐ pump ┌─────────────────────┐ ctrl ┌──────────┐  ┌────────┐
       │ pfd ├────────►│ chargepump ├─────►│ filter R1 C2 R3 C3  ├─────►│ vco+coil ├─►│ cmlbuf ├─► out_p/n
  fb ─►└─────┘         └────────────┘      │ zero ─► capmult     │      └────┬─────┘  └────────┘
   ▲                      ▲ trim, hold     └─────────────────────┘           │ tank_p/n
   │   ┌────────┐ p[3:0] ┌──────────────────────────────────────────────┐    │
   └───┤ retime │◄───────┤ divider: div23cml, cml2cmos, 3 x div23tspc   │◄───┘
       └───┬────┘clk_fast└──────────────────────────────────────────────┘
           │ clk_mod = fb/2, ratio_a/ratio_b
       ┌───┴─────────────────────────┐
       │ flucap_mash (SystemVerilog) │
       └─────────────────────────────┘
```

## 2 Results

RESULTS_TABLE

## 3 Use

Two commands set up and run everything on a machine with the tools below.
Each installs the Python packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner (the main job) |
| `make check` | the tests: pytest, then `signoff run signoff/flucap.toml`, printing `signoff/pending` |

`make check` is the test command that CI runs. `make bench BLOCK=capmult
CORNER=tt` runs one block bench through `signoff sim`. The targets `fit`,
`budget`, `layout`, `extract` and `datasheet` are not built yet and exit with
a message.

The project needs ngspice 45 with XSPICE and its Icarus co-simulation
library, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. It
also needs `signoff`, the sign-off command of this design flow. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then the
verdict is `SIGNOFF OPEN`, and every item that fails stands in
`signoff/pending` with its reason.

## 4 Files

The table below lists where each part of the design is kept.

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a leaf cell, plus `divider.spice` above the chain cells |
| `rtl/` | the modulator and the behavioural divider of the model loop |
| `benches/` | ngspice benches and the scripts that run them |
| `flucap/` | measurement and fitting code |
| `tests/` | pytest cases |
| `signoff/` | sign-off configuration, the copy of the specification table, open items |
| `doc/` | design review and design failures |
