<!-- ========================================================================
     crossings.md  block benches at the specification's crossings
     ======================================================================== -->

# flucap crossings

The sign-off corners pair slow transistors with a hot die, a low supply and
high passives (ss: 1.71 V, 125 °C), and fast transistors with a cold die, a
high supply and low passives (ff: 1.89 V, -40 °C). The specification's
ranges also allow the crossings of section 1. Each block's shortest bench is
run once at every crossing, outside CI, by `benches/crossings.py`. A block
that stops working or misses a row there is mended and the case kept as a
row, or the miss is listed in section 4.

## 1 Crossings

The table below gives the four crossings and how each is set.

| crossing | process | supply | temperature | resistors and capacitors | set by |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high | `--corner ss --at temp=-40 --at vdd=1.71` |
| ff_hot_low | ff | 1.71 V | 125 °C | low | `--corner ff --at temp=125 --at vdd=1.71` |
| tt_passives_high | tt | 1.80 V | 27 °C | high | corner `tt_passives_high` |
| tt_passives_low | tt | 1.80 V | 27 °C | low | corner `tt_passives_low` |

`signoff sim` sets the supply and temperature of a corner with `--at`, but it
takes the resistor and capacitor corners only from a `[[corner]]` entry.
The script therefore writes a copy of the configuration with the two passive
corners added (`build/crossings/crossings.toml`), and signoff builds every
model header from the kit's `sky130.lib.spice` as it does for a sign-off
corner. No header is written by hand.

## 2 Use

The script takes a list of benches and runs each at every crossing, one
`signoff sim -j 1` at a time.

```
python3 benches/crossings.py chain vco capmult pump buffer
python3 benches/crossings.py --crossing ss_cold --crossing ff_hot_low chain
```

The table below lists its options.

| option | default | meaning |
|---|---|---|
| `--config` | `signoff/flucap.toml` | configuration whose benches are run |
| `--crossing` | all four | only the named crossings, repeated for more |
| `--out` | `build/crossings` | folder of the runs |

Each run is kept in `build/crossings/BENCH/CROSSING`, with the console output
beside it and the printed figures in `BENCH/CROSSING.figures`.
`build/crossings/summary.md` lists every run kept there, so runs made one
crossing at a time add up. The script exits non-zero when a run fails or
prints no figure. It judges no figure, and the tables below are read from
the runs.

## 3 Divider chain

The chain bench (`benches/chain.py`) runs div23cml, cml2cmos, the three
div23tspc cells and retime with the bias cell, which is enabled by a kit tie
cell and feeds ibias_cml. The input is a sine of 0.8 V differential peak
through 100 ohm each side, at the highest oscillator frequency plus 10% and
2% more. That frequency is taken from the vco bench (`signoff sim`, schematic)
at each corner: 4.595 GHz at tt, 4.487 GHz at ss and 4.693 GHz at ff. At a
crossing the higher of its process's figure and the figure of the corner
with the same passives is used, because the MIM bank sets the band top. The
ratio words reach retime through kit buf_2 cells and change 0.8 ns after the
clk_mod edge, ratio_a after the rising edge and ratio_b after the falling
edge. Every ratio from 16 to 31 is counted, each followed by 21, and a
4.0 GHz run at ratio 25 gives the supply currents.

A third run holds the slow corner's logic timing at N = 24.96 (3.90 GHz).
Each word reaches retime about 2.5 ns after its clk_mod edge
(`word_delay_n2496_ps`), and every ratio-21 cycle follows a change of the
unselected word that flips each bit in both directions and in both slots.
Its counts are held to the sequence given (`count_errors_n2496`), and they are
also counted in `count_errors`. `word_deadline_n2496_ps` is the earliest read
of a look-ahead bit after its clk_mod edge in that run, the time the logic
flow must meet with its word outputs.

The retiming flop's margins are the time from an fb_raw change to the next
clk_fast edge (`setup_margin_ps`) and from the clk_fast edge to the earliest
fb_raw change after it (`hold_margin_ps`). The p margins are the same times
for each p bit around the read of its cell.

The table below gives the figures at the three corners and the four
crossings. Every figure is from the schematic.

| figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|
| count frequency (GHz) | 5.156 | 5.034 | 5.266 | 5.034 | 5.266 | 5.156 | 5.266 |
| count errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles checked | 72 | 72 | 72 | 72 | 72 | 72 | 72 |
| count errors at N = 24.96, late words | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| word delay after clk_mod (ps) | 2516 | 2558 | 2485 | 2579 | 2492 | 2514 | 2518 |
| earliest look-ahead read after clk_mod (ps) | 3718 | 3755 | 3686 | 3757 | 3706 | 3718 | 3718 |
| p setup at N = 24.96, late words (ps) | 1251 | 1260 | 1244 | 1238 | 1269 | 1251 | 1251 |
| retiming setup margin (ps) | 290.5 | 261.6 | 303.9 | 278.9 | 283.8 | 291.2 | 282.1 |
| retiming hold margin (ps) | 90.4 | 110.8 | 65.8 | 109.1 | 85.7 | 90.4 | 89.9 |
| p setup, least (ps) | 1109 | 1164 | 1052 | 1131 | 1072 | 1109 | 1068 |
| p hold, least (ps) | 138.0 | 163.5 | 110.3 | 187.5 | 122.8 | 137.9 | 138.0 |
| select delay after fb (ps) | 212.1 | 274.0 | 169.7 | 283.2 | 205.5 | 212.0 | 212.1 |
| clk_fast duty (%) | 47.5 | 49.8 | 47.1 | 43.5 | 51.5 | 47.3 | 48.1 |
| CML supply current, div23cml and cml2cmos (mA) | 1.959 | 1.503 | 2.538 | 1.582 | 2.005 | 1.797 | 2.173 |
| TSPC and retime supply current (mA) | 0.297 | 0.293 | 0.303 | 0.271 | 0.328 | 0.297 | 0.297 |

The table below names the run behind each column. The runs used the bias
cell before its noise rework, whose currents differ from the present cell's
by under 0.2 %.

| column | run |
|---|---|
| tt | `signoff sim signoff/flucap.toml chain --corner tt` |
| ss, ff | `signoff sim signoff/flucap.toml chain --corner ss` and `--corner ff` |
| crossings | `python3 benches/crossings.py --config signoff/flucap.toml --crossing NAME chain` |

## 4 Misses and open runs

The clk_fast duty at ss_cold is 43.5%, below the 45 to 55% planned for
cml2cmos, while the chain counts every cycle there. The converter's
self-biased inverter centres its own threshold, so the asymmetry arises in
the amplifier ahead of it or in the output inverters; which one has not been
isolated. The case stands as a listed miss until the converter is mended.

The vco bench ran at the two crossings of supply and temperature
(`signoff sim signoff/flucap.toml vco --corner ss --at temp=-40 --at vdd=1.71`
and `--corner ff --at temp=125 --at vdd=1.71`, schematic). The oscillator
starts in every band at both, and the one miss is the reach of band 12 at
ff_hot_low, 39.2 MHz against the 40 MHz of band_reach, which is a row at
tt, ss and ff only. These runs used the bias cell before its noise rework,
whose currents differ from the present cell's by under 0.2 %.

| figure | ss_cold | ff_hot_low | limit |
|---|---|---|---|
| lowest and highest frequency (GHz) | 3.547, 4.393 | 3.563, 4.159 | at most 3.90, at least 4.10 |
| smallest overlap | 386.4 % | 425.8 % | at least 30 % |
| smallest reach | 53.9 MHz | 39.2 MHz | at least 40 MHz |
| small-signal start gain, smallest | 3.80 | 3.18 | at least 2 (plan) |
| tail margin above saturation | 44 mV | 478 mV | above 0 |
| Kvco at 3.90 / 4.00 / 4.10 GHz (MHz/V) | 149.7 / 157.9 / 167.7 | 125.2 / 135.4 / 144.7 | 100 to 170 (plan) |

The shortest benches of the other blocks have not been run at the crossings
yet, nor the vco bench at the two passive crossings:

- capmult (multiplier and bias cell)
- pump (pfd and chargepump)
- buffer (cmlbuf)
- offset (pfd, pump, filter and multiplier in lock)

The filter has no bench of its own. Its kit resistors and MIM capacitors
enter the loop and the model's fit, which are not crossing runs.
