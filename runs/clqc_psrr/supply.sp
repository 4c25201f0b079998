* clqc supply paths, unity-gain buffer with each group of supply terminals fed from a source of its own
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/clqc_pair.spice
.include ../../cells/clqc_cm.spice
.include ../../cells/clqc.spice

* the cell must be swapped for clqc_split.spice (hulq.bench cells={"clqc": ...}), whose
* subcircuit clqc_split has a supply port for every device that had a terminal on vdd

.option rshunt=1e12

.param vdd=3.3 ibias_tol=0 cload=10p
.param ibias_nominal=1u

* the bias feed is an ideal current, so it carries no ripple and stays on a quiet source
vfeed feed 0 {vdd}
ifeed feed ibias {ibias_nominal*(1+ibias_tol)}

* group supplies
vbias sup_bias 0 dc {vdd} ac 0
vtail sup_tail 0 dc {vdd} ac 0
vfirst sup_first 0 dc {vdd} ac 0
vdamping sup_damping 0 dc {vdd} ac 0
vsecond sup_second 0 dc {vdd} ac 0
voutput sup_output 0 dc {vdd} ac 0

* ports in the order mb2 mb3 mt mp1a mp1b mpgc mpg mpg2 mpoc mp2a mp2b mpl
vin inp 0 dc {vdd/2}
xdut 0 inp out out ibias sup_bias sup_bias sup_tail sup_first sup_first sup_damping sup_damping
+ sup_damping sup_damping sup_second sup_second sup_output clqc_split
cload out 0 {cload}

.control
* ripple on one group at a time, then on all of them; 1, 10 and 100 khz are the sweep's points
alter @vbias[acmag] = 1
ac dec 1 1k 100k
let bias_re = real(v(out))
let bias_im = imag(v(out))
print bias_re[0] bias_im[0] bias_re[1] bias_im[1] bias_re[2] bias_im[2]
alter @vbias[acmag] = 0

alter @vtail[acmag] = 1
ac dec 1 1k 100k
let tail_re = real(v(out))
let tail_im = imag(v(out))
print tail_re[0] tail_im[0] tail_re[1] tail_im[1] tail_re[2] tail_im[2]
alter @vtail[acmag] = 0

alter @vfirst[acmag] = 1
ac dec 1 1k 100k
let first_re = real(v(out))
let first_im = imag(v(out))
print first_re[0] first_im[0] first_re[1] first_im[1] first_re[2] first_im[2]
alter @vfirst[acmag] = 0

alter @vdamping[acmag] = 1
ac dec 1 1k 100k
let damping_re = real(v(out))
let damping_im = imag(v(out))
print damping_re[0] damping_im[0] damping_re[1] damping_im[1] damping_re[2] damping_im[2]
alter @vdamping[acmag] = 0

alter @vsecond[acmag] = 1
ac dec 1 1k 100k
let second_re = real(v(out))
let second_im = imag(v(out))
print second_re[0] second_im[0] second_re[1] second_im[1] second_re[2] second_im[2]
alter @vsecond[acmag] = 0

alter @voutput[acmag] = 1
ac dec 1 1k 100k
let output_re = real(v(out))
let output_im = imag(v(out))
print output_re[0] output_im[0] output_re[1] output_im[1] output_re[2] output_im[2]

alter @vbias[acmag] = 1
alter @vtail[acmag] = 1
alter @vfirst[acmag] = 1
alter @vdamping[acmag] = 1
alter @vsecond[acmag] = 1
ac dec 1 1k 100k
let whole_re = real(v(out))
let whole_im = imag(v(out))
print whole_re[0] whole_im[0] whole_re[1] whole_im[1] whole_re[2] whole_im[2]
.endc
.end
