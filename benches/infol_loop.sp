infol block bench: loop gain of the input regulation by Tian's method
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/infol.spice

* vref as the bias bank sets it at each corner: 0.50 V at 1.08 V, 0.55 V at 1.2 V, 0.64 V at 1.32 V
.param vref_level={vdd<1.14?0.50:(vdd>1.26?0.64:0.55)}

vsup vdd 0 {vdd}
vref vref 0 {vref_level}
iib 0 ib 22n

* TEMPERATURE FOR THE BIAS
btemp temperature 0 v = temper
rtemp temperature 0 1

* SOURCE
vsrc src 0 0.53
isig src iin dc 0 ac 0
rsrc iin src 1g
csrc iin src 1p

xdut iin out vref ib mid vdd 0 infol

* LOAD
* X terminal of the first CCCII at vrefx, n U_T/(2 I_x) with I_x = 0.75 ib and n U_T = 31.6 mV at 27 C
vx xnode 0 {vref_level}
rload out xnode 5meg

.control
save xdut.sense xdut.drive v.xdut.vtian#branch temperature

* BIAS POINTS
* ib = I_B/2 follows absolute temperature from 4.4 nA and 22 nA at 27 C, held at 22 nA when cold
op
let scale = (v(temperature) + 273.15)/300.15
let ib_lo = 4.4e-9*scale
let ib_hi = 22e-9*scale
if scale < 1
  let ib_hi = 22e-9
end
let rx_lo = 31.6e-3*scale/(1.5*ib_lo)
let rx_hi = 31.6e-3*scale/(1.5*ib_hi)
set ib_lo = $&ib_lo
set ib_hi = $&ib_hi
set rx_lo = $&rx_lo
set rx_hi = $&rx_hi
destroy all

set ends = ( lo hi )
set pm_worst = 1000
set gain_worst = 1000
foreach k 1 2
  set end = $ends[$k]
  if $k = 1
    alter @iib[dc] = $ib_lo
    alter rload = $rx_lo
  else
    alter @iib[dc] = $ib_hi
    alter rload = $rx_hi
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
  alter @i.xdut.itian[acmag] = 0

  * Tian's usual form, with vtian positive on the amplifier-input side
  let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tmag = mag(tloop)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac loop_gain_$end find tmag at=100
  meas ac fc_hz_$end when tdb=0 fall=1
  meas ac phase_c_$end find tph at=fc_hz_$end
  let pm = 180 + phase_c_$end
  let fc_khz = fc_hz_$end/1e3
  echo "pm_deg_$end = $&pm"
  echo "fc_khz_$end = $&fc_khz"
  if pm < $pm_worst
    set pm_worst = $&pm
  end
  let tlf = loop_gain_$end
  if tlf < $gain_worst
    set gain_worst = $&tlf
  end
  set fc_value = $&fc_khz

  * amplifier alone: 1 F on the pin holds iin, so drive answers the probe only
  alter @csrc[capacitance] = 1
  alter @v.xdut.vtian[acmag] = 1
  ac dec 40 10 100meg
  let adb = db(v(xdut.drive))
  meas ac amp_db_$end find adb at=100
  let a3 = amp_db_$end - 3
  meas ac amp_pole_hz_$end when adb=a3 fall=1
  let pole_ratio = amp_pole_hz_$end/($fc_value*1e3)
  echo "pole_ratio_$end = $&pole_ratio"
  alter @csrc[capacitance] = 1e-12
  alter @v.xdut.vtian[acmag] = 0
  destroy all
end

echo "pm_deg = $pm_worst"
echo "loop_gain = $gain_worst"
.endc
.end
