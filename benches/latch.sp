latch: input offset of the strongarm alone at its common mode, clock and source network

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vdl vddl 0 {vddl}

* 100 MHz clock through a kit buffer and the clock gate, held awake
vck ck_src 0 pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
rck ck_src ck_in 100
xbuf ck_buf ck_in vddl 0 sg13g2_buf_2
xgate clk ck_buf vddl vddl 0 sg13g2_lgcp_1

* ideal follower emitters around cm, apart by a ramp that the control block
* sets through level, slope, start and kick
vcm cm 0 dc 1.35 ac 1
vlevel level 0 dc 0
vslope slope 0 dc 0
vstart start 0 dc 0
vkick kick 0 dc 0
bdiff diff 0 v = v(level) + v(slope)*max(time - v(start), 0) + v(kick)*(time < v(start))
bfp fp 0 v = v(cm) + 0.5*v(diff)
bfn fn 0 v = v(cm) - 0.5*v(diff)

* preamp output dividers and filter capacitors
xr3 fp lp 0 rppd w=2u l=221.933u b=0
xr4 lp 0 0 rppd w=2u l=240.450u b=0
xc1 lp 0 cap_cmim w=25.77u l=25.77u
xr5 fn ln 0 rppd w=2u l=221.933u b=0
xr6 ln 0 0 rppd w=2u l=240.450u b=0
xc2 ln 0 cap_cmim w=25.77u l=25.77u

xlat lp ln clk q vddl 0 strongarm

* start with q low
.ic v(q)=0

.control
set num_threads=1

* divider ratio and mismatch, and the follower level that puts the latch inputs at 0.70 V
op
let ratio = v(lp)/v(fp)
let split = v(lp) - v(ln)
let source_cm = 0.70/ratio
let vth = 0.5*v(vddl)
set ratio = "$&ratio"
set split = "$&split"
set source_cm = "$&source_cm"
set vth = "$&vth"
alter vcm dc = $source_cm

* divider time constant at 10 MHz, raised by 4% because the clocked latch
* loads lp and ln more than at its operating point (a step at tt settles
* with 16.6 ns against 16.0 ns here)
ac lin 1 10e6 10e6
let inverse = v(fp)/v(lp)
let tau = 1.04*imag(inverse)/real(inverse)/(2*pi*10e6)
set tau = "$&tau"

* one transient in four legs, each paused by the flip of q: 3 mV steps up
* from -20 mV and back down, then 0.2 mV steps up and down through windows of
* +-1.8 mV about the two coarse flips; a leg that passes its window without a
* flip stops the run
* the jump to a window overshoots for one decision by what lands the divider
* on the window's start, so one decision there is enough
* kickback raises the divider's differential gain by about 3% while the latch
* clocks, so the fine legs take the gain from the step seen in leg 1
set window = 1.8e-3
foreach leg 1 2 3 4
  if $leg = 1
    let level = (-20e-3 - $split)/$ratio
    let slope = 3e-3/10e-9/$ratio
    let begin = 0
    let kick = 0
    let limit = 190e-9
  end
  if $leg = 2
    let level = v(diff)[length(time) - 1]
    let slope = -3e-3/10e-9/$ratio
    let begin = time[length(time) - 1]
    let kick = 0
    let limit = begin + 230e-9
  end
  if $leg > 2
    if $leg = 3
      let target = $coarse_up - $window
      let slope = 0.2e-3/10e-9/$gain
    else
      let target = $coarse_down + $window
      let slope = -0.2e-3/10e-9/$gain
    end
    let now = time[length(time) - 1]
    let begin = edge + 9.5e-9
    let decay = exp(-(begin - now)/$tau)
    let kick = (target - d_at)*decay/(1 - decay)/$gain
    let level = (target - $split)/$gain
    let limit = begin + 210e-9
  end
  alter vlevel dc = $&level
  alter vslope dc = $&slope
  alter vstart dc = $&begin
  alter vkick dc = $&kick
  set begin = "$&begin"
  delete all
  if ($leg = 1) or ($leg = 3)
    stop when v(q) > $vth
  else
    stop when v(q) < $vth
  end
  stop when time > $&limit
  if $leg = 1
    save q clk lp ln diff
    tran 1n 1u
  else
    resume
  end

  * input at the deciding edge and one decision before
  let now = time[length(time) - 1]
  let q_now = v(q)[length(time) - 1]
  if ((($leg = 1) or ($leg = 3)) and (q_now < $vth)) or ((($leg = 2) or ($leg = 4)) and (q_now > $vth))
    echo "error: no flip in leg $leg"
    quit 1
  end
  let d = v(lp) - v(ln)
  let edge = 0
  let from = now - 10e-9
  meas tran edge when v(clk)=0.1 rise=last from=$&from to=$&now
  let before = edge - 10e-9
  if (edge = 0) or (before < $begin)
    echo "error: flip in leg $leg before its ramp"
    quit 1
  end
  meas tran d_at find d at=$&edge
  meas tran d_before find d at=$&before
  let flip = (d_at + d_before)/2
  let step = abs(d_at - d_before)
  if $leg = 1
    set coarse_up = "$&flip"
    let rise = 10e-9 - $tau*(1 - exp(-10e-9/$tau))*exp(-before/$tau)
    let gain = $ratio*step/(3e-3*rise/10e-9)
    set gain = "$&gain"
  end
  if $leg = 2
    set coarse_down = "$&flip"
  end
  if $leg = 3
    set flip_up = "$&flip"
    set step_up = "$&step"
  end
  if $leg = 4
    set flip_down = "$&flip"
    set step_down = "$&step"
  end
end

let flip_up_mv = 1000*$flip_up
let flip_down_mv = 1000*$flip_down
let offset = (flip_up_mv + flip_down_mv)/2
let step_mv = 1000*max($step_up, $step_down)
let lat_cm = (v(lp) + v(ln))/2
meas tran cm_avg avg lat_cm from=0 to=$&now
echo "offset_mv = $&offset"
echo "flip_up_mv = $&flip_up_mv"
echo "flip_down_mv = $&flip_down_mv"
echo "step_mv = $&step_mv"
echo "common_mode_v = $&cm_avg"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
