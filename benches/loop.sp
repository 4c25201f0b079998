* clqc loop gain, unity-gain buffer with a double-injection probe in the feedback path, closed-loop response and step
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clqc_pair.spice
.include ../cells/clqc_cm.spice
.include ../cells/clqc.spice

* a shunt of 1 Tohm on every node lets newton find the operating point of the high-gain
* loop at -40 C, where it otherwise falls back to an unsettled transient op
.option rshunt=1e12

* klu solves the extracted netlist in about half the time of the default sparse solver
.option klu

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

vdd vdd 0 {vdd}
ifeed vdd ibias {ibias_nominal*(1+ibias_tol)}

* the 10 mv step comes after 100 ticks of 2 ns and is followed by 4000 more. that window of 8 us
* holds 20 time constants of the slowest crossing the 1 nf rows allow (0.4 mhz). the input rests
* at vdd/2, or with centre = 1 the step is centred on vdd/2, and a negative step falls. sweep = 0
* runs the step alone, for rows that read nothing else.
.param step=10m centre=0 sweep=1 tick=2n span=4000 step_at={100*tick}
.param level={vdd/2-centre*step/2}
.csparam step={step}
.csparam sweep={sweep}
.csparam tick={tick}
.csparam span={span}
.csparam step_at={step_at}

vin inp 0 dc {level} ac 0 pwl(0 {level} {step_at} {level} {step_at+1n} {level+step})
xdut vdd 0 inp fb out ibias clqc
cload out 0 {cload}

* probe between the output (driving side) and the inverting input (returning side). the
* first run injects a voltage, the second a current into the output node, and the two are
* combined into the loop gain that a single injection would only approximate.
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
if sweep > 0
  * the dominant pole lies near 0.01 hz, so the sweep starts far below it, and the density
  * resolves the phase of the inner pairs near 20 to 40 mhz at a crossing. the band below 1 khz
  * keeps the same density, because a sparse run of its own would solve the operating point
  * again, which costs more than its 800 points.
  ac dec 100 10u 1g
  let va = v(out)
  let vb = v(fb)

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 100 10u 1g
  let ib = -i(vprobe)
  let ia = ib - 1
  let va = ac1.va
  let vb = ac1.vb

  * t = (tv ti - 1) / (tv + ti + 2) with tv = -va/vb and ti = -ia/ib, cleared of both
  * denominators so that an input that draws no current (ib = 0) leaves t = tv
  let loop = (va * ia - vb * ib) / ((2 * vb - va) * ib - vb * ia)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let f = real(frequency)
  let points = length(f)

  let gain_db = loop_db[0]
  print gain_db

  * the scans compare neighbouring points as whole vectors. a while loop over the points looks
  * each one up in a plot that holds every node of the netlist and takes seconds. relations are
  * written gt, ge, lt and ne, because < and > redirect in a let, and a mask is applied as
  * mask * a + (1 - mask) * b so that a is kept exactly. crossings, axis and peaks are flags.
  let last = points - 1
  let position = vector(last) + 1
  let db_below = loop_db[0, last - 1]
  let db_above = loop_db[1, last]
  let deg_below = loop_deg[0, last - 1]
  let deg_above = loop_deg[1, last]

  * every 0 db crossing, interpolated in log frequency. the margin at each is 180 deg plus the
  * phase unwrapped from dc, and the worst is kept. a phase above 0 deg (right-half-plane poles,
  * or zeros) is taken a turn lower, so every crossing outside -360 to 0 deg reads as a negative
  * margin. that fails some stable loops, and never passes a loop that has turned past -180 deg.
  let cross = ((db_below ge 0) & (db_above lt 0)) | ((db_below lt 0) & (db_above ge 0))
  let crossings = vecmax(cross)
  let share = db_below / (cross * (db_below - db_above) + (1 - cross))
  let margin = 180 + deg_below + share * (deg_above - deg_below)
  let margin = margin - 360 * (margin gt 180)
  let pm_deg = vecmin(cross * margin + (1 - cross) * 1e6)
  let first = vecmin(cross * position + (1 - cross) * points)
  let gbw_mhz = 0
  if crossings > 0
    let k = first
    let gbw_mhz = 10 ^ (log10(f[k-1]) + share[k-1] * (log10(f[k]) - log10(f[k-1]))) / 1e6
  end

  * gain margin at every crossing of the negative real axis, the worst kept
  let turns = floor((loop_deg + 180) / 360)
  let turn_below = turns[0, last - 1]
  let turn_above = turns[1, last]
  let turned = turn_above ne turn_below
  let axis = vecmax(turned)
  let edge = (turn_below + turn_above + abs(turn_above - turn_below)) / 2
  let share = (edge * 360 - 180 - deg_below) / (turned * (deg_above - deg_below) + (1 - turned))
  let margin = -(db_below + share * (db_above - db_below))
  let gain_margin_db = vecmin(turned * margin + (1 - turned) * 1e6)

  * largest local maximum of the loop gain above the first crossing
  let inner = loop_db[1, last - 1]
  let top = (inner gt loop_db[0, last - 2]) & (inner ge loop_db[2, last]) & (position[0, last - 2] gt first)
  let peaks = vecmax(top)
  let peak_db = vecmax(top * inner - (1 - top) * 1e6)

  set loopplot = $curplot

  * closed loop from 5 times the first crossing. at every local maximum the peak is taken as the
  * vertex of the parabola through 1/|v(out)|^2 against f^2 at its three points. that is exact for
  * a lone pair, so 500 points a decade read a pair damped at 0.002 within 0.2 db.
  if crossings > 0
    let lowest = 5e6 * gbw_mhz
    if lowest < 1e9
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 0
      alter @vin[acmag] = 1
      ac dec 500 $&lowest 1g
      let closed_db = db(v(out))
      let cl_peak_db = vecmax(closed_db)
      let count = length(closed_db)
      if count > 2
        let y = 10 ^ (-closed_db / 10)
        let x = (real(frequency) / real(frequency[0])) ^ 2
        let y0 = y[0, count - 3]
        let y1 = y[1, count - 2]
        let y2 = y[2, count - 1]
        let x0 = x[0, count - 3]
        let x1 = x[1, count - 2]
        let x2 = x[2, count - 1]
        let crest = (y1 lt y0) & (y1 le y2)
        let slope = (y1 - y0) / (x1 - x0)
        let bend = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
        let bend = crest * bend + (1 - crest)
        let centre = (x0 + x1) / 2 - slope / (2 * bend)
        let vertex = y0 + slope * (centre - x0) + bend * (centre - x0) * (centre - x1)
        let kept = crest & (vertex gt 0)
        let vertex = kept * vertex + (1 - kept) * y1
        let fitted_db = vecmax(-10 * log10(vertex))
        if fitted_db > cl_peak_db
          let cl_peak_db = fitted_db
        end
      end
      set closedplot = $curplot
    end
  end
