Worst V_DS margin with the thd input applied, at both peaks of the c1 swing
.include spice/hakea_band.spice
.include benches/n_typ.inc
.include benches/channel.inc
.param upper=1 top=1 q=1 load_noisy=1
.param periods = 15
.csparam ftarget_v = {ftarget}
.csparam periods_v = {periods}
.option num_threads=1
.option method=gear reltol=1e-4 abstol=1e-15

vdd vdd 0 {vdd}
bsig src iin i = 0.2*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*{cnom}*{ftarget}*sin(2*pi*{ftarget}*time)

* At f0 the c1 swing is in phase with the input, so its peaks fall a quarter period after the zero crossings
.control
save xdut.c1
let period = 1/ftarget_v
let tmax = period/500
let tpos = (periods_v + 0.25)*period
tran $&tmax $&tpos 0 $&tmax
show n : vds vgs vdss ids > show_positive.txt
let tneg = (periods_v + 0.75)*period
tran $&tmax $&tneg 0 $&tmax
show n : vds vgs vdss ids > show_negative.txt
.endc
.end
