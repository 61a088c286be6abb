flucap vco testbench
* ==========================================================================
* vco.sp  oscillator bands, start-up gain, tank and buffer figures
* ==========================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../cells/coil.spice
.include ../cells/vco.spice
.include ../cells/bias.spice
.include ../cells/cmlbuf.spice
.include ../cells/div23cml.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The supply comes from the corner's vdd parameter. A .param vdd line here
* would override the corner's value, because the last definition wins.
.param code=16

.options method=trap noinit

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

* Each block has its own source so its current can be read.
vdd      vdd       0  {vdd}
vddvco   vdd_vco   0  {vdd}
vddbuf   vdd_buf   0  {vdd}
vdddiv   vdd_div   0  {vdd}

* --------------------------------------------------------------------------
* Bias cell
* --------------------------------------------------------------------------

* vmid, the tail line and both CML lines come from the bias cell, so they
* follow the supply and the resistor corner.
ven      enable_in 0  {vdd}
Xbufen   enable_in 0 0 vdd vdd  enable  sky130_fd_sc_hd__buf_2
Xbias    enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd 0  bias

* stand-in loads of the pump and multiplier lines
XMiref   iref      iref      0  0  sky130_fd_pr__nfet_01v8  W=16 L=2   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMicap   ibias_cap ibias_cap 0  0  sky130_fd_pr__nfet_01v8  W=20 L=0.5 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

vctrl    ctrl      0  0.9

* --------------------------------------------------------------------------
* Band code through kit buffers
* --------------------------------------------------------------------------

vcode0   code0     0  {vdd*(code-2*floor(code/2))}
vcode1   code1     0  {vdd*(floor(code/2)-2*floor(code/4))}
vcode2   code2     0  {vdd*(floor(code/4)-2*floor(code/8))}
vcode3   code3     0  {vdd*(floor(code/8)-2*floor(code/16))}
vcode4   code4     0  {vdd*(floor(code/16)-2*floor(code/32))}
Xbuf0    code0  0 0 vdd vdd  band0  sky130_fd_sc_hd__buf_2
Xbuf1    code1  0 0 vdd vdd  band1  sky130_fd_sc_hd__buf_2
Xbuf2    code2  0 0 vdd vdd  band2  sky130_fd_sc_hd__buf_2
Xbuf3    code3  0 0 vdd vdd  band3  sky130_fd_sc_hd__buf_2
Xbuf4    code4  0 0 vdd vdd  band4  sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------------
* Oscillator, coil and loads
* --------------------------------------------------------------------------

Xcoil    tank_p tank_n 0  coil
Xvco     tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd_vco 0  vco
Xcmlbuf  tank_p tank_n out_p out_n ibias_buf vdd_buf 0  cmlbuf
Cout_p   out_p  0  150f
Cout_n   out_n  0  150f

* The first divider cell runs at a fixed ratio of 2, with nothing on its outputs.
Xdiv     tank_p tank_n div_p div_n 0 div_mod 0 ibias_cml vdd_div 0  div23cml

* Differential test current for the small-signal tank admittance. It is
* zero in every transient.
itest    tank_n tank_p  dc 0 ac 1

* The offset puts about 30 mA in the coil at time zero, close to its
* running amplitude, so the oscillation settles within a few cycles. The
* common mode is set before each band to the running common mode of the
* band before, because the coupled varactor gates follow a common-mode
* step and take over 100 ns to return through their bias resistors. From
* the operating point's 0.70 V the tank fell about 0.12 V as it started,
* and band 10 near vmid counted about 8 MHz above its settled frequency.
.param start_cm = 0.70
.ic v(tank_p)={start_cm + 0.04} v(tank_n)={start_cm - 0.04}

.control
set num_threads=1

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------

* Frequency is taken over count cycles after settle cycles, and a run whose
* differential peak stays under swing_min in that window has failed, because
* a dying ring of the start-up kick still crosses zero. The full stop time
* covers both counts at the slowest period the bank can reach. The preset
* run settles longer because the buffer's input coupling keeps part of the
* start-up offset for several nanoseconds, which would skew its duty cycle.
let settle      = 10
let count       = 12
let last        = settle + count
let period_max  = 1/3.2e9
let tstop       = (last + 2)*period_max
let settle_long = 80
let last_long   = settle_long + count
let tstop_long  = (last_long + 2)*period_max
let reach_v     = 0.4
let target      = 4000
let serve_low   = 3900
let serve_high  = 4100
let swing_min   = 0.2
let delta       = 0.05
let gain_min    = 2

