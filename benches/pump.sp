pump testbench: pfd and chargepump at one corner
* ==========================================================================
* pump.sp  pfd and charge pump figures
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.csparam vdd_cs={vdd}

.include ../cells/pfd.spice
.include ../cells/chargepump.spice

* --------------------------------------------------------------------------
* Settings
* --------------------------------------------------------------------------

.param skew   = 0
.param vpump  = 0.9
.param code0  = 0
.param code1  = 0
.param code2  = 0
.param code3  = 1
.param hold   = 0
.param period = 6.4n
.param edge   = 50p

vdd    vdd    0  {vdd}
vmid   vmid   0  0.9

* trim and hold levels, 1 kohm stands in for the driving buffer
vtrim0 trim0_src 0 {code0*vdd}
vtrim1 trim1_src 0 {code1*vdd}
vtrim2 trim2_src 0 {code2*vdd}
vtrim3 trim3_src 0 {code3*vdd}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
vhold  hold_src 0 {hold*vdd}
rhold  hold_src hold 1k

* --------------------------------------------------------------------------
* Closed path: pfd into the pump into a filter stand-in
* --------------------------------------------------------------------------

vref   ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfb    fb_src  0 pulse(0 {vdd} {1n+skew} {edge} {edge} {period/2-edge} {period})
rref   ref_src ref 50
rfb    fb_src  fb  50

xpfd   ref fb up up_b down down_b vdd 0 pfd

iref   vdd iref 25u
xpump  up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd 0 chargepump

* filter stand-in (C2, R1 into the multiplied capacitance, R3 and C3)
vcharge pump filt 0
c2     filt   0     8p
r1     filt   zero  3.4k
czero  zero   0     160p
r3     filt   ctrl  5k
c3     ctrl   0     1p
.ic v(filt)=0.9 v(zero)=0.9 v(ctrl)=0.9

* --------------------------------------------------------------------------
* Static current: up held and down held
* --------------------------------------------------------------------------

iref_up vdd iref_up 25u
xhold_up   vdd 0 0 vdd out_up vmid hold trim0 trim1 trim2 trim3 iref_up vdd 0 chargepump
vout_up    out_up 0 {vpump}

iref_dn vdd iref_dn 25u
xhold_dn   0 vdd vdd 0 out_dn vmid hold trim0 trim1 trim2 trim3 iref_dn vdd 0 chargepump
vout_dn    out_dn 0 {vpump}

.options method=trap

.control
set num_threads=1

* Every analysis opens a new plot, so results that later steps need are kept
* in shell variables.

* --------------------------------------------------------------------------
* Pump current against output voltage, code 8
* --------------------------------------------------------------------------

alterparam vpump = 0.5
reset
op
let icp_up_low_ua   = i(vout_up)*1e6
let icp_down_low_ua = -i(vout_dn)*1e6
print icp_up_low_ua icp_down_low_ua
set up_low = "$&icp_up_low_ua"
set down_low = "$&icp_down_low_ua"

alterparam vpump = 0.9
reset
op
let icp_up_ua   = i(vout_up)*1e6
let icp_down_ua = -i(vout_dn)*1e6
print icp_up_ua icp_down_ua
set up_mid = "$&icp_up_ua"
set down_mid = "$&icp_down_ua"

alterparam vpump = 1.3
reset
op
let icp_up_high_ua   = i(vout_up)*1e6
let icp_down_high_ua = -i(vout_dn)*1e6
print icp_up_high_ua icp_down_high_ua

compose icp_up values $up_low $up_mid $&icp_up_high_ua
compose icp_dn values $down_low $down_mid $&icp_down_high_ua
if vecmin(icp_up) < 50 or vecmin(icp_dn) < 50
  echo "ERROR: pump current below 50 uA, the pump is not working"
  quit 1
end
let mismatch = 200*abs(icp_up - icp_dn)/(icp_up + icp_dn)
let match_pct = vecmax(mismatch)
print match_pct

* --------------------------------------------------------------------------
* Trim end codes at vmid
* --------------------------------------------------------------------------

alterparam vpump = 0.9
alterparam code3 = 0
reset
op
let icp_code0_ua    = (i(vout_up) - i(vout_dn))*1e6/2
let match_code0_pct = 200*abs(i(vout_up) + i(vout_dn))/(i(vout_up) - i(vout_dn))
print icp_code0_ua match_code0_pct

alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
alterparam code3 = 1
reset
op
let icp_code15_ua    = (i(vout_up) - i(vout_dn))*1e6/2
let match_code15_pct = 200*abs(i(vout_up) + i(vout_dn))/(i(vout_up) - i(vout_dn))
print icp_code15_ua match_code15_pct

alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0

