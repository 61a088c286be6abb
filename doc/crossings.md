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
row, or the miss is listed in section 10.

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
`signoff sim -j 1` at a time. Without a list it runs capmult, pump, buffer,
offset, chain, vco and ctrlmon, which is what `make crossings` does. Every
bench runs without mismatch (`--samples 0`) except the buffer, whose duty is
judged over 10 seeds (`--samples 10`). A figure that differs between seeds is
recorded as its range.

```
python3 benches/crossings.py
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

The chain bench's count frequency comes from the band tops of the oscillator
before its bank was raised. The present band tops (4.515, 4.546 and 4.414 GHz
at tt, ss and ff, and 4.583 GHz at ss_cold) stay below the count frequencies
above by 9.8 % or more, and the chain was not run again.

## 4 Oscillator

The vco bench ran at the four crossings, all from the schematic with the
raised bank. The oscillator starts in every band at each of them, and every
figure of the four oscillator rows holds there.

| figure | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | limit |
|---|---|---|---|---|---|
| lowest and highest frequency (GHz) | 3.527, 4.583 | 3.632, 4.447 | 3.482, 4.549 | 3.662, 4.468 | at most 3.90, at least 4.10 |
| band 0 and band 31 at vmid (MHz) | 4491.3, 3569.4 | 4379.4, 3679.5 | 4463.7, 3528.4 | 4395.3, 3705.9 | |
| smallest overlap | 306.8 % | 395.9 % | 296.0 % | 394.4 % | at least 30 % |
| smallest reach | 51.9 MHz | 50.0 MHz | 58.9 MHz | 49.7 MHz | at least 40 MHz |
| small-signal start gain, smallest | 3.69 | 3.23 | 3.12 | 4.30 | at least 2 (plan) |
| tail margin above saturation | 22 mV | 439 mV | 346 mV | 261 mV | above 0 |
| band and ctrl for 4.000 GHz | 14, 0.775 V | 15, 0.881 V | 13, 0.885 V | 16, 0.913 V | |

The table below names the runs. The passive crossings took 3.3 and
4.1 minutes of CPU time with the machine busy, and their last row is the
bench's preset (`preset_band`, `preset_ctrl_v`).

| columns | run |
|---|---|
| ss_cold, ff_hot_low | `python3 benches/crossings.py --crossing ss_cold --crossing ff_hot_low vco` |
| tt_passives_high, tt_passives_low | `python3 benches/crossings.py --crossing tt_passives_high --crossing tt_passives_low vco` |

## 5 Multiplier

The capmult bench (multiplier, bias cell and kit buffers on enable and hold)
ran at the three corners and the four crossings with the figures below, all
from the schematic.

| figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|
| effective capacitance (pF) | 159.8 | 179.0 | 141.6 | 178.9 | 141.6 | 178.9 | 141.6 |
| real part at 0.7 MHz (ohm) | 1426 | 1658 | 1223 | 1516 | 1389 | 1558 | 1278 |
| mirror pole (MHz) | 4.25 | 3.76 | 4.85 | 3.95 | 4.43 | 3.93 | 4.73 |
| upper corner wc3 (MHz) | 68.1 | 60.1 | 77.6 | 63.2 | 70.9 | 62.9 | 75.7 |
| bias current (uA) | 4.88 | 5.05 | 4.98 | 3.33 | 7.61 | 4.02 | 6.28 |
| leakage over vmid ± 0.4 V (nA) | 8.2 | 16.8 | 7.5 | 6.5 | 61.9 | 6.6 | 11.2 |
| input noise at 100 kHz / 1 MHz (pA/√Hz) | 35.8 / 28.7 | 36.5 / 27.0 | 36.6 / 30.0 | 29.8 / 20.5 | 42.9 / 36.0 | 33.1 / 24.7 | 40.0 / 33.8 |
| settle after enable (ns) | 508 | 695 | 423 | 556 | 518 | 573 | 445 |
| recovery from clipping (ns) | 156 | 178 | 136 | 175 | 141 | 172 | 139 |

The corners are `signoff sim signoff/flucap.toml capmult --corner C` and the
crossings `python3 benches/crossings.py capmult`.

## 6 Phase detector and pump

The pump bench ran at the three corners and the four crossings with the
figures below, all from the schematic.

| figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|
| pump current at code 8, up / down (uA) | 198.7 / 198.7 | 158.7 / 158.6 | 253.3 / 253.3 | 157.3 / 157.3 | 213.6 / 213.4 | 178.7 / 178.7 | 225.3 / 225.3 |
| pump current at trim 0 / 15 (uA) | 93.3 / 282.5 | 74.7 / 225.6 | 119.0 / 357.5 | 73.0 / 216.6 | 102.7 / 295.9 | 84.0 / 257.2 | 106.0 / 312.6 |
| up/down match over vmid ± 0.4 V (%) | 0.21 | 0.33 | 0.15 | 0.34 | 1.38 | 0.17 | 0.28 |
| reset pulse (ps) | 195.8 | 246.7 | 153.7 | 249.1 | 192.3 | 195.8 | 195.9 |
| skew, lines of the same role (ps) | 3.47 | 3.74 | 3.38 | 10.99 | 8.14 | 3.49 | 3.45 |
| net charge at coincident edges (fC) | 0.94 | 1.12 | -0.54 | 2.55 | 0.44 | 1.37 | 0.07 |
| charge in the 200 ns after hold falls (fC) | -0.91 | -1.11 | -0.89 | -0.06 | -1.44 | -0.96 | -0.84 |
| hold switch current, output 0.80 V below vmid (uA) | 14.1 | 8.6 | 22.5 | 14.7 | 11.6 | 14.0 | 14.1 |
| hold switch current, output at 0 V / at vdd (uA) | 17.1 / 0.51 | 9.6 / 0.36 | 29.6 / 0.82 | 16.6 / 0.13 | 13.0 / 0.65 | 17.1 / 0.51 | 17.1 / 0.50 |

The corners are `signoff sim signoff/flucap.toml pump --corner C` and the
crossings `python3 benches/crossings.py pump`. The bench's sources force
both outputs from ground, at absolute voltages set from the vmid of a first
operating point (vmid ± 0.4 V, 0.80 V below vmid, 0 V and vdd). Under hold
both pumps of the bench draw from one bias cell, so vmid sags with the
outputs at 0 V (to 0.871 V at tt and 0.818 V at ss_cold). The hold switch
conducts little above vmid, so the low rail sets the peak current. The
4191 uA once listed at ss_cold came from a bench that held the outputs at
an offset from an ideal copy of vmid, where the solver found a second
operating point with vmid below ground.

## 7 Output buffer

The buffer bench ran with 10 mismatch seeds at each crossing (`signoff sim
-j 1 --samples 10`, with the crossing's corner and `--at` settings). Every
crossing meets the 48 to 52 % of duty_cycle.

| figure | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | limit |
|---|---|---|---|---|---|
| duty, least to greatest (%) | 49.64 to 50.21 | 49.56 to 50.31 | 49.56 to 50.25 | 49.66 to 50.24 | 48 to 52 |
| differential output swing (V p-p) | 0.66 to 0.75 | 0.55 to 0.60 | 0.65 to 0.72 | 0.66 to 0.72 | |

These runs used the oscillator before its bank was raised. The buffer's
load and the 4.0 GHz band it probes are the same in kind, so they were not
repeated.

## 8 Static phase offset

The offset bench (pfd, pump, filter and multiplier in lock, no mismatch) ran
at the three corners and the four crossings. Every figure is far inside the
100 ps of the static phase error rows.

| figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|
| static phase offset, fb after ref (ps) | -6.92 | -10.16 | -0.44 | -11.63 | -4.16 | -10.59 | -2.17 |
| pump charge slope at the lock (uA) | 177.3 | 150.3 | 232.3 | 134.5 | 204.4 | 157.0 | 205.0 |
| settling decay a cycle | 0.835 | 0.868 | 0.792 | 0.858 | 0.808 | 0.863 | 0.796 |
| ctrl in the last window (V) | 0.906 | 0.861 | 0.951 | 0.861 | 0.861 | 0.906 | 0.906 |

## 9 Window comparator

The ctrlmon bench (`benches/ctrlmon.py`, comparator and its two kit flops,
schematic) ran at the three sign-off corners (`signoff sim
signoff/flucap.toml ctrlmon --corner C`) and at the four crossings
(`python3 benches/crossings.py --crossing NAME ctrlmon`), one run at a time,
with 1.8 to 2.7 minutes of CPU time each. The table below gives its figures.

| figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | plan |
|---|---|---|---|---|---|---|---|---|
| thresholds from vmid, upper / lower (mV) | +419.1 / -419.8 | +417.1 / -415.3 | +422.6 / -425.5 | +414.9 / -414.2 | +416.7 / -418.8 | +407.1 / -407.8 | +432.8 / -433.8 | ±420 |
| threshold sigma over 10 seeds, upper / lower (mV) | 7.6 / 6.0 | 7.6 / 5.8 | 7.9 / 6.2 | 7.6 / 5.7 | 7.1 / 5.7 | 7.8 / 6.0 | 7.6 / 5.9 | |
| worst seed from vmid ± 0.42 V, upper / lower (mV) | 11.6 / -10.6 | -12.3 / 10.5 | 15.5 / -16.7 | -15.8 / 11.9 | -12.1 / -8.8 | -22.6 / 18.3 | 25.4 / -24.3 | |
| hysteresis, upper / lower (mV) | 17.0 / 16.6 | 16.2 / 14.3 | 18.4 / 18.1 | 14.0 / 14.5 | 18.0 / 12.2 | 17.0 / 16.9 | 17.1 / 16.3 | 10 to 20 |
| threshold shift for 50 mV of vmid, upper / lower (mV) | 49.9 / 50.0 | 50.0 / 50.2 | 49.8 / 50.0 | 50.2 / 51.4 | 50.1 / 50.7 | 49.8 / 50.0 | 49.8 / 50.3 | 50 |
| response at 50 mV overdrive, upper / lower (ns) | 74.1 / 56.6 | 85.9 / 67.5 | 62.2 / 46.9 | 72.7 / 54.8 | 73.5 / 60.8 | 78.7 / 62.6 | 68.7 / 50.0 | 100 |
| supply current (uA) | 27.4 | 22.4 | 33.1 | 24.4 | 30.1 | 23.2 | 33.4 | at most 40 |

Every column meets the plan. The spread of the thresholds over the corners
and crossings comes mostly from the passive corners, because the reference
current follows the Vgs of XMN1 at the current that RR sets. Between -40 and
125 °C the offsets hold within 2%, since part of RR is xhigh_po, whose
negative temperature coefficient cancels the fall of that Vgs with heat.

The lower comparator compares ctrl with vl, a copy of vmid 0.21 V lower
made by two units through a resistor matched to RDL, and its pair supplies
the other 0.21 V. At 1.71 V a pmos input on vmid itself left its source
0.12 V below vdd at ss_cold, so the seven-unit source left saturation. The
pair's sources carry four and eight units, so XMK3 still conducts at rest
and its well follows ctrl. The input capacitance at ctrl then rises by at most
7 fF over the previous cell's from vmid - 0.4 V to vmid + 0.3 V (ac analysis
of the cell alone at tt, ss_cold and ff_hot_low). The net current that the
cell draws from vmid at rest is below 10 nA (operating points at tt, ff,
ss_cold and ff_hot_low without mismatch).

## 10 Misses

The table below lists what misses at a crossing. Each stands in
`signoff/pending` under the name given.

| crossing | miss | open item |
|---|---|---|
| ss_cold | clk_fast duty 43.5 %, below the 45 to 55 % planned for cml2cmos | `cml2cmos_duty_cold` |
| ss_cold | PFD skew 11.0 ps against the 10 ps budget | `pfd_skew_crossings` |
| ff_hot_low | multiplier leakage 61.9 nA against 20 nA | `capmult_leak_crossing` |

The duty at ss_cold follows the converter's inverters. Their trip point sits
97 mV below vdd/2 at -40 °C, and the 4/2 output inverter's edges are too slow
for the 400 ps period there (doc/failures.md, section 7). The filter has no
bench of its own. Its kit resistors and MIM capacitors enter the loop and the
model's fit, which are not crossing runs.