* Every run but the first stops one cycle after its last counted crossing
* at the expected frequency less guard, on its own step grid. In the band
* sweep the expected frequency is the band above's at the same control
* voltage, because the frequency falls as the code rises, and elsewhere it
* is the target. A run that stops short of its last crossing is repeated to
* the full stop time. Each run steps at most 5 ps and at least 50 times a
* cycle of the expected frequency plus guard, because the trapezoidal rule
* reads an LC tank low by about (2 pi f h)^2/12.
let guard       = 0.03
let grid        = 5e-12
let steps_cycle = 50

* The admittance sweep keeps the 5 MHz grid of the full 2.5 to 6 GHz sweep
* but spans only the band above's resonance less 150 MHz to plus 50 MHz.
* It falls back to the full sweep when no resonance lies in that window.
let ac_step     = 5e6
let ac_below    = 150e6
let ac_above    = 50e6
let ac_full     = 701

* The secant on the preset stops once the frequency is within
* preset_tolerance (MHz) of the target.
let preset_tolerance = 0.01

* Every vector that outlives an analysis is made here, in the constant
* plot, because vectors made later vanish with the plot of their run. Each
* run's plot is destroyed once it is measured, which keeps the memory flat.
let bands         = 32
let band          = 0
let side          = 0
let vc            = 0
let f             = 0
let v_mid         = 0
let supply        = @vdd[dc]
let bit           = 0
let rest          = 0
let bit_v         = 0
let f_low_ctl     = vector(32)
let f_mid_ctl     = vector(32)
let f_high_ctl    = vector(32)
let amp_band      = vector(32)
let gain_band     = vector(32)
let preset_band   = -1
let preset_ctrl   = 0
let preset_gain   = 0
let best          = 1e9
let ctrl_previous = 0
let f_previous    = 0
let f_preset      = 0
let step          = 0
let f_side        = vector(2)
let swing         = 0
let g_core        = 0
let g_tank        = 0
let f_resonance   = 0
let g_core_at     = 0
let g_tank_at     = 0
let gain          = 0
let start_gain    = 1e9
let gain_band_at  = -1
let gain_ctrl_at  = 0
let tail_vsd      = 0
let tail_vdsat    = 0
let tail_margin   = 1e9
let targets       = vector(3)
let target_index  = 0
let serve_band    = 0
let ctrl_target   = 0
let kvco_target   = 0
let f_t           = 0
let f_name        = 0
let cm_band       = vector(32)
let cm_start      = 0
let cm_run        = 0
let f_start       = 0
let f_expected    = 0
let stop_run      = 0
let step_run      = 0
let resonance_end = vector(2)
let end_index     = 0
let ac_points     = 0
let ac_first      = 0
let ac_last       = 0

* --------------------------------------------------------------------------
* Bias point
* --------------------------------------------------------------------------

* The matched control range is the bias cell's vmid +- reach_v.
op
let v_mid = v(vmid)
if v_mid < 0.3*supply or v_mid > 0.7*supply
  echo error: vmid of the bias cell out of range
  quit 1
end
echo vmid_v = $&v_mid

* --------------------------------------------------------------------------
* Start common mode
* --------------------------------------------------------------------------

* One run of band 0 at vmid gives the common mode that band 0 starts from.
let bit = 0
while bit < 5
  alter vcode$&bit dc = 0
  let bit = bit + 1
end
alter vctrl dc = $&v_mid
tran 5p $&tstop 0 5p
let vd = v(tank_p) - v(tank_n)
let vcm = (v(tank_p) + v(tank_n))/2
let t_first = -1
let t_last  = -1
meas tran t_first when vd=0 rise=$&settle
meas tran t_last  when vd=0 rise=$&last
if t_first < 0 or t_last <= t_first
  echo error: no oscillation in the common-mode run
  quit 1
end
meas tran cm_run avg vcm from=$&t_first to=$&t_last
let cm_start = cm_run
let f_start = count/(t_last - t_first)/1e6
destroy all

* --------------------------------------------------------------------------
* Band sweep
* --------------------------------------------------------------------------

