infol block bench: loop gain of the input regulation by Tian's method
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/infol.spice

vsup vdd 0 {vdd}
vref vref 0 0.55
iib 0 ib 22n

* SOURCE
vsrc src 0 0.53
isig src iin dc 0 ac 0
rsrc iin src 1g
csrc iin src 1p

xdut iin out vref ib vdd 0 infol

* LOAD
* X terminal of the first CCCII, n U_T/(2 I_x) with I_x = 0.75 I_fb
vx xnode 0 0.55
rload out xnode 24meg

.control
save xdut.sense xdut.drive v.xdut.vtian#branch
set pm_list = ( )

foreach ifb 0.875e-9 22e-9
  alter @iib[dc] = $ifb
  set end = hi
  if $ifb < 1e-8
    set end = lo
    alter rload = 24meg
  else
    alter rload = 1meg
  end
  op

  * voltage injection, then current injection at the same break
  alter @v.xdut.vtian[acmag] = 1
  alter @i.xdut.itian[acmag] = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  let v1 = v(xdut.sense)
  let i1 = i(v.xdut.vtian)
  alter @v.xdut.vtian[acmag] = 0
  alter @i.xdut.itian[acmag] = 1
  ac dec 40 10 100meg
  let v1 = {$vplot}.v1
  let i1 = {$vplot}.i1
  let v2 = v(xdut.sense)
  let i2 = i(v.xdut.vtian)
  * Tian's usual form, with vtian positive on the amplifier-input side
  let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac tlf_db_$end find tdb at=10
  meas ac fc_hz_$end when tdb=0 fall=1
  meas ac phase_c_$end find tph at=fc_hz_$end
  let pm = 180 + phase_c_$end
  let fc_khz = fc_hz_$end/1e3
  echo "pm_deg_$end = $&pm"
  echo "fc_khz_$end = $&fc_khz"
  set pm_list = ( $pm_list $&pm )
  set fc_value = $&fc_khz

  * amplifier alone: 1 F on the pin holds iin, so drive answers the probe only
  alter @csrc[capacitance] = 1
  alter @v.xdut.vtian[acmag] = 1
  alter @i.xdut.itian[acmag] = 0
  ac dec 40 10 100meg
  let adb = db(v(xdut.drive))
  meas ac amp_db_$end find adb at=10
  let a3 = amp_db_$end - 3
  meas ac amp_pole_hz_$end when adb=a3 fall=1
  let pole_ratio = amp_pole_hz_$end/($fc_value*1e3)
  echo "pole_ratio_$end = $&pole_ratio"
  alter @csrc[capacitance] = 1e-12
  alter @v.xdut.vtian[acmag] = 0
  destroy all
end

let pm_lo = $pm_list[1]
let pm_hi = $pm_list[2]
let pm_deg = pm_lo
if pm_hi < pm_lo
  let pm_deg = pm_hi
end
echo "pm_deg = $&pm_deg"
.endc
.end
