<!-- ========================================================================
     README.md  flucap fractional-N PLL
     ======================================================================== -->

# flucap

flucap is a 3.90 to 4.10 GHz fractional-N charge-pump PLL on SKY130 at 1.8 V,
the transmit clock of an 8 Gb/s half-rate serial link, for -40 to 125 °C. A
156.25 MHz reference is multiplied by N = 24.96 to 26.24 through a MASH 1-1-1
modulator and a chain of four 2/3 cells. The loop filter takes its 160 pF
zero capacitor from a current-mode capacitance multiplier: a 10 pF MIM
capacitor scaled by a cascode mirror of gain 15.

## 1 Block diagram

```
          ▲ up, down through kit buffers to the top's pins and flucap_ctrl
 ref ─►┌──┴──┐ up/down ┌────────────┐ pump ┌─────────────────────┐ ctrl ┌──────────┐  ┌────────┐
       │ pfd ├────────►│ chargepump ├─────►│ filter R1 C2 R3 C3  ├─────►│ vco+coil ├─►│ cmlbuf ├─► out_p/n
  fb ─►└─────┘         └────────────┘      │ zero ─► capmult     │      └────┬─────┘  └────────┘
   ▲                      ▲ trim, hold     └─────────────────────┘           │ tank_p/n
   │   ┌────────┐ p[3:0] ┌──────────────────────────────────────────────┐    │
   └───┤ retime │◄───────┤ divider: div23cml, cml2cmos, 3 x div23tspc   │◄───┘
       └───┬────┘clk_fast└──────────────────────────────────────────────┘
           │ clk_mod = fb/2, ratio_a/ratio_b
       ┌───┴───────────────────────────────────────────────┐
       │ flucap_ctrl (SystemVerilog): modulator, sequencer,│── band[4:0], trim[3:0], hold
       │ band search, trim, lock detector, registers       │── locked, cal_fail
       └───────────────────────────────────────────────────┘
```

A window comparator (ctrlmon) watches ctrl against vmid ± 0.42 V, and its
two outputs reach the controller as ctrl_high and ctrl_low through kit flops
clocked by the reference.

## 2 Results

The first table gives every row of the specification at each corner it names,
with the bench that made the figure and whether it comes from the model (the
behavioural loop fitted at that corner), the schematic or an extracted
layout. The charge pump and the multiplier are drawn (section 7), and every
bench simulates them from their extraction, so a row whose run holds them
names the extracted pump and multiplier; the other blocks are schematics.
Every figure in it is from the `signoff run` of `.ci/run` on a clean clone
of commit 77be56d under `taskset -c 0,1` with an empty HOME, in 71 minutes
12 seconds (section 9), where the flucap run ended `SIGNOFF OPEN` with
logic_setup, logic_hold and drift_fixed_band open, and the pump's and the
multiplier's runs ended `SIGNOFF PASS`. `doc/datasheet.md` is written from
the same run. Corners
are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, passives high) and ff (1.89 V,
-40 °C, passives low). A row that is not met stands in `signoff/pending` with its reason.

| row                              | tt                                            | ss                                            | ff                                            | limit                     | run, source |
|----------------------------------|-----------------------------------------------|-----------------------------------------------|-----------------------------------------------|---------------------------|-------------|
| power                            | 26.2 mW                                       |                                               |                                               | at most 50 mW             | loop bench, extracted pump and multiplier, other blocks schematic |
| lock_transistors                 | 19.1 ps                                       |                                               |                                               | at most 100 ps            | loop bench, extracted pump and multiplier, other blocks schematic |
| lock_transistors_peak            | 179 ps                                        |                                               |                                               | at most 1600 ps           | loop bench, extracted pump and multiplier, other blocks schematic |
| cycles_count                     | 0                                             | 0                                             | 0                                             | at most 0                 | agree bench, extracted pump and multiplier, other blocks schematic |
| cycles_sign                      | 0                                             | 0                                             | 0                                             | at most 0                 | agree bench, extracted pump and multiplier, other blocks schematic |
| bandwidth                        | 1.033 to 1.078 MHz                            | 1.073 to 1.138 MHz                            | 1.034 to 1.106 MHz                            | 0.8 to 1.2 MHz            | fit bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| phase_margin                     | 58.3 deg                                      | 60.0 deg                                      | 54.8 deg                                      | at least 50 deg           | fit bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| jitter                           |                                               | 1.45 ps                                       |                                               | at most 2 ps              | model bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| cold_start                       | 13.30 us                                      | 13.75 us                                      | 13.59 us                                      | at most 20 us             | model bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| settle_error                     | 41.8 ps                                       | 55.5 ps                                       | 13.5 ps                                       | at most 100 ps            | model bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| settle_peak                      | 232 ps                                        | 227 ps                                        | 266 ps                                        | at most 1600 ps           | model bench, model fitted at the corner (pump and multiplier fitted on their extraction) |
| model_vctrl                      | 4.55 %                                        | 6.97 %                                        | 5.76 %                                        | at most 20 %              | agree bench, extracted pump and multiplier, other blocks schematic |
| model_phase                      | 2.88 %                                        | 2.57 %                                        | 17.27 %                                       | at most 20 %              | agree bench, extracted pump and multiplier, other blocks schematic |
| range_low                        | 3.580 GHz                                     | 3.488 GHz                                     | 3.623 GHz                                     | at most 3.9 GHz           | vco bench, schematic |
| range_high                       | 4.517 GHz                                     | 4.548 GHz                                     | 4.415 GHz                                     | at least 4.1 GHz          | vco bench, schematic |
| band_overlap                     | 343.8 %                                       | 316.1 %                                       | 352.1 %                                       | at least 30 %             | vco bench, schematic |
| band_reach                       | 54.0 MHz                                      | 61.6 MHz                                      | 44.1 MHz                                      | at least 40 MHz           | vco bench, schematic |
| ref_spur                         | -93.0 dBc                                     | -96.7 dBc                                     | -91.1 dBc                                     | at most -40 dBc           | spur bench, extracted pump and multiplier, other blocks schematic |
| ref_spur_stretch (met (stretch)) | -93.0 dBc                                     | -96.7 dBc                                     | -91.1 dBc                                     | at most -45 dBc (stretch) | spur bench, extracted pump and multiplier, other blocks schematic |
| static_phase_error               | 59.7 ps worst, 1.2 to 59.7 ps over 16 seeds   |                                               |                                               | at most 100 ps            | offset bench, extracted pump and multiplier, other blocks schematic |
| static_phase_error_corners       | 3.4 ps                                        | 9.1 ps                                        | 2.4 ps                                        | at most 100 ps            | offset bench, extracted pump and multiplier, other blocks schematic |
| duty_cycle                       | 49.62 % worst, 49.62 to 50.26 % over 10 seeds | 49.48 % worst, 49.48 to 50.29 % over 10 seeds | 49.69 % worst, 49.69 to 50.21 % over 10 seeds | 48 to 52 %                | buffer bench, schematic |
| logic_bench                      | 0                                             |                                               |                                               | at most 0                 | logic bench, RTL |
| logic_reset                      | 0                                             |                                               |                                               | at most 0                 | logic bench, RTL |
| logic_setup (missed)             | -1.924 ns                                     |                                               |                                               | at least 0 ns             | flow bench, routed logic |
| logic_hold (missed)              | -0.161 ns                                     |                                               |                                               | at least 0 ns             | flow bench, routed logic |
| logic_route                      | 0                                             |                                               |                                               | at most 0                 | flow bench, routed logic |
| top_controller_pins              | 0                                             | 0                                             | 0                                             | at most 0                 | top bench, top netlist |
| drift_fixed_band (missed)        | -7.5 MHz                                      | 12.1 MHz                                      | 2.6 MHz                                       | at least 0 MHz            | drift bench, schematic |
| match                            | 0.21 %                                        | 0.33 %                                        | 0.15 %                                        | at most 2 %               | pump bench, extracted layout |
| capacitance                      | 167.1 pF                                      | 186.3 pF                                      | 148.8 pF                                      | 128 to 192 pF             | capmult bench, extracted layout |