* At each control end the core's negative conductance is read from the
* cross-coupled devices at the operating point, and the tank's loss is the
* real part of the differential admittance at resonance plus that
* conductance. Their ratio is the small-signal loop gain. The code and
* ctrl sources are altered between runs, and the deck is reparsed once a
* band for its start common mode.
let band = 0
while band < bands
  alterparam start_cm = $&cm_start
  reset
  let bit = 0
  let rest = band
  while bit < 5
    let bit_v = supply*(rest - 2*floor(rest/2))
    alter vcode$&bit dc = $&bit_v
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let amp_band[band] = 1e9
  let gain_band[band] = 1e9
  let side = -1
  while side <= 1
    let vc = v_mid + side*reach_v
    alter vctrl dc = $&vc

    * small-signal loop gain at the control ends
    if side ne 0
      op
      let g_core = (@m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] - @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds])/2
      let tail_vsd = v(vdd_vco) - v(xvco.source_p)
      let tail_vdsat = @m.xvco.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
      if tail_vsd - tail_vdsat < tail_margin
        let tail_margin = tail_vsd - tail_vdsat
      end
      let end_index = (side + 1)/2
      let ac_points = ac_full
      let ac_first  = 2.5e9
      if band > 0
        let ac_first  = ac_step*floor((resonance_end[end_index] - ac_below)/ac_step)
        let ac_points = (ac_below + ac_above)/ac_step + 1
      end
      while 1
        let ac_last = ac_first + (ac_points - 1)*ac_step
        ac lin $&ac_points $&ac_first $&ac_last
        let y_tank = 1/(v(tank_p) - v(tank_n))
        let b_tank = imag(y_tank)
        let g_real = real(y_tank)
        let f_zero = -1
        let g_zero = 0
        meas ac f_zero when b_tank=0 cross=1
        if f_zero > 0 or ac_points eq ac_full
          break
        end
        let ac_points = ac_full
        let ac_first  = 2.5e9
      end
      if f_zero <= 0
        echo error: no tank resonance in band $&band at ctrl $&vc
        quit 1
      end
      meas ac g_zero find g_real at=$&f_zero
      let resonance_end[end_index] = f_zero
      let g_tank = g_zero + g_core
      if g_core <= 0 or g_tank <= 0
        echo error: core or tank conductance not positive in band $&band at ctrl $&vc
        quit 1
      end
      let gain = g_core/g_tank
      if gain < gain_band[band]
        let gain_band[band] = gain
      end
      if gain < start_gain
        let start_gain = gain
        let gain_band_at = band
        let gain_ctrl_at = vc
        let g_core_at = g_core
        let g_tank_at = g_tank
        let f_resonance = f_zero
      end
    end

    * large-signal frequency and amplitude
    let f_expected = f_start
    if band > 0 and side < 0
      let f_expected = f_low_ctl[band-1]
    end
    if band > 0 and side eq 0
      let f_expected = f_mid_ctl[band-1]
    end
    if band > 0 and side > 0
      let f_expected = f_high_ctl[band-1]
    end
    let step_run = 1e-14*floor(1/(steps_cycle*(1 + guard)*f_expected*1e6)/1e-14)
    if step_run > grid
      let step_run = grid
    end
    let stop_run = step_run*ceil((last + 1)/((1 - guard)*f_expected*1e6)/step_run)
    if stop_run > tstop
      let stop_run = tstop
    end
    while 1
      tran $&step_run $&stop_run 0 $&step_run
      let vd = v(tank_p) - v(tank_n)
      let t_first = -1
      let t_last  = -1
      meas tran t_first when vd=0 rise=$&settle
      meas tran t_last  when vd=0 rise=$&last
      if t_last > 0 or stop_run >= tstop
        break
      end
      destroy all
      let stop_run = tstop
    end
    let swing = 0
    meas tran swing max vd from=$&t_first to=$&t_last
    if t_first < 0 or t_last <= t_first or swing < swing_min
      echo error: no oscillation in band $&band at ctrl $&vc
      quit 1
    end
    if swing < amp_band[band]
      let amp_band[band] = swing
    end
    let f = count/(t_last - t_first)/1e6
    if side < 0
      let f_low_ctl[band] = f
    end
    if side eq 0
      let f_mid_ctl[band] = f
      let vcm = (v(tank_p) + v(tank_n))/2
      meas tran cm_run avg vcm from=$&t_first to=$&t_last
      let cm_band[band] = cm_run
      let cm_start = cm_run
    end
    if side > 0
      let f_high_ctl[band] = f
    end
    destroy all
    let side = side + 1
  end
  let band = band + 1
