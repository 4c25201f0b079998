* clqc input-referred noise, unity-gain buffer with the input at vdd/2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clqc_pair.spice
.include ../cells/clqc_cm.spice
.include ../cells/clqc.spice

* a shunt of 1 Tohm on every node lets newton find the operating point of the high-gain
* loop at -40 C, where it otherwise falls back to an unsettled transient op
.option rshunt=1e12

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

vdd vdd 0 {vdd}
ifeed vdd ibias {ibias_nominal*(1+ibias_tol)}

vin inp 0 dc {vdd/2} ac 1
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
* the output noise is referred to vin through the buffer's own gain at each frequency, and
* the integrated figure covers exactly the sweep
noise v(out) vin dec 20 10 100k
let vn_rms_uv = inoise_total * 1e6
set totals = $curplot

setplot noise1
let f = real(frequency)
let density = inoise_spectrum
let points = length(f)
let lowest = f[0]
let highest = f[points - 1]

* a density of exactly 0 has no logarithm, so a noiseless output gives no figure
if vecmin(density) <= 0
  echo "error: the noise density is not positive at every point, so no figure can be read"
else

  * the density at 10 hz, 1 khz and 100 khz, interpolated in log frequency and log density
  * between the two points around each. the sweep's end points can lie a rounding error short
  * of a whole decade, so a wanted frequency is taken within 1e-9 of either end.
  compose wanted values 10 1e3 1e5
  let found = vector(3) * 0
  let read = vector(3) * 0
  let n = 0
  while n < 3
    let k = 1
    while k < points
      if (found[n] = 0) & (f[k-1] <= wanted[n] * (1 + 1e-9)) & (f[k] >= wanted[n] * (1 - 1e-9))
        let share = (log10(wanted[n]) - log10(f[k-1])) / (log10(f[k]) - log10(f[k-1]))
        let read[n] = 10 ^ (log10(density[k-1]) + share * (log10(density[k]) - log10(density[k-1])))
        let found[n] = 1
      end
      let k = k + 1
    end
    let n = n + 1
  end

  if (found[0] = 1) & (found[1] = 1) & (found[2] = 1) & (abs(lowest / 10 - 1) < 1e-6) & (abs(highest / 1e5 - 1) < 1e-6)
    let vn_10hz_nv = read[0] * 1e9
    let vn_nv = read[1] * 1e9
    let vn_100khz_nv = read[2] * 1e9
    let vn_rms_uv = {$totals}.vn_rms_uv
    print vn_nv vn_10hz_nv vn_100khz_nv vn_rms_uv
  else
    echo "error: the sweep from $&lowest Hz to $&highest Hz is not 10 Hz to 100 kHz"
  end
end
.endc
.end