The mismatch of each fixed seed is drawn device by device in netlist order,
so the four kit buffers that the offset bench now carries beside the PFD
moved the multiplier's draws, and the 16 seeds are new samples of the same
spread. Seed 10, the new worst at 59.7 ps, gives 11.7 ps without the buffers
and 9.4 ps with them placed after the multiplier, where the draws are kept.
An offset of 2 uA in the multiplier, its 3-sigma budget, is 64 ps.

The drift of a fixed band at tt stands in `signoff/pending` until the
oscillator's references stop following the supply (design review finding
25). The random jitter estimate comes from simulated sensitivities and
device noise. No co-simulation time reversal was met in the model and agree
runs (an earlier settling run at ss met one of 150 fs, which the benches
count and pass, see `doc/failures.md`).

The block figures behind these rows are listed below, each with its bench.
The pump and multiplier figures come from the runs of their own
configurations in the CI run of commit b2ca839, on their extraction, except
the noise and window rows, which come from `signoff sim` of the capmult and
ctrlmon benches at each corner on commit bb37acd's cells, and the pump rows
from its reset pulse down, which come from the pump bench of
`signoff/chargepump.toml` in the CI run of commit 77be56d and, at the
crossings, from `python3 benches/crossings.py pump` on the same cells. The
others are from the schematic, run through `signoff sim` at each corner.