end

* --------------------------------------------------------------------------
* Bands, gain, amplitude and reach
* --------------------------------------------------------------------------

* Band figures carry two-digit numbers.
let band = 0
while band < bands
  let f_a = f_low_ctl[band]
  let f_b = f_mid_ctl[band]
  let f_c = f_high_ctl[band]
  let kvco = (f_c - f_a)/(2*reach_v)
  let amp = amp_band[band]
  let gain = gain_band[band]
  if band < 10
    echo f_low_band_0$&band = $&f_a
    echo f_mid_band_0$&band = $&f_b
    echo f_high_band_0$&band = $&f_c
    echo kvco_band_0$&band = $&kvco
    echo amp_band_0$&band = $&amp
    echo gain_band_0$&band = $&gain
  else
    echo f_low_band_$&band = $&f_a
    echo f_mid_band_$&band = $&f_b
    echo f_high_band_$&band = $&f_c
    echo kvco_band_$&band = $&kvco
    echo amp_band_$&band = $&amp
    echo gain_band_$&band = $&gain
  end
  let band = band + 1
end

let amp_min = vecmin(amp_band)
echo amp_min_v = $&amp_min
echo start_gain = $&start_gain
echo start_gain_band = $&gain_band_at
echo start_gain_ctrl_v = $&gain_ctrl_at
let g_core_ms = 1000*g_core_at
let g_tank_ms = 1000*g_tank_at
let f_resonance_ghz = f_resonance/1e9
echo start_core_ms = $&g_core_ms
echo start_tank_ms = $&g_tank_ms
echo start_resonance_ghz = $&f_resonance_ghz
echo tail_margin_v = $&tail_margin
if start_gain < gain_min
  echo warning: small-signal loop gain under $&gain_min
end
if tail_margin <= 0
  echo warning: tail pfet out of saturation at the operating point
end

let f_low  = vecmin(f_low_ctl)/1000
let f_high = vecmax(f_high_ctl)/1000
echo f_low_ghz = $&f_low
echo f_high_ghz = $&f_high

* The frequency falls as the code rises, so band k+1 lies below band k.
let overlap_min = 1e9
let spacing_min = 1e9
let spacing_max = 0
let band = 0
while band < bands - 1
  let spacing = f_mid_ctl[band] - f_mid_ctl[band+1]
  if spacing <= 0
    echo error: band $&band does not lie above the next band
    quit 1
  end
  let overlap = 100*(f_high_ctl[band+1] - f_low_ctl[band])/spacing
  if overlap < overlap_min
    let overlap_min = overlap
  end
  if spacing < spacing_min
    let spacing_min = spacing
  end
  if spacing > spacing_max
    let spacing_max = spacing
  end
  let band = band + 1
end
echo overlap_pct = $&overlap_min
echo spacing_min_mhz = $&spacing_min
echo spacing_max_mhz = $&spacing_max

* Serving bands run from the one nearest 4.10 GHz at vmid to the one
* nearest 3.90 GHz, because the search keeps the band nearest its target.
let serve_first = 0
let serve_last  = 0
let band = 0
while band < bands
  if abs(f_mid_ctl[band] - serve_high) < abs(f_mid_ctl[serve_first] - serve_high)
    let serve_first = band
  end
  if abs(f_mid_ctl[band] - serve_low) < abs(f_mid_ctl[serve_last] - serve_low)
    let serve_last = band
  end
  let band = band + 1
end
let reach_min = 1e9
let band = serve_first
while band <= serve_last
  let reach_up   = f_high_ctl[band] - f_mid_ctl[band]
  let reach_down = f_mid_ctl[band] - f_low_ctl[band]
  if reach_up < reach_min
    let reach_min = reach_up
  end
  if reach_down < reach_min
    let reach_min = reach_down
  end
  let band = band + 1
end
echo serve_first_band = $&serve_first
echo serve_last_band = $&serve_last
echo reach_mhz = $&reach_min

* --------------------------------------------------------------------------
* Kvco at 3.90, 4.00 and 4.10 GHz
* --------------------------------------------------------------------------

