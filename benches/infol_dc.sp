infol block bench: DC error, output offset, current gain, input resistance and V_DS margin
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
* Ideal source with 1 GOhm and 1 pF to 0.53 V, as in the channel. vpin reads the
* current that actually enters the pin.
vsrc src 0 0.53
isig src pin dc 0 ac 1
rsrc pin src 1g
csrc pin src 1p
vpin pin iin 0

xdut iin out vref ib mid vdd 0 infol

* LOAD
vout out load 0
vload load 0 dc {vref_level} ac 0

.control
save v(iin) v(vref) v(xdut.drive) v(temperature) i(vout) i(vpin) i(vsup)

* BIAS POINTS
* ib = I_B/2 follows absolute temperature from 4.4 nA and 22 nA at 27 C. The top point is held
* at 22 nA when cold, because that is where the drive node and the sinks are shortest of voltage.
op
let scale = (v(temperature) + 273.15)/300.15
let ib_lo = 4.4e-9*scale
let ib_hi = 22e-9*scale
if scale < 1
  let ib_hi = 22e-9
end
set ib_lo = $&ib_lo
set ib_hi = $&ib_hi
destroy all

* COUNTED DEVICES
* Output rungs of the stacks and every single device that is not diode-connected. The inner
* rungs of a stack sit in triode by design, and xca, xcc and xnf sit at V_GS = V_DS only
* because iin and out rest at their gate voltage.
set nmos_list = ( xf1 xs1 xr1 xnf xnr )
set pmos_list = ( xm1 xma xmb xca xcc xpa2 xpc2 xpt2 )

set ends = ( lo hi )
set sides = ( rest plus minus )
foreach k 1 2
  set end = $ends[$k]
  set ib_now = $ib_lo
  if $k = 2
    set ib_now = $ib_hi
  end
  alter @iib[dc] = $ib_now
  set worst = 1
  set worst_name = none

  * REST AND BOTH PEAKS OF THE RATED INPUT
  * The peak is 0.2 I_B, which is 0.4 ib.
  foreach n 1 2 3
    set side = $sides[$n]
    let ipeak = 0
    if $n = 2
      let ipeak = 0.4*$ib_now
    end
    if $n = 3
      let ipeak = -0.4*$ib_now
    end
    alter @isig[dc] = $&ipeak
    op
    let err = 1000*(v(iin) - v(vref))
    set err_$side = $&err
    let iout = i(vout)
    set iout_$side = $&iout
    let ipin = i(vpin)
    set ipin_$side = $&ipin
    if $n = 1
      let idd_na = -1e9*i(vsup)
      set idd_na = $&idd_na
      let drive_mv = 1000*v(xdut.drive)
      set drive_mv = $&drive_mv
      let copy_drive = @n.xdut.xs1.nsg13_lv_nmos[ids]/$ib_now - 1
      let copy_ref = @n.xdut.xr1.nsg13_lv_nmos[ids]/$ib_now - 1
      let copy_fold = @n.xdut.xf1.nsg13_lv_nmos[ids]/(2*$ib_now) - 1
      let copy_worst = copy_drive
      if abs(copy_ref) > abs(copy_worst)
        let copy_worst = copy_ref
      end
      if abs(copy_fold) > abs(copy_worst)
        let copy_worst = copy_fold
      end
      set copy_worst = $&copy_worst
    end
    foreach dev $nmos_list
      let margin = @n.xdut.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
      if margin < $worst
        set worst = $&margin
        set worst_name = "$dev $side"
      end
    end
    foreach dev $pmos_list
      let margin = @n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
      if margin < $worst
        set worst = $&margin
        set worst_name = "$dev $side"
      end
    end
    destroy all
  end
  alter @isig[dc] = 0

  let err_mv = $err_rest
  let err_peak_mv = $err_plus
  if abs($err_minus) > abs($err_plus)
    let err_peak_mv = $err_minus
  end
  let offset_pct = 100*($iout_rest - $ipin_rest)/$ib_now
  let gain_peak = ($iout_plus - $iout_minus)/($ipin_plus - $ipin_minus)
  let copy_pct = 100*$copy_worst
  let vds_margin_mv = 1000*$worst
  echo "err_mv_$end = $&err_mv"
  echo "err_peak_mv_$end = $&err_peak_mv"
  echo "offset_pct_$end = $&offset_pct"
  echo "gain_peak_$end = $&gain_peak"
  echo "idd_na_$end = $idd_na"
  echo "drive_mv_$end = $drive_mv"
  echo "copy_pct_$end = $&copy_pct"
  echo "vds_margin_mv_$end = $&vds_margin_mv"
  echo "worst device at $end: $worst_name"

  * SMALL SIGNAL
  * Gain is out over the current that enters the pin, at 10 Hz, and at 5 kHz over the ideal
  * source current, so the 1 pF of the source counts there.
  op
  ac dec 20 1 100k
  let gain = real(i(vout)/i(vpin))
  let gmag = mag(i(vout))
  let zin = real(v(iin)/i(vpin))
  meas ac gain_lf_$end find gain at=10
  meas ac gain_5k_$end find gmag at=5k
  meas ac rin_ohm_$end find zin at=10
  let rin_mohm = rin_ohm_$end/1e6
  echo "rin_mohm_$end = $&rin_mohm"

  * output resistance, 1 V ac on the load node
  alter @isig[acmag] = 0
  alter @vload[acmag] = 1
  ac dec 10 1 100
  let rz = -real(1/i(vout))
  meas ac rout_ohm_$end find rz at=10
  let rout_gohm = rout_ohm_$end/1e9
  echo "rout_gohm_$end = $&rout_gohm"
  alter @isig[acmag] = 1
  alter @vload[acmag] = 0
  destroy all
end
.endc
.end