| figure | tt | ss | ff | plan | bench |
|---|---|---|---|---|---|
| small-signal start gain, smallest over bands and ctrl ends | 3.65 | 2.28 | 5.10 | at least 2 | vco |
| start gain at the crossings (ss -40 °C / ff 1.71 V 125 °C) | | 3.69 | 3.23 | at least 2 | vco, `--at` |
| smallest tank swing | 1.04 V | 0.76 V | 1.21 V | | vco |
| band 0 and band 31 at vmid | 4.436, 3.626 GHz | 4.464, 3.537 GHz | 4.343, 3.660 GHz | | vco |
| Kvco at 3.90 / 4.00 / 4.10 GHz (MHz/V) | 140.6 / 151.5 / 166.0 | 158.1 / 165.7 / 176.3 | 124.9 / 145.3 / 141.3 | 133 at 4.00 GHz | vco |
| Kvco, band 0 to band 31 (MHz/V) | 190.1 to 114.1 | 210.2 to 122.2 | 159.9 to 101.1 | | vco |
| band and ctrl for 4.000 GHz | 15, 0.967 V | 13, 0.780 V | 14, 1.009 V | | vco |
| vco current (tt also cmlbuf) | 4.83 mA, cmlbuf 5.93 mA | 3.92 mA | 5.95 mA | 4 mA, cmlbuf 6 mA | vco |
| pump current at code 8, up / down | 198.7 / 198.7 uA | 158.7 / 158.6 uA | 253.3 / 253.3 uA | 200 uA at tt | pump, extracted pump |
| pump current at trim 0 / 8 / 15 | 93.3 / 198.7 / 282.5 uA | 74.7 / 158.7 / 225.6 uA | 119.0 / 253.3 / 357.5 uA | 100 + 12.5 code | pump, extracted pump |
| pump up/down match over vmid ± 0.4 V | 0.21 % | 0.33 % | 0.15 % | at most 2 % | pump, extracted pump |
| PFD reset pulse | 196.1 ps | 245.0 ps | 154.6 ps | 150 to 250 ps | pump, extracted pump |
| PFD skew, lines of the same role (ss -40 °C / ff 125 °C at 1.71 V: 9.9 / 8.2 ps) | 1.8 ps | 5.1 ps | 2.7 ps | 10 ps | pump, extracted pump |
| net charge at coincident edges, phase offset | -1.31 fC, +5.4 ps | -2.39 fC, +12.9 ps | -1.09 fC, +3.4 ps | | pump, extracted pump |
| charge in the 200 ns after hold falls | -1.07 fC | -1.64 fC | -0.89 fC | | pump, extracted pump |
| hold path current, output forced at 0 V / at 0.80 V below vmid | 17.1 / 14.1 uA | 9.6 / 8.6 uA | 29.6 / 22.5 uA | | pump, extracted pump |
| multiplier capacitance | 167.1 pF | 186.3 pF | 148.8 pF | 160 pF | capmult, extracted multiplier |
| multiplier real part at 0.7 MHz, R1 | 1404, 2596 ohm | 1637, 2363 ohm | 1201, 2799 ohm | sum 4.0 kohm at tt | capmult, extracted multiplier, model fit |
| gm1, mirror pole | 52.0 uS, 4.43 MHz | 43.6 uS, 3.90 MHz | 62.3 uS, 5.07 MHz | counted in the fit | capmult, extracted multiplier |
| Cp1, upper corner wc3 | 1.87 pF, 70.9 MHz | 1.78 pF, 62.5 MHz | 1.96 pF, 81.0 MHz | above 50 MHz | capmult, extracted multiplier (section 7) |
| goA, leakage over vmid ± 0.4 V | 11.3 nS, 7.5 nA | 12.1 nS, 16.6 nA | 12.2 nS, 6.8 nA | 40 nS, 20 nA | capmult, extracted multiplier |
| multiplier offset, 16 seeds | 3 sigma 2.25 uA | | | 2 uA | capmult, `--samples 16`, schematic with wire loads |
| multiplier settle after enable | 652 ns | 735 ns | 601 ns | 1.0 us (160 reference cycles) | capmult, extracted multiplier |
| recovery from clipping | 136 ns | 157 ns | 118 ns | no latch | capmult, extracted multiplier |
| multiplier input noise at 100 kHz / 1 MHz | 36.6 / 39.0 pA/√Hz | 37.9 / 39.7 pA/√Hz | 37.0 / 38.1 pA/√Hz | | capmult, extracted multiplier |
| multiplier's own noise at 100 kHz / 1 MHz, flicker slope | 34.9 / 22.9 pA/√Hz, 0.85 | 35.2 / 22.7 pA/√Hz, 0.85 | 36.0 / 23.6 pA/√Hz, 0.84 | | capmult, extracted multiplier |
| chain count errors, every ratio at the band top plus 12 % | 0 of 72 | 0 of 72 | 0 of 72 | 0 | chain |
| chain count errors at N = 24.96, words 2.5 ns after clk_mod | 0 of 26 | 0 of 26 | 0 of 26 | 0 | chain |
| retiming setup / hold margin | 290.5 / 90.4 ps | 261.6 / 110.8 ps | 303.9 / 65.8 ps | | chain |
| clk_fast duty | 47.5 % | 49.8 % | 47.1 % | 45 to 55 % | chain |
| free-running phase noise at 1 MHz (estimate) | | -103.6 dBc/Hz | | -112 dBc/Hz | budget, schematic blocks before the layout |
| jitter estimate by source at ss: oscillator, multiplier, pump, bias, R1 and R3, reference, MASH | | 0.645, 0.860, 0.610, 0.736, 0.137, 0.120, 0.115 ps | | | model, extracted pump and multiplier |
| window comparator thresholds from vmid, upper / lower | +419.1 / -419.8 mV | +417.1 / -415.3 mV | +422.6 / -425.5 mV | ±420 mV | ctrlmon |
| window threshold sigma over 10 seeds, upper / lower | 7.6 / 6.0 mV | 7.6 / 5.8 mV | 7.9 / 6.2 mV | | ctrlmon, kit mismatch |
| window hysteresis, upper / lower | 17.0 / 16.6 mV | 16.2 / 14.3 mV | 18.4 / 18.1 mV | 10 to 20 mV | ctrlmon |
| window threshold shift for 50 mV of vmid, upper / lower | 49.9 / 50.0 mV | 50.0 / 50.2 mV | 49.8 / 50.0 mV | 50 mV | ctrlmon |
| window response at 50 mV overdrive, upper / lower | 74 / 57 ns | 86 / 68 ns | 62 / 47 ns | 100 ns | ctrlmon |
| window comparator supply current | 27.4 uA | 22.4 uA | 33.1 uA | at most 40 uA | ctrlmon |

![Tuning curves](doc/tuning_curves.png)

![Transistor loop lock transient](doc/lock_transient.png)

![Phase noise estimate by source](doc/phase_noise.png)

The tuning curves come from the vco bench at tt (schematic). The lock
transient is the whole transistor loop at tt on the extracted pump and
multiplier (`signoff sim` of the loop bench on commit e9450d7, the same
figures as the CI run). The phase noise by source is the budget bench at ss
on the schematic blocks, run before the layout and not rerun since, an
estimate from simulated sensitivities and device noise. The first two are drawn by `doc/plots.py`
and the third by `doc/phase_noise.py`.

## 3 Use

Every target installs the Python packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at tt, the main job |
| `make loop CORNER=ss` | at ss or ff, the settling run of the model fitted there and ten cycles of the transistor loop started in lock |
| `make fit CORNER=tt` | block benches at the corner and the fit of the behavioural loop |
| `make budget` | noise budget and random jitter estimate, at ss unless a corner is given |
| `make bench BLOCK=capmult CORNER=ss` | one bench: vco, buffer, capmult, pump, chain, ctrlmon, offset, spur, drift, fit, model, agree, budget, logic or top |
| `make timing` | a 20-cycle run of the whole loop that sizes the full one |
| `make crossings` | the block benches at the specification's crossings, outside CI |
| `make layout extract` | the drawn pump and multiplier into `build/layout`, Magic's extraction into `build/extracted` and its merged copy into `build/extracted/merged` |
| `make layout-plots` | `doc/layout_chargepump.png` and `doc/layout_capmult.png` from the GDS |
| `make flow` | the stock OpenROAD flow on the controller into `build/flow`, with its slack at the slow and fast corners and its violations |
| `make cold-phases CORNER=tt` | the model's cold start from eight reference phases at 3.90 and 4.10 GHz, outside CI |
| `make datasheet` | `doc/datasheet.md` from the last `signoff run` of each configuration in `build/signoff` |
| `make check` | the tests: pytest, then `signoff run` of `signoff/flucap.toml`, `signoff/chargepump.toml` and `signoff/capmult.toml`, printing `signoff/pending` |

