flucap buffer testbench
* ==========================================================================
* buffer.sp  output duty cycle at 4.0 GHz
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
* Supplies and bias cell
* --------------------------------------------------------------------------

vdd      vdd       0  {vdd}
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
* Oscillator, buffer and loads
* --------------------------------------------------------------------------

Xcoil    tank_p tank_n 0  coil
Xvco     tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd 0  vco
Xcmlbuf  tank_p tank_n out_p out_n ibias_buf vdd 0  cmlbuf
Cout_p   out_p  0  150f
Cout_n   out_n  0  150f
Xdiv     tank_p tank_n div_p div_n 0 div_mod 0 ibias_cml vdd 0  div23cml

.ic v(tank_p)=0.74 v(tank_n)=0.66

.control
set num_threads=1

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------

* The band search counts count_search cycles after settle_search, with a
* stop time that covers the slowest period the bank can reach. The duty run
* waits settle cycles, because the buffer's input coupling keeps part of
* the start-up offset for several nanoseconds, and then averages the high
* time over count cycles. Its stop time follows the serving band's own
* period.
let settle_search = 10
let count_search  = 12
let last_search   = settle_search + count_search
let period_max    = 1/3.2e9
* Stop times sit on the 5 ps grid. A stop just off the grid left a last
* step of 1e-23 s at ff, and ngspice aborted the run.
let tstop_search  = 5e-12*(floor((last_search + 2)*period_max/5e-12) + 1)
let settle        = 80
let count         = 40
let last          = settle + count
let tstop         = 0
let target        = 4000
let swing_min     = 0.2

let v_mid       = 0
let supply      = @vdd[dc]
let band        = 0
let bit         = 0
let rest        = 0
let bit_v       = 0
let f           = 0
let low         = 0
let high        = 31
let best_band   = -1
let best_error  = 1e9
let visited     = 0*vector(32)
let f_band      = 0*vector(32)
let probe       = 0
let probe_index = 0
let swing       = 0

* --------------------------------------------------------------------------
* Band serving 4.0 GHz at vmid
* --------------------------------------------------------------------------

op
let v_mid = v(vmid)
if v_mid < 0.3*supply or v_mid > 0.7*supply
  echo error: vmid of the bias cell out of range
  quit 1
end
alter vctrl dc = $&v_mid

* A binary search over the code, then both neighbours of the best band,
* keeps the band nearest the target. The frequency falls as the code rises.
let probe_index = 0
while probe_index < 7
  if probe_index < 5
    let band = floor((low + high)/2)
  end
  if probe_index eq 5
    let band = best_band - 1
  end
  if probe_index eq 6
    let band = best_band + 1
  end
  if band >= 0 and band <= 31
    if visited[band] eq 0
      let bit = 0
      let rest = band
      while bit < 5
        let bit_v = supply*(rest - 2*floor(rest/2))
        alter vcode$&bit dc = $&bit_v
        let rest = floor(rest/2)
        let bit = bit + 1
      end
      tran 5p $&tstop_search 0 5p
      let vd = v(tank_p) - v(tank_n)
      let t_first = -1
      let t_last  = -1
      meas tran t_first when vd=0 rise=$&settle_search
      meas tran t_last  when vd=0 rise=$&last_search
      let swing = 0
      meas tran swing max vd from=$&t_first to=$&t_last
      if t_first < 0 or t_last <= t_first or swing < swing_min
        echo error: no oscillation in band $&band
        quit 1
      end
      let f_band[band] = count_search/(t_last - t_first)/1e6
      let visited[band] = 1
      if abs(f_band[band] - target) < best_error
        let best_error = abs(f_band[band] - target)
        let best_band = band
      end
      destroy all
    end
    if probe_index < 5
      if f_band[band] > target
        let low = band + 1
      else
        let high = band
      end
    end
  end
  let probe_index = probe_index + 1
end

let f_serving = f_band[best_band]
echo vmid_v = $&v_mid
echo band = $&best_band
echo f_band_mhz = $&f_serving

* --------------------------------------------------------------------------
* Duty cycle
* --------------------------------------------------------------------------

let bit = 0
let rest = best_band
while bit < 5
  let bit_v = supply*(rest - 2*floor(rest/2))
  alter vcode$&bit dc = $&bit_v
  let rest = floor(rest/2)
  let bit = bit + 1
end
let tstop = 5e-12*(floor((last + 4)/(0.97*f_serving*1e6)/5e-12) + 1)
tran 5p $&tstop 0 5p
let vo = v(out_p) - v(out_n)
let t_out_rise = -1
let t_out_next = -1
meas tran t_out_rise when vo=0 rise=$&settle
meas tran t_out_next when vo=0 rise=$&last
if t_out_rise < 0 or t_out_next <= t_out_rise
  echo error: buffer output crossings not found
  quit 1
end
meas tran out_max max vo from=$&t_out_rise to=$&t_out_next
meas tran out_min min vo from=$&t_out_rise to=$&t_out_next

* Duty is the mean high time over the counted cycles, so a single edge
* sampled off the step grid cannot bias it.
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
let f_out = count/(t_rise - t_out_rise)/1e6
let out_pp = out_max - out_min
echo f_out_mhz = $&f_out
echo swing_diff_vpp = $&out_pp
echo duty_pct = $&duty
.endc

.end
