* biasbank range bench: output ratios, vref window and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.param upper=1 top=1
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/biasbank.spice

.param imaster={35n+140n*top}
.param unit={imaster/32}
.csparam vddc={vdd}
.csparam unitc={unit}

* SUPPLY AND MASTER CURRENT
vsup vdd 0 {vdd}
iim vdd im {imaster}
rim vdd im 10G

* LOGIC LEVELS
vup upper 0 {upper*vdd}
vq0 q0 0 0
vq1 q1 0 0

xdut im upper q0 q1 ix1 ix2 it1 it2 ifb vref vrefx upper_sel lower_sel va vdd 0 biasbank

* LEAF LOADS
* two w=0.5u l=8u units in parallel, diode-connected, behind a 0 V ammeter
vait2 it2 lit2 0
xlit2a lit2 lit2 0 0 sg13_lv_nmos w=0.5u l=8u
xlit2b lit2 lit2 0 0 sg13_lv_nmos w=0.5u l=8u
vaix1 ix1 lix1 0
xlix1a lix1 lix1 0 0 sg13_lv_nmos w=0.5u l=8u
xlix1b lix1 lix1 0 0 sg13_lv_nmos w=0.5u l=8u
vaix2 ix2 lix2 0
xlix2a lix2 lix2 0 0 sg13_lv_nmos w=0.5u l=8u
xlix2b lix2 lix2 0 0 sg13_lv_nmos w=0.5u l=8u
vait1 it1 lit1 0
xlit1a lit1 lit1 0 0 sg13_lv_nmos w=0.5u l=8u
xlit1b lit1 lit1 0 0 sg13_lv_nmos w=0.5u l=8u
vaifb ifb lifb 0
xlifb1 lifb lifb 0 0 sg13_lv_nmos w=0.5u l=8u
xlifb2 lifb lifb 0 0 sg13_lv_nmos w=0.5u l=8u
cvref vref 0 1p
cvrefx vrefx 0 1p

* LOOP WINDOW REPLICAS
* Measurement only: P3 (w=8u l=2u) at 2.3 times and N4 (w=0.5u l=8u) at once the ix2 current,
* copied by controlled sources so that the outputs stay on their leaf loads. They run from
* their own supply source to keep them out of idd_na.
vrep vrep 0 {vdd}
fp3 p3 0 vaix2 2.3
xp3 p3 p3 vrep vrep sg13_lv_pmos w=8u l=2u
fn4 vrep n4 vaix2 1
xn4 n4 n4 0 0 sg13_lv_nmos w=0.5u l=8u

.control
set num_threads=1
let u = unitc
let ib_nom = 8*u

* Q STEPS
let n = 1
while n <= 4
  let code = n - 1
  let b1 = floor(code/2)
  let b0 = code - 2*b1
  let v0 = b0*vddc
  let v1 = b1*vddc
  alter vq0 dc = $&v0
  alter vq1 dc = $&v1
  op
  let it1_err = 100*(i(vait1)/(3*n*u) - 1)
  echo "it1_err_pct_n$&n = $&it1_err"
  if n = 4
    let ib_err = 100*(i(vait2)/ib_nom - 1)
    let ix1_err = 100*(i(vaix1)/(3*u) - 1)
    let ix2_err = 100*(i(vaix2)/(3*u) - 1)
    let ifb_err = 100*(i(vaifb)/(4*u) - 1)
    let vrefv = v(vref)
    let dvx = 1000*(v(vrefx) - v(vref))
    let idd = -1e9*i(vsup)
    echo "ib_err_pct = $&ib_err"
    echo "ix1_err_pct = $&ix1_err"
    echo "ix2_err_pct = $&ix2_err"
    echo "ifb_err_pct = $&ifb_err"
    let win_hi = v(p3) - 0.15
    let win_lo = v(n4) + 0.15
    let margin = 1000*min(win_hi - v(vref), v(vref) - win_lo)
    echo "vref = $&vrefv"
    echo "window_upper_v = $&win_hi"
    echo "window_lower_v = $&win_lo"
    echo "vref_margin_mv = $&margin"
    echo "vrefx_offset_mv = $&dvx"
    echo "idd_na = $&idd"
  end
  let n = n + 1
end
.endc
.end