`make check` is the test command that CI runs. A corner or bench that the
configuration does not know is refused with a message and a non-zero exit.
`make datasheet` stops with a message when an input is missing or does not
read.

The project needs ngspice 45 with XSPICE and its Icarus co-simulation
library, Icarus Verilog, Verilator, OpenVAF, Yosys, Magic, Netgen, KLayout's
Python module (in the Python that `$PYTHON_EXE` names), Python 3 and the
SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this
design flow. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. Until then the verdict is `SIGNOFF OPEN`, and every item that fails
stands in `signoff/pending` with its reason.

## 4 Controller

The controller (`rtl/flucap_ctrl.sv` and one file a submodule) runs on
clk_ref and holds the modulator, the start-up sequencer, the band search,
the pump trim, the lock detector and the register block. Its ports are those
of the plan plus `clk_ref_late`, the reference delayed by about 1.5 ns
through kit buffers outside the logic, on which up and down are sampled, and
`ctrl_high` and `ctrl_low`, the outputs of the control-voltage window
comparator (ctrl above vmid + 0.42 V, ctrl below vmid - 0.42 V). Each window
output is sampled on clk_ref by a kit flop outside the logic and once more
inside it. up and down leave the PFD through one kit buffer each
(sky130_fd_sc_hd__buf_1, beside the PFD) and reach the controller as pins of
the top. The top bench (`benches/top.py`) reads the top netlist and counts
the controller inputs that an analog block drives (up, down, clk_mod,
ctrl_high, ctrl_low) and that are not pins carried from their source net,
directly or through kit buffers, as `unserved_inputs`.

The sequence is shown below. Hold is high through bias settle and band
search, which opens the pump and ties the filter to vmid.

| state | reference cycles | hold | modulator | next |
|---|---|---|---|---|
| bias settle | 160 | high | held | band search |
| band search | 6 × (16 + 256) | high | ratio 24 | loop close, or fail (range, dead clock) |
| loop close | 16 | low | running | acquisition |
| acquisition | at most 1024 | low | running | locked, or a retry with the band one step toward the railed side (toward the edge drift when ctrl is inside its window), or fail on the third time-out |
| locked | | low | running | a slip of two edges, or ctrl outside its window while the phase window fails for 64 cycles in a row, restarts the search; a loss within 1024 cycles of lock counts as a failed attempt |
| fail | | high | held | restart, a new ratio, or enable low |

The search counts both edges of clk_mod over 256 reference cycles with the
chain at 24, so one count is 14.65 MHz and the target is 32N/3. Counts are
differences of snapshots of two free-running Gray counters in the divided
domain, so a stopped divided clock reads zero. Five successive-approximation
steps are followed by a count of the unvisited neighbour, and the band with
the smallest count error over the six counts is kept (of two equal errors,
the one counted first). Band 0 is the fastest band. Lock is declared when
the edge difference has stayed within one and neither up (at the rising
edge of clk_ref_late) nor down (at its falling edge, 1.7 ns before the next
reference edge) was wide, and ctrl stayed inside its window, for 256
consecutive cycles.

The pump trim comes from `rtl/flucap_trim_table.svh`, which `flucap/trim.py`
generates from the vco bench's Kvco against frequency at tt. It holds
Icp·Kvco/N at the planned 200 uA x 133 MHz/V over 25.6, and gives code 7
from 3.90 GHz to 4.00 GHz and code 6 above.

The registers are written on clk_ref, and a read returns its word one cycle
after the address.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | CONTROL | [0] enable, [1] restart | 0 | a write with restart set starts a new calibration from the band search |
| 0x1 | RATIO | [24:20] integer N, [19:0] fraction | N = 25.6 | integer base and fraction in one word, applied together; an accepted write restarts calibration; a word outside 24.96 to 26.24 (24 + 1006633/2^20 to 26 + 251658/2^20) is refused and the previous N is kept |
| 0x2 | OVERRIDE | [4:0] band, [8] band override, [19:16] trim, [24] trim override | off | replace the search or the table from the next calibration on |
| 0x3 | STATUS | [2:0] state, [8:4] band, [15:12] trim, [16] hold, [17] locked, [18] cal_fail, [20:19] cause, [21] refused, [23:22] failed attempts, [24] near_rail | 0 | read only; near_rail is high while locked with ctrl outside vmid ± 0.42 V |

State codes are 0 off, 1 bias settle, 2 band search, 3 loop close,
4 acquisition, 5 locked, 6 fail and 7 recentre. Cause codes are 1 target
outside the bank, 2 dead divided clock and 3 no lock in three attempts.

The logic bench (`benches/logic.py`) builds the controller with Verilator
inside a behavioural loop whose oscillator follows the vco bench's tt curves,
and runs 33 named checks one after another. They are listed below with the
count each must meet.

