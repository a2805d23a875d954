Loop gain of the follower and vrefx buffer loops by Tian's method
.include spice/hakea_band.spice
.include benches/n_typ.inc
.include benches/channel.inc
.param upper=1 top=1 q=1 load_noisy=1
.csparam ftarget_v = {ftarget}
.option num_threads=1

vdd vdd 0 {vdd}
isig src iin dc 0

* Each probe is vtian (+ on the amplifier-input side) with itian into that side.
.control
let fstart = ftarget_v/100
let fstop = ftarget_v*1000
op

* FOLLOWER LOOP
alter @v.xdut.xfol.vtian[acmag] = 1
ac dec 40 $&fstart $&fstop
let v1 = v(xdut.xfol.sense)
let i1 = i(v.xdut.xfol.vtian)
alter @v.xdut.xfol.vtian[acmag] = 0
alter @i.xdut.xfol.itian[acmag] = 1
ac dec 40 $&fstart $&fstop
let v2 = v(xdut.xfol.sense)
let i2 = i(v.xdut.xfol.vtian)
alter @i.xdut.xfol.itian[acmag] = 0
wrdata loop_follower.dat ac1.v1 ac1.i1 ac2.v2 ac2.i2

* VREFX BUFFER LOOP
alter @v.xdut.xbias.vtian[acmag] = 1
ac dec 40 $&fstart $&fstop
let v1 = v(xdut.xbias.tian_in)
let i1 = i(v.xdut.xbias.vtian)
alter @v.xdut.xbias.vtian[acmag] = 0
alter @i.xdut.xbias.itian[acmag] = 1
ac dec 40 $&fstart $&fstop
let v2 = v(xdut.xbias.tian_in)
let i2 = i(v.xdut.xbias.vtian)
wrdata loop_vrefx.dat ac3.v1 ac3.i1 ac4.v2 ac4.i2
.endc
.end