* --------------------------------------------------------------------------
* Hold: no pump current, output tied to vmid
* --------------------------------------------------------------------------

alterparam hold = 1
reset
op
let icp_hold_ua = 1e6*abs(i(vout_up))
if abs(i(vout_dn)) > abs(i(vout_up))
  let icp_hold_ua = 1e6*abs(i(vout_dn))
end
print icp_hold_ua

alterparam vpump = 1.0
reset
op
let hold_kohm = 0.1e-3/abs(i(vout_up))
print hold_kohm

alterparam vpump = 0
reset
op
let hold_low_amps = i(vout_up)
set hold_low = "$&hold_low_amps"
alterparam vpump = $&vdd_cs
reset
op
let hold_peak_ua = 1e6*abs(i(vout_up))
if abs($hold_low) > abs(i(vout_up))
  let hold_peak_ua = 1e6*abs($hold_low)
end
print hold_peak_ua

alterparam hold = 0
alterparam vpump = 0.9

* --------------------------------------------------------------------------
* Coincident edges: reset pulse, alignment and net charge
* --------------------------------------------------------------------------

* The fourth reference edge (20.2 ns) is measured. The charge window runs from
* 0.6 ns before it to 0.6 ns before the fifth.
alterparam skew = 0
reset
tran 1p 26.2n 0 2p
let vhalf = vdd_cs/2

let up_rise = -1
let up_fall = -1
let down_rise = -1
let down_fall = -1
let up_b_fall = -1
let up_b_rise = -1
let down_b_fall = -1
let down_b_rise = -1
meas tran up_rise     when v(up)=$&vhalf     rise=1 td=19.6n
meas tran up_fall     when v(up)=$&vhalf     fall=1 td=19.6n
meas tran down_rise   when v(down)=$&vhalf   rise=1 td=19.6n
meas tran down_fall   when v(down)=$&vhalf   fall=1 td=19.6n
meas tran up_b_fall   when v(up_b)=$&vhalf   fall=1 td=19.6n
meas tran up_b_rise   when v(up_b)=$&vhalf   rise=1 td=19.6n
meas tran down_b_fall when v(down_b)=$&vhalf fall=1 td=19.6n
meas tran down_b_rise when v(down_b)=$&vhalf rise=1 td=19.6n
compose leading  values $&up_rise $&down_rise $&up_b_fall $&down_b_fall
compose trailing values $&up_fall $&down_fall $&up_b_rise $&down_b_rise
if vecmin(leading) < 0 or vecmin(trailing) < 0
  echo "ERROR: a pfd output edge was not found"
  quit 1
end
let reset_pulse_ps = (vecmin(trailing) - vecmax(leading))*1e12
let skew_leading   = vecmax(leading) - vecmin(leading)
let skew_trailing  = vecmax(trailing) - vecmin(trailing)
let worst_skew = skew_leading
if skew_trailing > skew_leading
  let worst_skew = skew_trailing
end
let up_down_skew_ps = worst_skew*1e12
print reset_pulse_ps up_down_skew_ps

let charge_aligned = 1
meas tran charge_aligned integ i(vcharge) from=19.6n to=26.0n
if charge_aligned = 1
  echo "ERROR: charge integral of the aligned run not measured"
  quit 1
end
let charge_aligned_fc = charge_aligned*1e15
print charge_aligned_fc
set aligned = "$&charge_aligned"

* --------------------------------------------------------------------------
* Static phase offset
* --------------------------------------------------------------------------

* Net charge is linear in the fb delay outside the reset overlap, so its zero
* is read from a straight line through the aligned run and runs at +-20 ps.
alterparam skew = 20p
reset
tran 1p 26.2n 0 2p
let charge_late = 1
meas tran charge_late integ i(vcharge) from=19.6n to=26.0n
if charge_late = 1
  echo "ERROR: charge integral of the late run not measured"
  quit 1
end
set late = "$&charge_late"

alterparam skew = -20p
reset
tran 1p 26.2n 0 2p
let charge_early = 1
meas tran charge_early integ i(vcharge) from=19.6n to=26.0n
if charge_early = 1
  echo "ERROR: charge integral of the early run not measured"
  quit 1
end

let charge_late    = $late
let charge_aligned = $aligned
let slope = (charge_late - charge_early)/40e-12
if slope < 50e-6
  echo "ERROR: net charge does not grow with the fb delay"
  quit 1
end
let intercept = (charge_early + charge_aligned + charge_late)/3
let phase_offset_ps = -1e12*intercept/slope
let phase_error_ps  = abs(phase_offset_ps)
let icp_pulse_ua    = slope*1e6
print icp_pulse_ua phase_offset_ps phase_error_ps
.endc

.end