| check | requirement |
|---|---|
| cold starts to 3.90, 4.00 and 4.10 GHz, and the search at ratio 24 | lock, near_rail never set |
| search swept over 3.90 to 4.10 GHz in 1 MHz steps on the typical and 6 % slow and fast banks, count phase forced both ways | nearest-count band kept and lock in every start |
| oscillator 15 % slow, divided clock stopped | cal_fail with causes 1 and 2 within a stated count, locked never high |
| target in a gap of 0.79 MHz between the reaches of bands 2 and 3 (37 MHz/V, the highest gain that opens a gap, bank scaled by 0.94) | cal_fail with cause 3 within 4952 cycles of the RATIO write, locked never high |
| least reach margin at 40 MHz/V (the same target, reaches overlapping by 1.61 MHz) | locked with ctrl inside its window, or cal_fail, never locked while railed |
| acquisition ending railed above or below its window | a retry in the neighbour band toward the railed side, lock within 2096 cycles without a new search |
| loop railed 14 MHz off | cal_fail, locked never high |
| frequency stepped 4 MHz past the reach after lock, either way | near_rail within 256 cycles, then lock dropped within 303 cycles of near_rail |
| loss of lock and relock, restart while locked, reset during the search | as the sequence table gives |
| refused ratios 24.95 and 26.25, base and fraction applied together, two delivered word sequences | the previous N kept, the words in order |

Its Icarus reset test drives reset with every input unknown and then random,
and counts unknown outputs after reset.

The stock OpenROAD flow (`make flow`, `flow/config.mk` and
`flow/constraint.sdc`) places and routes the controller on sky130hd. The
constraints hold clk_ref at 156.25 MHz and clk_mod at 11.0 ns with both
half-period directions at 5.2 ns, the shortest over band search,
acquisition and every modulator sequence. ratio_a is timed from the rising
and ratio_b from the falling edge of clk_mod, each to settle 2.3 ns after
it and not before 0.8 ns, the times at which the chain bench changes the
words, and a 5 % derate applies. The flow repairs and judges the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners. The table gives the
flow bench of the CI run of commit 77be56d (routed, 12.6 CPU minutes):
4328 standard cells (5940 instances with taps and fill) in 43 830 um², with
no routing, antenna or unrouted violation.

| corner | setup slack | worst setup path | hold slack | worst hold path |
|---|---|---|---|---|
| slow | -1.924 ns | search/best_magnitude[0] to search/better (27-bit compare) | +0.318 ns | |
| fast | +0.443 ns | up to lockdet/up_late | -0.161 ns | mash/word_b[2] to ratio_b[2] |

The setup and hold misses stand in `signoff/pending` with their attempts in
`doc/failures.md`.

## 5 Model and agreement

The fit bench (`benches/model.py --fit`) measures the blocks at its corner
and fits them: the oscillator's tuning law over the bank and over the
control range of the bands that serve 3.90, 4.00 and 4.10 GHz, the control
port's charge and lag, the pump's current by trim code, R1, R3 and C2, the
multiplier's admittance after equation 7 and the chain's delay. From these
blocks it prints the linear loop's figures. The open loop is
G(s) = Icp·Kvco·Z(s)·(α + (1 - α)/(1 + sτ))·e^(-sTd)/(N·s), where Z is the
control voltage over pump current of C2, R1 into the multiplier's fitted
admittance (mirror pole included), R3 and the oscillator's control port, α
and τ the fitted tuning lag, and Td half a reference period plus the chain's
delay. `bw_mhz` is the highest frequency where |G/(1+G)| is at least
1/√2 and `pm_deg` is 180° plus the phase of G at unity gain, each at 3.90,
4.00 and 4.10 GHz with the trim that the controller's table gives.

The model bench (`benches/model.py`) fits what its own runs need and runs
the behavioural loop: the oscillator in Verilog-A built with OpenVAF (its
phase integrated as a state), the divider model in Icarus through d_cosim,
and the transistor pfd, chargepump, filter, capmult and bias. The settling
run starts from the corner's band, trim and control voltage for 4.00 GHz
with fb 1 ns early, then 1 ns late, and reports the loop bench's two
figures for each sign.

The cold start runs the controller's RTL from reset, band search included,
at 3.90 and 4.10 GHz around fitted blocks only. Three short transistor runs
of the bench give their large-signal behaviour:

| block | run | fitted |
|---|---|---|
| chargepump | operating points of the output from each rail to 0.6 V inside it, trim 8 | up and down current against output voltage, as a share of the value at vdd/2 |
| capmult | input ramped 0.4 V down at 2 V/µs, then held for 1.5 µs | branch current at cut-off (the mirror gives 15 times it), and the current that returns node A |
| ctrlmon | ctrl ramped at 2 mV/µs through each threshold and back | the four thresholds from vmid, hysteresis included |

`make cold-phases CORNER=tt` runs the same cold start from eight reference
phases, evenly over a period, at 3.90 and 4.10 GHz. On commit bb37acd at tt
every run locked, the worst in 14.24 us (3.90 GHz, phase 7/8) against 20 us,
in 12.2 CPU minutes. On the controller before its timing changes (commit
d7fe255) the worst was 14.21, 14.54 and 14.16 us at tt, ss and ff.

The window flags reach the controller through a flop model clocked on the
reference edge, as the kit flops do. The comparator's response is not
fitted at each corner and is taken as 103 ns, above the slowest that the
ctrlmon bench gives (85.9 ns at ss).

The agree bench fits only the band that serves 4.00 GHz, the pump at two
codes and the chain, then starts the whole transistor loop and the model in
lock from the same band, trim and control voltage, with the PFD's storage
nodes at the supply (its clear state) in both runs, and applies the same 1 ns
step (fb early) on the same sample of the modulator's sequence.
Over the ten reference cycles after the step:

- `vctrl_error_pct` is the largest difference of the two control voltages
  (each averaged over 0.5 ns, on a common time axis from the step), as a
  percentage of the transistors' largest excursion from their value at the
  step;