end

* closed-loop step, the deviation from the output's own level before the step plus the step
let finish = step_at + span * tick
tran $&tick $&finish 0 $&tick
let reached = time[length(time) - 1]
set rawplot = $curplot

* linearize fills the whole requested span even after an aborted run, so the end is read from
* the raw points. every comparison is written so that a vector that fails to evaluate leaves
* settled at 0.
linearize v(out)
let settled = 0
let start = step_at / tick
let samples = length(time)
let reached = {$rawplot}.reached
if (samples = start + span + 1) & (reached >= (step_at + span * tick) * (1 - 1e-9))
  let deviation = v(out) - v(out)[start - 1] - step
  let size = abs(step)
  let quarter = span / 4
  let last = samples - 1
  let late = vecmax(abs(deviation[start + 3 * quarter, last]))
  let before = vecmax(abs(deviation[start + 2 * quarter, start + 3 * quarter]))
  let step_end_pct = 100 * abs(deviation[last]) / size
  let step_late_pct = 100 * late / size

  * a ring that lasts can end near its own zero and grow by no more than the growth allows, so a
  * last quarter that swings about its own mean more than twice must also stay within 1 % of the
  * step. a slow tail crosses its mean once and is judged at the end alone.
  let tail = deviation[start + 3 * quarter, last]
  let tail = tail - mean(tail)
  let points = length(tail)
  let flips = mean((tail[0, points - 2] * tail[1, points - 1]) lt 0) * (points - 1)
  let swings = flips gt 2
  if (step_end_pct <= 1) & ((swings = 0) | (step_late_pct <= 1)) & ((late <= 1e-3 * size) | (late <= 1.2 * before))
    let settled = 1
  end
  print settled step_end_pct step_late_pct
  if before > 0
    let step_growth = late / before
    print step_growth
  end
else
  echo "error: the step ended at $&reached s, short of its window"
end
set stepplot = $curplot

if sweep > 0
  setplot $loopplot
  let settled = {$stepplot}.settled
  if gain_db <= 0
    echo "note: the loop gain is below 0 dB at the lowest frequency, so no crossing figures"
  else
    if crossings = 0
      echo "note: the loop gain never crosses 0 dB in the sweep, so no crossing figures"
    else
      print gbw_mhz
      if peaks = 0
        echo "note: the loop gain falls without a peak above the first crossing, so no peak_db"
      else
        print peak_db
      end
      if lowest < 1e9
        let cl_peak_db = {$closedplot}.cl_peak_db
        print cl_peak_db
      else
        echo "note: five times the first crossing lies above the sweep, so no cl_peak_db"
      end
    end
  end

  * a bode margin means nothing for a loop whose closed loop does not settle
  if settled = 1
    if (gain_db > 0) & (crossings > 0)
      print pm_deg
      if axis = 0
        echo "note: the phase never reaches -180 deg in the sweep, so no gain_margin_db"
      else
        print gain_margin_db
      end
    end
  else
    echo "note: the closed-loop step has not settled, so pm_deg and gain_margin_db are printed as failing values"
    if (gain_db > 0) & (crossings > 0)
      echo "note: the probe's worst phase margin was $&pm_deg deg"
    end
    let pm_deg = -180
    let gain_margin_db = -100
    print pm_deg gain_margin_db
  end
end
.endc
.end
