Band-pass function from a supply ramp, tones at f0/4, f0 and 4 f0, Q = 2
.include spice/hakea_band.spice
.include benches/n_typ.inc
.include benches/channel.inc
.param upper=1 top=1 q=1 load_noisy=1
.param periods = 8
.csparam ftarget_v = {ftarget}
.csparam periods_v = {periods}
.csparam n_typ_v = {n_typ}
.csparam cnom_v = {cnom}
.option num_threads=1
.option method=gear reltol=1e-4 abstol=1e-15

* Each tone is 0.05 I_B peak, so the three together stay under the rated 0.2 I_B
vdd vdd 0 pwl(0 0 1m {vdd})
bsig src iin i = 0.05*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*{cnom}*{ftarget}*(sin(0.5*pi*{ftarget}*time) + sin(2*pi*{ftarget}*time) + sin(8*pi*{ftarget}*time))

.control
save vmbp#branch temperature
set nfreqs = 17
let beat = 4/ftarget_v
let tstop = periods_v*beat
let tstep = beat/100
let tmax = beat/2000
tran $&tstep $&tstop 0 $&tmax

let window = tstop - beat
let tone_in = 0.05*4*pi*n_typ_v*8.617333e-5*(v(temperature)[0] + 273.15)*cnom_v*ftarget_v
echo "$&beat" > period.dat
echo "$&window" > window.dat
let fundamental = ftarget_v/4
fourier $&fundamental i(vmbp)
let low = fourier11[1][1]
let centre = fourier11[1][4]
let high = fourier11[1][16]
echo "0.25 $&tone_in $&low" > tones.dat
echo "1 $&tone_in $&centre" >> tones.dat
echo "4 $&tone_in $&high" >> tones.dat

linearize i(vmbp)
wrdata record.dat i(vmbp)
.endc
.end
