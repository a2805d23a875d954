Band-pass THD at f0 from power-up, Q = 2, input peak 0.2 I_B
.include spice/hakea_band.spice
.include benches/n_typ.inc
.include benches/channel.inc
.param upper=1 top=1 q=1 load_noisy=1
.param periods = 20
.csparam ftarget_v = {ftarget}
.csparam periods_v = {periods}
.option num_threads=1
.option method=gear reltol=1e-4 abstol=1e-15

vdd vdd 0 pwl(0 0 1m {vdd})
bsig src iin i = 0.2*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*{cnom}*{ftarget}*sin(2*pi*{ftarget}*time)

.control
save vmbp#branch xdut.c1 xdut.vref
let period = 1/ftarget_v
let tstop = periods_v*period
let tstep = period/50
let tmax = period/500
tran $&tstep $&tstop 0 $&tmax

* WINDOW
let window = tstop - period
meas tran c1_pp pp v(xdut.c1) from=$&window to=$&tstop
meas tran vref_pp pp v(xdut.vref) from=$&window to=$&tstop
let vref_ripple_pct = 100*vref_pp/c1_pp
echo "$&period" > period.dat
echo "$&window" > window.dat

* HARMONICS
fourier $&ftarget_v i(vmbp)
let thd_dbc = 20*log10(thd11/100)
let h2_dbc = 20*log10(fourier11[1][2]/fourier11[1][1])
let h3_dbc = 20*log10(fourier11[1][3]/fourier11[1][1])
echo "thd_dbc = $&thd_dbc"
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
echo "vref_ripple_pct = $&vref_ripple_pct"

* SETTLING RECORD
linearize i(vmbp)
wrdata record.dat i(vmbp)
.endc
.end
