infol block bench: DC error, output offset, current gain and input resistance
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
* Ideal source with 1 GOhm and 1 pF to 0.53 V, as in the channel. vpin reads the
* current that actually enters the pin.
vsrc src 0 0.53
isig src pin dc 0 ac 1
rsrc pin src 1g
csrc pin src 1p
vpin pin iin 0

xdut iin out vref ib vdd 0 infol

* LOAD
vout out load 0
vload load 0 dc 0.55 ac 0

.control
save v(iin) v(vref) i(vout) i(vpin) i(vsup)

foreach ifb 0.875e-9 22e-9
  alter @iib[dc] = $ifb
  set end = hi
  if $ifb < 1e-8
    set end = lo
  end

  * operating point
  op
  let err_mv = 1000*(v(iin) - v(vref))
  let ioff_pa = 1e12*i(vout)
  let idd_na = -1e9*i(vsup)
  echo "err_mv_$end = $&err_mv"
  echo "ioff_pa_$end = $&ioff_pa"
  echo "idd_na_$end = $&idd_na"

  * current gain, referred to the ideal source
  ac dec 20 1 100k
  let gain = real(i(vout))
  let gmag = mag(i(vout))
  let zin = real(v(iin)/i(vpin))
  meas ac gain_lf_$end find gain at=10
  meas ac gain_5k_$end find gmag at=5k
  meas ac gain_20k_$end find gmag at=20k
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