- `phase_error_pct` is the largest difference of the two phase errors (edge
  difference less the modulator's accumulated quantization), as a
  percentage of the step;
- `count_errors` counts cycles whose oscillator count differs from 16 + p;
- `wrong_sign` counts cycles whose net pump charge has the opposite sign to
  their raw edge difference, where that exceeds 20 ps.

The transistor run also prints the widest pulse after the step on the top's
up and down pins and on the PFD outputs behind them (`pin_up_widest_ps`,
`pfd_up_widest_ps` and the same for down), and the larger difference of the
two pairs as `pin_pulse_difference_ps`.

## 6 Loop bench

The loop bench (`benches/loop.py`) runs every analog block as transistors,
with the modulator's RTL in Icarus through d_cosim. The modulator's words
reach the retime cell through kit `sky130_fd_sc_hd__buf_1` cells, the presets
(band 15, trim 7, hold low, enable high) come from kit tie cells, and the
reference enters through 50 ohm with 50 ps edges. The modulator's word
changes leave the co-simulation 502.5 ps after clk_mod, which with the 10 ps
input bridge puts them half a step off the run's 5 ps grid (a change on a
grid point stopped ngspice, see `doc/failures.md`). The run starts from the
preset control voltage, 0.9674 V (4.000 GHz in band 15 in the vco bench at
tt), with the first reference edge at 6.3 ns and the PFD's storage nodes at
the supply (its clear state). The divider's first edges after power-up come
before any reference edge and leave the tristate PFD in its down state.

The top level carries the control-voltage window comparator (ctrlmon) on
ctrl. Two kit flops (sky130_fd_sc_hd__dfxtp_1) clocked by ref hold its
outputs as ctrl_high and ctrl_low. In the loop bench each flag and each of
the pins up and down drives a kit sky130_fd_sc_hd__buf_1 input as the logic
would. Every bench
that runs the PFD into the pump outside the top gives the PFD's up and down
the same buffers, wires and logic inputs. The bench prints how many of
the final 256 reference cycles had each flag set (window_high_cycles,
window_low_cycles). ctrl carries the tank's second harmonic through the
varactors, about 30 mV rms at 8 GHz, so the control voltage is given as its
mean over the final reference cycle (ctrl_mean_v), and the lock-transient
plot shows the mean over each reference cycle. Ratios are counted only over
the fb cycles that the oscillator record spans, so a run that ends within an
oscillator period of its last fb edge leaves that cycle out.

The phase error is the reference-to-fb edge difference less T_vco times the
running sum of (ratio - N), with the ratios counted in oscillator cycles
between fb edges, from the cycle that carries the modulator's first sample.
The figures are the magnitude of its mean over the final 64 reference cycles
and its largest magnitude over the final 256. The bench also checks that the
words read at p where the chain reads them equal the modulator's own log, in
order. Power is the mean supply power over the final 256 cycles, the kit
cells of the bench included.

The loop was first closed on behavioural blocks (XSPICE PFD, a B-source
pump, an ideal filter with the multiplier as 600 ohm and 160 pF, a d_osc
oscillator and the divider model `rtl/flucap_divmodel.sv`), which is the
start of the model, and then each block was swapped for its transistors. The
table below gives each step of that record, run with `benches/loop.py
--transistor BLOCKS` at tt with a header that loads the kit's tt models.

| transistor blocks | cycles | phase error | peak error | run |
|---|---|---|---|---|
| none (behavioural loop) | 320 | 4.2 ps | 178 ps | `--transistor none` |
| pfd | 384 | 6.5 ps | 272 ps | `--transistor pfd` |
| pfd, chargepump | 384 | 7.3 ps | 282 ps | `--transistor pfd,pump` |
| pfd, chargepump, filter, capmult, bias | 384 | 9.4 ps | 274 ps | `--transistor pfd,pump,filter` |
| and the oscillator, divider model | 320 | stopped at 18 ns | | `--transistor pfd,pump,filter,vco` |
| every block, kit varactor | 320 | stopped at 409 ns | | the loop bench in `signoff run` |
| every block, MOSFET varactors | 320 | 52.0 ps | 382 ps | `make loop`, first blocks |
| every block, reworked pump, oscillator, bias, multiplier and divider | 320 | 24.5 ps | 990 ps | `make loop` |
| every block, raised bank, pump in finger units, settled multiplier | 320 | 28.1 ps | 169 ps | the loop bench in `signoff run` |
| every block, window comparator and its flops on ctrl, PFD started clear | 320 | 29.5 ps | 183 ps | the loop bench in `signoff run` |
| every block, pump and multiplier from their extraction | 320 | 12.3 ps | 203 ps | the loop bench in `signoff run` |
| every block, reworked pfd and window comparator, controller timing changes | 320 | 19.8 ps | 179 ps | the loop bench in `signoff run` of commit bb37acd |
| every block, up and down brought out as pins through kit buffers | 320 | 19.1 ps | 179 ps | the loop bench in `signoff run` of commit 77be56d |

The step with the transistor oscillator and the divider model stopped at
18 ns, and the whole loop with the kit's cap_var_lvt at 409 ns, each when a
Newton iterate overflowed the cosh in the kit's varactor model (see
`doc/failures.md`). The oscillator now tunes with inversion-mode PMOS
varactors (kit pfet_01v8, gate on the tank, source, drain and body on the
control line or its offset nodes). Their control port is 1.35 pF at the
preset, more than the 1.0 pF planned for C3, so C3 is left out and R3 is
3.9 kohm, which puts the pole near 30 MHz.

With every block on transistors, the pump and the multiplier from their
extraction, the loop locks at tt. The run starts in band 15 at 0.9674 V with
trim 7, the tank at its running common mode (0.560 V) with an 80 mV kick,
and the first reference edge 1.0 ns after the modulator's first fb edge, so
the corrected phase error starts at -1026 ps. fb crosses zero error near
cycle 75, overshoots to about +190 ps near cycle 110 and decays on the slow
tail of the filter zero. In the CI run of commit 77be56d the peak over the
final 256 cycles is 179 ps, and the mean over the final 64 cycles is
19.1 ps. The mean of ctrl over the final reference cycle is 0.966 V, level
with the vco bench's 0.967 V for 4.000 GHz in band 15. Neither window flag was set in the final 256 cycles.
Every one of the 320 ratios counted between fb edges matched its sequence,
and the 319 words read at p equalled the modulator's log in order at a
latency of 2 words. Power over the final 256 cycles is 26.2 mW. On the
schematic blocks the same run gave 29.5 ps, 183 ps and 26.2 mW.

