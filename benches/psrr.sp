* clqc supply rejection, unity-gain buffer with the input at vdd/2 and a 1 v ripple on vdd alone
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

* the bias feed is a current from vdd, so the ripple reaches the amplifier through its own
* supply pin only
vdd vdd 0 dc {vdd} ac 1
ifeed vdd ibias {ibias_nominal*(1+ibias_tol)}

vin inp 0 dc {vdd/2}
xdut vdd 0 inp out out ibias clqc
cload out 0 {cload}

.control
ac dec 20 10 1meg
let f = real(frequency)
let points = length(f)
let lowest = f[0]
let highest = f[points - 1]

* an output with no ripple at some frequency has no rejection to read there
if vecmin(abs(v(out))) <= 0
  echo "error: the output carries no ripple at some frequency, so no rejection can be read"
else
  let rejection = -db(v(out))

  * the rejection at 1, 10 and 100 khz, interpolated in log frequency between the two points
  * around each. the sweep's end points can lie a rounding error short of a whole decade, so a
  * wanted frequency is taken within 1e-9 of either end.
  compose wanted values 1e3 1e4 1e5
  let found = vector(3) * 0
  let read = vector(3) * 0
  let n = 0
  while n < 3
    let k = 1
    while k < points
      if (found[n] = 0) & (f[k-1] <= wanted[n] * (1 + 1e-9)) & (f[k] >= wanted[n] * (1 - 1e-9))
        let share = (log10(wanted[n]) - log10(f[k-1])) / (log10(f[k]) - log10(f[k-1]))
        let read[n] = rejection[k-1] + share * (rejection[k] - rejection[k-1])
        let found[n] = 1
      end
      let k = k + 1
    end
    let n = n + 1
  end

  if (found[0] = 1) & (found[1] = 1) & (found[2] = 1)
    let psrr_db = read[0]
    let psrr_10khz_db = read[1]
    let psrr_100khz_db = read[2]
    print psrr_db psrr_10khz_db psrr_100khz_db
  else
    echo "error: the sweep from $&lowest Hz to $&highest Hz does not hold 1, 10 and 100 kHz"
  end
end
.endc
.end
