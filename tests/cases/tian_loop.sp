* Known loop for the Tian measurement: gain 100, poles at 1 kHz and 100 kHz, phase margin 52.56 deg at 78.6 kHz
.option num_threads=1
* amplifier: input x, output y, inverting gain 100, poles at 1 kHz and 100 kHz
rin x 0 1meg
e1 n1 0 x 0 -100
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 1.59155n
e3 n5 0 n4 0 1
rout n5 y 10
* probe
vtian x y dc 0 ac 0
itian 0 x dc 0 ac 0
.control
alter @vtian[acmag] = 1
ac dec 50 10 10meg
let v1 = v(x)
let i1 = i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 10 10meg
let v2 = v(x)
let i2 = i(vtian)
wrdata loop.dat ac1.v1 ac1.i1 ac2.v2 ac2.i2
.endc
.end