* Each target is served by the band nearest it at vmid. Its control voltage
* comes from that band's sweep segment, and Kvco is the secant over
* +- delta about it.
let targets[0] = serve_low
let targets[1] = target
let targets[2] = serve_high
let target_index = 0
while target_index < 3
  let f_t = targets[target_index]
  let serve_band = 0
  let band = 0
  while band < bands
    if abs(f_mid_ctl[band] - f_t) < abs(f_mid_ctl[serve_band] - f_t)
      let serve_band = band
    end
    let band = band + 1
  end
  let ctrl_target = v_mid + reach_v*(f_t - f_mid_ctl[serve_band])/(f_high_ctl[serve_band] - f_mid_ctl[serve_band])
  if f_t < f_mid_ctl[serve_band]
    let ctrl_target = v_mid + reach_v*(f_t - f_mid_ctl[serve_band])/(f_mid_ctl[serve_band] - f_low_ctl[serve_band])
  end
  let cm_start = cm_band[serve_band]
  alterparam start_cm = $&cm_start
  reset
  let bit = 0
  let rest = serve_band
  while bit < 5
    let bit_v = supply*(rest - 2*floor(rest/2))
    alter vcode$&bit dc = $&bit_v
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let side = 0
  while side < 2
    let vc = ctrl_target + (2*side - 1)*delta
    alter vctrl dc = $&vc
    let step_run = 1e-14*floor(1/(steps_cycle*(1 + guard)*f_t*1e6)/1e-14)
    if step_run > grid
      let step_run = grid
    end
    let stop_run = step_run*ceil((last + 1)/((1 - guard)*f_t*1e6)/step_run)
    while 1
      tran $&step_run $&stop_run 0 $&step_run
      let vd = v(tank_p) - v(tank_n)
      let t_first = -1
      let t_last  = -1
      meas tran t_first when vd=0 rise=$&settle
      meas tran t_last  when vd=0 rise=$&last
      if t_last > 0 or stop_run >= tstop
        break
      end
      destroy all
      let stop_run = tstop
    end
    let swing = 0
    meas tran swing max vd from=$&t_first to=$&t_last
    if t_first < 0 or t_last <= t_first or swing < swing_min
      echo error: no oscillation beside $&f_t MHz
      quit 1
    end
    let f_side[side] = count/(t_last - t_first)/1e6
    destroy all
    let side = side + 1
  end
  let kvco_target = (f_side[1] - f_side[0])/(2*delta)
  let f_name = f_t
  echo kvco_$&f_name = $&kvco_target
  echo serve_band_$&f_name = $&serve_band
  echo serve_ctrl_$&f_name = $&ctrl_target
  let target_index = target_index + 1
end

* --------------------------------------------------------------------------
* Preset for 4.000 GHz
* --------------------------------------------------------------------------

* Each band's control voltage for the target comes from its two sweep
* segments, and the band whose voltage lies nearest vmid is kept.
let band = 0
while band < bands
  let gain_low  = (f_mid_ctl[band] - f_low_ctl[band])/reach_v
  let gain_high = (f_high_ctl[band] - f_mid_ctl[band])/reach_v
  let estimate = v_mid + (target - f_mid_ctl[band])/gain_high
  let gain = gain_high
  if target < f_mid_ctl[band]
    let estimate = v_mid + (target - f_mid_ctl[band])/gain_low
    let gain = gain_low
  end
  if abs(estimate - v_mid) < best
    let best = abs(estimate - v_mid)
    let preset_band = band
    let preset_ctrl = estimate
    let preset_gain = gain
  end
  let band = band + 1
end

* Up to two secant steps refine the control voltage on the chosen band.
* These runs settle longer, and the last one also gives the tank and buffer
* figures.
let cm_start = cm_band[preset_band]
alterparam start_cm = $&cm_start
reset
let bit = 0
let rest = preset_band
while bit < 5
  let bit_v = supply*(rest - 2*floor(rest/2))
  alter vcode$&bit dc = $&bit_v
  let rest = floor(rest/2)
  let bit = bit + 1