In the two-core `.ci/run` of commit 77be56d the run of 320 reference cycles
(2 048 ns) started first and took 26.3 minutes, with only the probed
vectors saved: 416 013 time points at 3.79 ms each. On the machine of the
run of commit bb37acd it took 43.7 minutes. In the run of commit b2ca839 it took 33.4 minutes: 416 007
time points at 4.81 ms each, 3.44 Newton iterations a point and 0.31 % of
points rejected. A `signoff sim` of the same run on an otherwise idle
machine took 38.0 minutes at 5.47 ms a step, and the loop bench's time-out
in `signoff/flucap.toml` is a third above it, 51 minutes. The time a step
follows the machine more than the netlist: 20-cycle runs of `make timing`
on the extracted and the schematic blocks, one after the other, took 6.53
and 6.42 ms a step, where the same deck on the schematic blocks had taken
4.03 ms a step in the previous CI run.

## 7 Layout

The charge pump and the capacitance multiplier are drawn, because their
matching and parasitics set the loop's offset and zero. Each is drawn by a
klayout.db script of its own (`layout/chargepump.py`, `layout/capmult.py`),
which places every device in explicit coordinates and draws every wire as a
path. The device shapes, one row of gates on a diffusion, a tap, a via stack,
a MIM plate and a straight res_high_po segment, are in `layout/shapes.py`,
with the kit's contact and gate spacings. Each block has its own
configuration of kind analog (`signoff/chargepump.toml`,
`signoff/capmult.toml`) with its one row, and in `signoff/flucap.toml` both
carry their `layout` key, so every bench of the loop simulates them from
their extraction. Their schematics no longer carry estimated wire loads. In
a drawn block's own configuration its bench reads the blocks that drive and
load it, which are not drawn, from their schematics (`--fixtures`: the bias
cell for the multiplier; the pfd, bias cell and filter for the pump).

Magic writes a transistor for every drawn gate, 273 in the pump and 128 in
the multiplier, where the schematics have 52 and 45 instances. `make
extract` writes Magic's netlist to `build/extracted/CELL.spice` and a copy
with the parallel transistors merged (`flucap/extraction.py`) to
`build/extracted/merged/CELL.spice`, which the configurations name as their
extraction. Parallel transistors on the same nets with the same size become
one instance with m and mult equal to their count, as the schematics write
them, with their junctions averaged and every capacitor kept. On it the
offset bench at ss gave 12.3952 ps in 1.1 minutes, against 12.3953 ps in
4.2 minutes on Magic's netlist, and the pump bench gave the same figures to
four digits.

In the multiplier, M1 sits between 7 and 8 units of the output leg in its
16-unit mirror row, with a dummy at each end, and the pmos row places XM2
the same way between 7 and 8 of its 15 output units, with the other units
on pb beside them and a dummy at each end. Ci's four
35.2 um plates have their bottom plate (met3) on node A. In the pump, the
source and sink arrays are interdigitated with the replica's units and end
in dummies, and every switch group sits in a tap ring of its own, with the
filter node's spine kept apart from the pfd lines. Every block has
substrate and well taps. The table below gives the drawn blocks from
`signoff run` of their configurations (DRC is the kit's KLayout deck and
Magic's full rules, LVS is Magic's extraction against the schematic in
netgen).

| block | DRC | LVS | area | row | tt | ss | ff | limit |
|---|---|---|---|---|---|---|---|---|
| chargepump | 0 errors | 52 devices, 14 ports match | 23 392 um² (138.1 x 169.4 um) | pump.match_pct | 0.21 % | 0.33 % | 0.15 % | at most 2 % |
| capmult | 0 errors | 37 devices, 6 ports match | 40 226 um² (539.2 x 74.6 um) | capmult.c_eff_pf | 167.1 pF | 186.3 pF | 148.8 pF | 128 to 192 pF |

The multiplier's bench runs its small-signal deck on the extraction and on
the schematic. The drawn bottom plate and wires add 0.15 to 0.17 pF at node
A, which lowers the upper corner frequency ωc3 = (M+1)·gm1/Cp1 by about
6 MHz at each corner, as the next table shows (capmult bench, run by
`signoff run signoff/capmult.toml`).

| figure | tt | ss | ff |
|---|---|---|---|
| Cp1, schematic / extracted | 1.711 / 1.866 pF | 1.612 / 1.779 pF | 1.813 / 1.958 pF |
| ωc3, schematic / extracted | 77.1 / 70.9 MHz | 68.7 / 62.5 MHz | 87.2 / 81.0 MHz |
| effective capacitance, schematic / extracted | 159.8 / 167.1 pF | 178.9 / 186.3 pF | 141.6 / 148.8 pF |

The extracted capacitance is 4.6 % above the schematic's. About 0.45 pF of
the 0.62 pF that Magic puts on node A lies between the top-plate met4 and the
bottom-plate met3, a field that the MIM's own top plate screens and that the
kit's MIM model already holds, so the extraction counts part of Ci twice.
The row is met with it counted.

On the extracted pump the static figures equal the schematic's to four
digits, because the wiring adds only capacitance. The edge figures move:
the phase offset at coincident edges goes from -5.1 ps on the schematic to
+10.5, +15.0 and +10.2 ps at tt, ss and ff, and the pulse current at code 8
from 199.6 to 227.0 uA at tt (pump bench, `--schematic` against the
extraction). The bench's edge deck at tt, rerun with only the extracted
capacitors of src_sw and src_drn deleted, gives -4.3 ps, so the offset comes
from the source switch nodes' wiring and wells (36 and 49 fF). The pfd's reset pulse, 250.5 ps at ss once each pfd line carried 18 to
20 fF of the pump's wiring, is 245.8 ps with the reworked pfd (pump bench).