end
let ctrl_previous = preset_ctrl
let step = 0
while step < 3
  alter vctrl dc = $&preset_ctrl
  let step_run = 1e-14*floor(1/(steps_cycle*(1 + guard)*target*1e6)/1e-14)
  if step_run > grid
    let step_run = grid
  end
  let stop_run = step_run*ceil((last_long + 1)/((1 - guard)*target*1e6)/step_run)
  while 1
    tran $&step_run $&stop_run 0 $&step_run
    let vd = v(tank_p) - v(tank_n)
    let t_first = -1
    let t_last  = -1
    meas tran t_first when vd=0 rise=$&settle_long
    meas tran t_last  when vd=0 rise=$&last_long
    if t_last > 0 or stop_run >= tstop_long
      break
    end
    destroy all
    let stop_run = tstop_long
  end
  let swing = 0
  meas tran swing max vd from=$&t_first to=$&t_last
  if t_first < 0 or t_last <= t_first or swing < swing_min
    echo error: no oscillation at the preset
    quit 1
  end
  let f_preset = count/(t_last - t_first)/1e6
  if abs(f_preset - target) < preset_tolerance
    break
  end
  if step > 0
    let preset_gain = (f_preset - f_previous)/(preset_ctrl - ctrl_previous)
  end
  let ctrl_previous = preset_ctrl
  let f_previous = f_preset
  if step < 2
    let preset_ctrl = preset_ctrl + (target - f_preset)/preset_gain
  end
  let step = step + 1
end
echo preset_band = $&preset_band
echo preset_ctrl_v = $&preset_ctrl
echo preset_f_mhz = $&f_preset
let preset_error = f_preset - target
echo preset_error_mhz = $&preset_error

* --------------------------------------------------------------------------
* Tank, supplies and buffer at the preset
* --------------------------------------------------------------------------

let t_end = -1
let t_out_rise = -1
let t_out_next = -1
meas tran t_end when vd=0 rise=$&last_long
let vcm = (v(tank_p) + v(tank_n))/2
let vo = v(out_p) - v(out_n)
meas tran t_out_rise when vo=0 rise=$&settle_long
meas tran t_out_next when vo=0 rise=$&last_long
if t_end < 0 or t_out_rise < 0 or t_out_next <= t_out_rise
  echo error: buffer output crossings not found
  quit 1
end
meas tran tank_max  max v(tank_p) from=$&t_first to=$&t_end
meas tran tank_min  min v(tank_p) from=$&t_first to=$&t_end
meas tran tank_diff max vd        from=$&t_first to=$&t_end
meas tran tank_cm   avg vcm       from=$&t_first to=$&t_end
meas tran i_vco     avg i(vddvco) from=$&t_first to=$&t_end
meas tran i_buf     avg i(vddbuf) from=$&t_first to=$&t_end
meas tran out_max   max vo        from=$&t_out_rise to=$&t_out_next
meas tran out_min   min vo        from=$&t_out_rise to=$&t_out_next

* Duty is the mean high time of the differential output over the counted
* cycles, so a single edge sampled off the step grid cannot bias it.
let high_sum = 0
let cycle = 0
let t_rise = t_out_rise
while cycle < count
  let t_fall = -1
  let t_next = -1
  meas tran t_fall when vo=0 fall=1 td=$&t_rise
  meas tran t_next when vo=0 rise=1 td=$&t_fall
  if t_fall <= t_rise or t_next <= t_fall
    echo error: buffer cycle $&cycle not found
    quit 1
  end
  let high_sum = high_sum + (t_fall - t_rise)
  let t_rise = t_next
  let cycle = cycle + 1
end
let duty = 100*high_sum/(t_rise - t_out_rise)

let tank_pp = tank_max - tank_min
let out_pp = out_max - out_min
let i_vco_ma = -1000*i_vco
let i_buf_ma = -1000*i_buf
echo tank_swing_se_vpp = $&tank_pp
echo tank_swing_diff_vpk = $&tank_diff
echo tank_cm_v = $&tank_cm
echo vco_current_ma = $&i_vco_ma
echo cmlbuf_current_ma = $&i_buf_ma
echo cmlbuf_swing_diff_vpp = $&out_pp
echo cmlbuf_duty_pct = $&duty

* --------------------------------------------------------------------------
* Control port at the preset
* --------------------------------------------------------------------------

* The varactors' control-port capacitance loads the loop filter's last
* pole. It is read at 10 MHz from the operating point.
alter itest ac = 0
alter vctrl ac = 1
ac lin 1 10meg 10meg
let c_ctrl = abs(imag(i(vctrl)))/(2*pi*10e6)*1e12
echo ctrl_cap_pf = $&c_ctrl
.endc

.end