![Charge pump layout](doc/layout_chargepump.png)

![Capacitance multiplier layout](doc/layout_capmult.png)

The pictures are drawn from the GDS by `doc/layout_plot.py` (`make
layout-plots`). The GDS and the extractions are built in CI and never
committed.

## 8 Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a
copy of the project, and its entry names the check that it must turn from
passing to failing. A fault in a drawn block changes its schematic and its
layout script alike, and its entry remakes the layout and the extraction.
The table gives the catch of each in the CI run of commit 77be56d.

| fault | slip | caught by | figure in the patched copy |
|---|---|---|---|
| mirror_gain | the multiplier's output leg at 7 of its 15 units, LVS still matching | `spec:bandwidth` (fit bench) in `signoff/flucap.toml` | 1.402 to 1.511 MHz at tt, ss and ff against 0.8 to 1.2 MHz |
| replica_inputs | the pump's replica amplifier inputs swapped | `spec:static_phase_error_corners` (offset bench) | 1001 to 3586 ps at tt, ss and ff against 100 ps |
| band_search | the band search comparison inverted | `spec:logic_bench` (logic bench) | 12 failed checks |
| capmult_via | one via2 left out of the drawn multiplier | `lvs` in `signoff/capmult.toml` | 24 nets in the layout against 23, a hold switch gate left open |

## 9 CI

`.ci/run` installs the Python packages, runs pytest (524 cases), prints
`signoff/pending`, builds and extracts the drawn blocks, and runs `signoff
run` of `signoff/flucap.toml`, `signoff/chargepump.toml` and
`signoff/capmult.toml`, each whole with its planted faults. On a clean clone
of commit 77be56d under `taskset -c 0,1`, which stands for a machine of two
cores, with an empty HOME, it took 71 minutes 12 seconds. The flucap run
ended `SIGNOFF OPEN`, and the pump's and the multiplier's runs ended
`SIGNOFF PASS`. The table below gives the minutes of each bench in that run,
summed over its runs. signoff gives each run one core, so a run's wall time,
taken from the first and last file of its run folder, is its CPU time. The
machine of this run is faster than that of the run of commit bb37acd, which
took 98 minutes 28 seconds with the loop at 43.7 minutes.

| bench | configuration | runs | tt | ss | ff | total |
|---|---|---|---|---|---|---|
| loop | flucap | 1 | 26.3 |  |  | 26.3 |
| model | flucap | 3 | 7.9 | 10.5 | 8.1 | 26.5 |
| offset | flucap | 19 | 13.5 (17 runs) | 0.8 | 0.8 | 15.1 |
| flow | flucap | 1 | 12.6 |  |  | 12.6 |
| spur | flucap | 3 | 3.2 | 3.1 | 3.3 | 9.6 |
| agree | flucap | 3 | 2.8 | 2.9 | 2.9 | 8.6 |
| buffer | flucap | 30 | 2.3 (10 runs) | 2.1 (10 runs) | 2.4 (10 runs) | 6.9 |
| vco | flucap | 3 | 2.2 | 2.0 | 2.6 | 6.7 |
| fit | flucap | 3 | 1.3 | 1.2 | 1.5 | 4.0 |
| drift | flucap | 3 | 1.4 | 1.2 | 1.3 | 3.9 |
| logic | flucap | 1 | 0.5 |  |  | 0.5 |
| top | flucap | 3 | 0.0 | 0.0 | 0.0 | 0.0 |
| pump | chargepump | 3 | 1.0 | 0.9 | 1.0 | 2.9 |
| capmult | capmult | 3 | 0.2 | 0.1 | 0.1 | 0.4 |
| fault band_search | flucap | 1 | 0.7 |  |  | 0.7 |
| fault mirror_gain | flucap | 3 | | | | 3.9 |
| fault replica_inputs | flucap | 3 | | | | 2.3 |
| fault capmult_via | capmult | 1 |  |  |  | 0.1 |
| drc, lvs and pex of both drawn blocks | chargepump, capmult | 6 | | | | 0.3 |
| every run but the loop | | 92 | | | | 105.0 |

The loop started at once and took 26.3 minutes, against the 80 that
architecture section 11 allows. The runs other than the loop took
105.0 CPU minutes against 90 (`ci_time` in `signoff/pending`). The kit
buffers on the PFD's outputs lengthen every deck that runs the PFD into the
pump outside the loop by about a fifth: on this machine the offset run went
from 35.5 to 42.5 s, the pump bench's edge run from 37.5 to 45.9 s, a model
settling run from 112.7 to 142.4 s and the agree bench's transistor run from
52.1 to 63.0 s (each deck of the CI run timed alone with and without the
buffers). Applied to every run of these decks in CI, that is an estimated 8
to 9 CPU minutes, not paid for. The
whole loop ran the same 416 013 time points as before the buffers.

## 10 Files

The table below lists where each part of the design is kept.

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a leaf cell, plus `divider.spice` and `flucap.spice` above them |
| `rtl/` | the controller and its submodules, the modulator, the co-simulation wrappers, the generated trim table and the divider model of the behavioural loop |
| `veriloga/` | the fitted oscillator of the model |
| `benches/` | ngspice benches and the scripts that run them |
| `flucap/` | measurement, fitting, loop and noise code |
| `tests/` | pytest cases, their netlist inputs (`tests/cases/`), the logic testbenches (`tests/logic/`) and planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the copy of the specification table, open items |
| `layout/` | the klayout.db scripts of the drawn blocks and the device shapes they share |
| `doc/` | design review, design failures, crossings, figures and their generators (`doc/plots.py`, `doc/phase_noise.py`) |
